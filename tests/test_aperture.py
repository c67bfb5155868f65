# ------------------------------------------------------------------
# test_aperture.py  slicer aperture bisection and parsing
# ------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import aperture
from benches.aperture import ApertureError

PS = 1e-12


def slicer_with_instant(instant):
    calls = []

    def taken(offset):
        calls.append(offset)
        return offset < instant
    return taken, calls


# bisection and flip records

@pytest.mark.parametrize("instant", [-37 * PS, 0.0, 18.3 * PS, 95 * PS])
def test_bisection_finds_known_instant(instant):
    taken, calls = slicer_with_instant(instant)
    found = aperture.bisect_flip(taken, -150 * PS, 200 * PS, tolerance=0.25 * PS)
    assert found == pytest.approx(instant, abs=0.25 * PS)
    assert len(calls) < 14


def test_bisection_rejects_bracket_that_misses_flip():
    taken, _ = slicer_with_instant(300 * PS)
    with pytest.raises(ApertureError, match="still taken"):
        aperture.bisect_flip(taken, -150 * PS, 200 * PS)
    taken, _ = slicer_with_instant(-200 * PS)
    with pytest.raises(ApertureError, match="still missed"):
        aperture.bisect_flip(taken, -150 * PS, 200 * PS)


def test_inverted_slicer_is_caught():
    with pytest.raises(ApertureError):
        aperture.bisect_flip(lambda offset: offset > 20 * PS, -150 * PS, 200 * PS)


def test_flip_record_in_any_order():
    record = [(30 * PS, False), (-10 * PS, True), (21 * PS, True), (24 * PS, False), (100 * PS, False)]
    assert aperture.flip_instant(record) == pytest.approx(22.5 * PS)
    assert aperture.flip_instant(record[::-1]) == pytest.approx(22.5 * PS)


def test_flip_record_that_flips_twice_raises():
    record = [(-10 * PS, True), (5 * PS, False), (12 * PS, True), (40 * PS, False)]
    with pytest.raises(ApertureError, match="more than once"):
        aperture.flip_instant(record)


def test_flip_record_without_both_outcomes_raises():
    with pytest.raises(ApertureError):
        aperture.flip_instant([(0.0, True), (10 * PS, True)])
    with pytest.raises(ApertureError):
        aperture.flip_instant([])


# simulator output

LOG = """\
Circuit: * slicer aperture
result source_crossing = 4.9212e-09
result input_crossing = 4.95e-09
result clock_rise = 5.0071e-09
result q_data = 1.8899
result q_error = 3.2e-05
"""


def test_results_are_parsed():
    values = aperture.parse_results(LOG, ("source_crossing", "clock_rise", "q_data"))
    assert values["clock_rise"] == pytest.approx(5.0071e-9)
    assert values["q_data"] == pytest.approx(1.8899)


def test_failed_measure_raises():
    garbled = re.sub(r"clock_rise = \S+", "clock_rise = ", LOG)
    with pytest.raises(ApertureError, match="clock_rise"):
        aperture.parse_results(garbled, ("clock_rise",))
    with pytest.raises(ApertureError, match="not a number"):
        aperture.parse_results(LOG.replace("1.8899", "1.8x99"), ("q_data",))
    with pytest.raises(ApertureError, match="no value"):
        aperture.parse_results("", ("q_data",))


def test_unresolved_output_raises():
    assert aperture.decision(1.79, 1.8) is True
    assert aperture.decision(0.01, 1.8) is False
    with pytest.raises(ApertureError, match="not resolved"):
        aperture.decision(0.9, 1.8)
    with pytest.raises(ApertureError, match="outside"):
        aperture.decision(3.0, 1.8)


def test_unknown_slicer_raises(tmp_path):
    with pytest.raises(ApertureError, match="unknown slicer"):
        aperture.run_aperture(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, slicer="odd")


# deck

def test_ramp_crosses_at_the_given_time():
    vdd = 1.8
    text = aperture.ramp_pwl(5e-9, True, vdd, 1)
    values = [float(token) for token in re.findall(r"[-+\d.e]+", text)]
    times, levels = values[0::2], values[1::2]
    common = aperture.COMMON_MODE * vdd
    assert levels[0] < common < levels[-1]
    assert (times[1] + times[2]) / 2 == pytest.approx(5e-9)
    falling = aperture.ramp_pwl(5e-9, False, vdd, 1)
    assert float(re.findall(r"[-+\d.e]+", falling)[1]) > common


def test_unclocked_deck_keeps_includes_whose_path_names_a_clock(tmp_path):
    # a run folder such as faults/odd_clock_on_even_phase once lost its include lines
    folder = tmp_path / "odd_clock_on_even_phase"
    folder.mkdir()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    deck = aperture.write_deck(header, netlist, folder / "lag.sp", 1.8, 0.0, True, clocked=False)
    text = deck.read_text()
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "clock_rise" not in text and "v_clk  clk_source  0 0" in text
    clocked = aperture.write_deck(header, netlist, folder / "edge.sp", 1.8, 0.0, True).read_text()
    assert clocked.count("result clock_") == 2 and "meas tran clock_80" in clocked


def test_ramp_and_threshold_cross_the_given_level(tmp_path):
    vdd, level, when = 1.8, 0.22, 5e-9

    def leg(sign, rising):
        values = [float(token) for token in re.findall(r"[-+\d.e]+", aperture.ramp_pwl(when, rising, vdd, sign, level))]
        return np.array(values[0::2]), np.array(values[1::2])

    for rising in (True, False):
        (tp, vp), (tn, vn) = leg(1, rising), leg(-1, rising)
        difference = np.interp([when - 1e-10, when, when + 1e-10], tp, vp) - np.interp([when - 1e-10, when, when + 1e-10], tn, vn)
        assert difference[1] == pytest.approx(level, abs=1e-6)
        assert (difference[2] > difference[0]) == rising
    text = aperture.write_deck(tmp_path / "h", tmp_path / "n", tmp_path / "e.sp", vdd, 0.0, True, level_v=level).read_text()
    common = aperture.COMMON_MODE * vdd
    vthp = float(re.search(r"^v_vthp vthp_source 0 (\S+)", text, re.M).group(1))
    vthn = float(re.search(r"^v_vthn vthn_source 0 (\S+)", text, re.M).group(1))
    assert (vthp - vthn, (vthp + vthn) / 2) == pytest.approx((level, common), abs=1e-5)
    assert "when input_difference=0.22 cross=1" in text and "when source_difference=0.22 cross=1" in text
    zero = aperture.write_deck(tmp_path / "h", tmp_path / "n", tmp_path / "z.sp", vdd, 0.0, True).read_text()
    assert "when input_difference=0 cross=1" in zero
