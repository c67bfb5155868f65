# ------------------------------------------------------------------
# test_code_table.py  RTL interpolator decoder against the model table
# ------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

from model.pi_code import CODES, code_to_lines

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DECODER   = ROOT / "rtl" / "rx_pi_decode.sv"
TIMEOUT_S = 60
LINE      = re.compile(r"^code\s+(\d+)\s+sel\s+([01]{16})\s+si\s+([01])\s+sq\s+([01])$")

TESTBENCH = """\
`timescale 1ns / 1ps
module code_table_tb;
    logic [5:0]  code;
    logic [15:0] sel;
    logic        si, sq;

    rx_pi_decode decoder (.code(code), .sel(sel), .si(si), .sq(sq));

    initial begin
        for (int c = 0; c < 64; c++) begin
            code = 6'(c);
            #1;
            $display("code %0d sel %b si %b sq %b", c, sel, si, sq);
        end
        $finish;
    end
endmodule
"""


def decoder_table(source, workdir):
    """Simulate the decoder for every code; return {code: (sel list with sel[0] first, si, sq)}."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    workdir = pathlib.Path(workdir)
    bench = workdir / "code_table_tb.sv"
    bench.write_text(TESTBENCH)
    image = workdir / "code_table.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(bench)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{run.stderr}")
    return parse(run.stdout)


def parse(text):
    table = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD", "$finish")) or "$finish" in line:
            continue
        match = LINE.match(line)
        if match is None:
            raise ValueError(f"unparsed line from the decoder bench: {line!r}")
        code = int(match.group(1))
        sel = [int(bit) for bit in reversed(match.group(2))]
        table[code] = (sel, int(match.group(3)), int(match.group(4)))
    if sorted(table) != list(range(CODES)):
        raise ValueError(f"decoder bench printed {len(table)} of {CODES} codes")
    return table


def differences(table):
    return [code for code in range(CODES) if table[code] != code_to_lines(code)]


# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

def test_rtl_decoder_matches_model(tmp_path):
    table = decoder_table(DECODER, tmp_path)
    assert differences(table) == []
    # neighbouring codes, the wrap included, move exactly one cell
    for code in range(CODES):
        sel = table[code][0]
        after = table[(code + 1) % CODES][0]
        assert sum(a != b for a, b in zip(sel, after)) == 1


def test_swapped_sign_lines_are_caught(tmp_path):
    broken = tmp_path / "rx_pi_decode.sv"
    broken.write_text(DECODER.read_text().replace("assign sq = quadrant[1];",
                                                  "assign sq = quadrant[0];"))
    assert broken.read_text() != DECODER.read_text()
    assert len(differences(decoder_table(broken, tmp_path))) == CODES // 2


def test_garbled_output_raises():
    with pytest.raises(ValueError):
        parse("code 0 sel 1111111111111111 si 0 sq x\n")
    with pytest.raises(ValueError):
        parse("code 0 sel 1111111111111111 si 0 sq 0\n")


def test_broken_source_raises(tmp_path):
    broken = tmp_path / "rx_pi_decode.sv"
    broken.write_text("module rx_pi_decode (input logic [5:0] code);\n  assign = 1;\nendmodule\n")
    with pytest.raises(RuntimeError):
        decoder_table(broken, tmp_path)
