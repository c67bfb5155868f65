# ------------------------------------------------------------------
# test_ctle_bench.py  CTLE bench parsing and figures
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import ctle

FREQ = ctle.frequency_grid()


def peaking(freq, dc_gain, zero_hz, pole_hz, scale=1.0):
    """Zero and one pole with a known DC gain and boost."""
    s = 1j * np.asarray(freq) / scale
    return dc_gain * (1 + s / zero_hz) / (1 + s / pole_hz)


def exact_boost_db(zero_hz, pole_hz, at_hz):
    x = at_hz
    return 10 * np.log10((1 + (x / zero_hz) ** 2) / (1 + (x / pole_hz) ** 2))


def droop(freq, at_hz, db):
    """One pole that takes db off the gain at at_hz and leaves DC alone."""
    pole_hz = at_hz / np.sqrt(10 ** (db / 10) - 1)
    return 1 / (1 + 1j * np.asarray(freq) / pole_hz)


def write_table(path, freq, h):
    np.savetxt(path, np.column_stack([freq, h.real, h.imag]))


# ------------------------------------------------------------------
# figures on synthetic responses
# ------------------------------------------------------------------

def test_boost_of_known_response():
    h = peaking(FREQ, 0.25, 200e6, 3e9)
    assert ctle.dc_gain_db(FREQ, h) == pytest.approx(20 * np.log10(0.25), abs=1e-3)
    assert ctle.boost_db(FREQ, h, 1e9) == pytest.approx(exact_boost_db(200e6, 3e9, 1e9), abs=0.02)
    # the boost at 500 MHz is 5.2 dB lower, so a halved frequency would show
    assert ctle.boost_db(FREQ, h, 5e8) == pytest.approx(exact_boost_db(200e6, 3e9, 5e8), abs=0.02)


def test_figures_pick_the_strongest_pair_and_compare_modes():
    full = {(0, 0): peaking(FREQ, 2.0, 5e9, 6e9),
            (31, 7): peaking(FREQ, 0.2, 150e6, 3e9)}
    # half rate: the same shapes at half frequency, with the strong pair 1 dB short at 500 MHz
    half = {(0, 0): peaking(FREQ, 2.0, 5e9, 6e9, scale=0.5),
            (31, 7): peaking(FREQ, 0.2, 150e6, 3e9, scale=0.5) * droop(FREQ, 5e8, 1.0)}
    result = ctle.figures(FREQ, full, half)

    expected_boost = exact_boost_db(150e6, 3e9, 1e9)
    assert result["boost_db"] == pytest.approx(expected_boost, abs=0.02)
    assert (result["strongest_gdc"], result["strongest_gdc2"]) == (31, 7)
    assert result["gain_1ghz_db"] == pytest.approx(20 * np.log10(0.2) + expected_boost, abs=0.02)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert result["half_rate_boost_delta_db"] == pytest.approx(1.0, abs=0.05)
    assert (result["worst_delta_gdc"], result["worst_delta_gdc2"]) == (31, 7)


def test_swapped_modes_change_the_delta():
    full = {(0, 0): peaking(FREQ, 1.0, 300e6, 3e9)}
    half = {(0, 0): peaking(FREQ, 1.0, 300e6, 3e9, scale=0.5)}
    assert ctle.figures(FREQ, full, half)["half_rate_boost_delta_db"] == pytest.approx(0, abs=0.03)
    assert ctle.figures(FREQ, half, full)["half_rate_boost_delta_db"] > 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    pairs = [((3, 1), 400e6), ((20, 5), 120e6)]
    full = dict([(pair, peaking(FREQ, 0.5, zero, 4e9)) for pair, zero in pairs][::order])
    half = {(3, 1): peaking(FREQ, 0.5, 400e6, 4e9, scale=0.5) * droop(FREQ, 5e8, 0.9),
            (20, 5): peaking(FREQ, 0.5, 120e6, 4e9, scale=0.5) * droop(FREQ, 5e8, 0.3)}
    half = dict(list(half.items())[::order])
    full[(0, 0)] = peaking(FREQ, 1.0, 5e9, 6e9)
    half[(0, 0)] = peaking(FREQ, 1.0, 5e9, 6e9, scale=0.5)
    result = ctle.figures(FREQ, full, half)
    assert (result["strongest_gdc"], result["strongest_gdc2"]) == (20, 5)
    assert result["boost_db"] == pytest.approx(exact_boost_db(120e6, 4e9, 1e9), abs=0.02)
    assert (result["worst_delta_gdc"], result["worst_delta_gdc2"]) == (3, 1)
    assert result["half_rate_boost_delta_db"] == pytest.approx(0.9, abs=0.05)


@pytest.mark.parametrize("call", [
    lambda: ctle.figures(FREQ, {}, {}),
    lambda: ctle.figures(FREQ, {(1, 1): peaking(FREQ, 1, 1e8, 1e9)}, {(1, 1): peaking(FREQ, 1, 1e8, 1e9)}),
    lambda: ctle.figures(FREQ, {(0, 0): peaking(FREQ, 1, 1e8, 1e9)}, {}),
    lambda: ctle.gain_db(FREQ, peaking(FREQ, 1, 1e8, 1e9), 2e10),
    lambda: ctle.gain_db(FREQ, np.full(FREQ.size, np.nan), 1e9),
    lambda: ctle.gain_db(FREQ[::-1], peaking(FREQ, 1, 1e8, 1e9), 1e9),
    lambda: ctle.dc_gain_db(FREQ[40:], peaking(FREQ[40:], 1, 1e8, 1e9)),
])
def test_bad_responses_raise(call):
    with pytest.raises(ctle.CtleError):
        call()


# ------------------------------------------------------------------
# ngspice output files
# ------------------------------------------------------------------

def test_read_response_round_trip(tmp_path):
    h = peaking(FREQ, 0.3, 1e8, 2e9)
    write_table(tmp_path / "h.txt", FREQ, h)
    assert np.allclose(ctle.read_response(tmp_path / "h.txt", FREQ), h)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(ctle.CtleError, match="missing"):
        ctle.read_response(tmp_path / "absent.txt", FREQ)

    (tmp_path / "text.txt").write_text("Error: no such vector h\n")
    with pytest.raises(ctle.CtleError, match="garbled"):
        ctle.read_response(tmp_path / "text.txt", FREQ)

    h = peaking(FREQ, 0.3, 1e8, 2e9)
    np.savetxt(tmp_path / "short.txt", np.column_stack([FREQ[:-5], h.real[:-5], h.imag[:-5]]))
    with pytest.raises(ctle.CtleError, match="shape"):
        ctle.read_response(tmp_path / "short.txt", FREQ)

    bad = h.copy()
    bad[10] = np.nan
    write_table(tmp_path / "nan.txt", FREQ, bad)
    with pytest.raises(ctle.CtleError, match="NaN"):
        ctle.read_response(tmp_path / "nan.txt", FREQ)

    write_table(tmp_path / "grid.txt", FREQ * 2, h)
    with pytest.raises(ctle.CtleError, match="grid"):
        ctle.read_response(tmp_path / "grid.txt", FREQ)


def test_operating_point_parse():
    log = ("v(midp) = 1.35\nv(midn) = 1.37\nv(slp) = 1.30e+00\nv(sln) = 1.30e+00\n"
           "v(inp) = 1.2\ni(v_vdd_peak) = -2.5e-03\ni(v_vdd_shelf) = -2.8e-03\n")
    op = ctle.operating_point(log)
    assert op["peak_out_cm_v"] == pytest.approx(1.36)
    assert op["shelf_out_cm_v"] == pytest.approx(1.30)
    assert op["shelf_current_ma"] == pytest.approx(2.8)
    with pytest.raises(ctle.CtleError):
        ctle.operating_point(log.replace("v(sln)", "v(other)"))


def test_npz_holds_both_modes(tmp_path):
    responses = {(0, 2, 5): peaking(FREQ, 1, 1e8, 1e9), (1, 2, 5): peaking(FREQ, 2, 1e8, 1e9)}
    ctle.save_npz(tmp_path / "ctle_ac.npz", FREQ, responses)
    data = np.load(tmp_path / "ctle_ac.npz")
    assert data["h_full"].shape == (32, 8, FREQ.size)
    assert np.allclose(data["h_full"][2, 5], responses[(0, 2, 5)], rtol=1e-6)
    assert np.allclose(data["h_half"][2, 5], responses[(1, 2, 5)], rtol=1e-6)
    assert np.isnan(data["h_full"][0, 0, 0])


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

CELLS = "".join(f".subckt {name} a b\n.ends {name}\n"
                for name in ("rx_pad", "rx_term", "rx_bias", "ctle_peak", "ctle_shelf"))


def test_deck_codes_and_load(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck, slicers = ctle.write_deck("header.spice", netlist, tmp_path, [(5, 3), (31, 7)], (0, 1), 1.8)
    text = deck.read_text()
    assert not slicers
    assert "c_slicer_p slp 0 4.5e-14" in text
    assert text.count("ac dec") == 4
    block = text.split("alter v_gdc4")[1]
    for name, level in [("gdc3", 0), ("gdc2", 1.8), ("gdc1", 0), ("gdc0", 1.8),
                        ("gdc2_2", 0), ("gdc2_1", 1.8), ("gdc2_0", 1.8), ("half", 0)]:
        assert f"alter v_{name} dc = {level:g}" in block.split("ac dec")[0]
    assert "h_1_31_7.txt" in text

    # the data slicers alone are not the lane's load, so the capacitors stay
    netlist.write_text(CELLS + ".subckt slicer_data inp inn clk q qb vdd vss\n.ends slicer_data\n")
    deck, slicers = ctle.write_deck("header.spice", netlist, tmp_path, [(0, 0)], (0,), 1.8)
    assert not slicers

    netlist.write_text(CELLS + ".subckt slicer_data inp inn clk q qb vdd vss\n.ends slicer_data\n"
                       ".subckt slicer_err inp inn vthp vthn clk q vdd vss\n.ends slicer_err\n")
    deck, slicers = ctle.write_deck("header.spice", netlist, tmp_path, [(0, 0)], (0,), 1.8)
    text = deck.read_text()
    assert slicers
    assert text.count(" slicer_data\n") == 2
    assert text.count(" slicer_err\n") == 1
    assert "r_vthp vth vthp 300" in text


def test_deck_refuses_a_missing_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("ctle_shelf", "nokit_shelf"))
    with pytest.raises(ctle.CtleError, match="ctle_shelf"):
        ctle.write_deck("header.spice", netlist, tmp_path, [(0, 0)], (0,), 1.8)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    assert ctle.header_vdd(header) == pytest.approx(1.71)
    header.write_text("* nokit\n.temp 27\n")
    with pytest.raises(ctle.CtleError):
        ctle.header_vdd(header)


def test_code_out_of_range(tmp_path):
    with pytest.raises(ctle.CtleError):
        ctle.simulate("header.spice", tmp_path / "none.spice", tmp_path, [(32, 0)], (0,), 1.8)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_failed_ngspice_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nx1 a b nokit_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ctle.CtleError, match="ngspice failed"):
        ctle.run_ngspice(deck, timeout=60)


def test_bench_exits_non_zero_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ctle.ROOT / "benches/ctle.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout
