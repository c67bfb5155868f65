# ------------------------------------------------------------------
# test_rtl_reset.py  reset bench on the RTL and on broken copies
# ------------------------------------------------------------------
import shutil

import pytest

from benches import reset
from benches.reset import RTL, output_ports, parse, reset_unknown_outputs

OUTPUT_BITS = 69


def broken_copy(tmp_path, file_name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    path = rtl / file_name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return rtl


def test_rtl_has_no_unknown_output(tmp_path):
    assert sum(output_ports().values()) == OUTPUT_BITS
    assert reset_unknown_outputs(tmp_path) == (0, [])


def test_output_without_reset_is_counted(tmp_path):
    rtl = broken_copy(tmp_path, "rx_gearbox.sv", "            word_valid <= 1'b0;\n", "")
    count, names = reset_unknown_outputs(tmp_path / "run", rtl)
    assert count == 2
    assert names == ["word_valid[0] (clk_div=0)", "word_valid[0] (clk_div=1)"]


def test_synchronous_reset_is_counted(tmp_path):
    # pd, gdc and gdc2 with a reset that waits for a clock edge
    rtl = broken_copy(tmp_path, "rx_sequencer.sv",
                      "stepping && current.next;\n\n    always_ff @(posedge clk or negedge rst_n)",
                      "stepping && current.next;\n\n    always_ff @(posedge clk)")
    count, names = reset_unknown_outputs(tmp_path / "run", rtl)
    assert count >= 2 * (1 + 5 + 3)
    assert "pd[0] (clk_div=0)" in names and "pd[0] (clk_div=1)" in names


def test_compile_error_raises(tmp_path):
    rtl = broken_copy(tmp_path, "rx_gearbox.sv", "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        reset_unknown_outputs(tmp_path / "run", rtl)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(reset.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        reset_unknown_outputs(tmp_path)


def test_garbled_printout_raises():
    ports = {"pd": 1, "gdc": 5}
    assert parse("output pd 1 1\noutput gdc 5 0x000\ndone\n", ports) == {"pd": "1", "gdc": "0x000"}
    with pytest.raises(RuntimeError):
        parse("output pd 1 1\noutput gdc 5 000\ndone\n", ports)
    with pytest.raises(RuntimeError):
        parse("output pd 1 1\ndone\n", ports)
    with pytest.raises(RuntimeError):
        parse("output pd 1 1\noutput gdc 5 00000\n", ports)
    with pytest.raises(RuntimeError):
        parse("output pd 1 1\npd is 1\noutput gdc 5 00000\ndone\n", ports)
