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


@pytest.mark.parametrize("instant, runs", [(-120 * PS, 14), (-12.4 * PS, 10), (-1.0 * PS, 7), (2.2 * PS, 7),
                                           (5.9 * PS, 7), (31 * PS, 11), (180 * PS, 15)])
def test_search_from_a_guess_finds_known_instant(instant, runs):
    taken, calls = slicer_with_instant(instant)
    found = aperture.search_flip(taken, 2.2 * PS, 4 * PS, (-150 * PS, 200 * PS), 0.25 * PS)
    assert found == pytest.approx(instant, abs=0.13 * PS)
    assert len(calls) <= runs


def test_search_near_its_guess_takes_fewer_runs_than_the_full_bracket():
    taken, near = slicer_with_instant(3.0 * PS)
    aperture.search_flip(taken, 2.2 * PS, 4 * PS, (-150 * PS, 200 * PS), 0.25 * PS)
    taken, full = slicer_with_instant(3.0 * PS)
    aperture.bisect_flip(taken, -150 * PS, 200 * PS, 0.25 * PS)
    assert len(near) == 7 and len(full) == 13


def test_search_past_either_limit_raises():
    taken, _ = slicer_with_instant(300 * PS)
    with pytest.raises(ApertureError, match="still taken"):
        aperture.search_flip(taken, 2.2 * PS, 4 * PS, (-150 * PS, 200 * PS))
    taken, _ = slicer_with_instant(-200 * PS)
    with pytest.raises(ApertureError, match="still missed"):
        aperture.search_flip(taken, 2.2 * PS, 4 * PS, (-150 * PS, 200 * PS))


def test_search_catches_an_inverted_slicer():
    with pytest.raises(ApertureError):
        aperture.search_flip(lambda offset: offset > 2 * PS, 2.2 * PS, 4 * PS, (-150 * PS, 200 * PS))


def test_search_rejects_a_first_bracket_that_does_not_fit():
    taken, calls = slicer_with_instant(0.0)
    for half_width in (0.0, -4 * PS, 200 * PS):
        with pytest.raises(ApertureError, match="first bracket"):
            aperture.search_flip(taken, 0.0, half_width, (-150 * PS, 200 * PS))
    assert not calls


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


# runs of one process

RC_DECK = """* rc
v_in in 0 pwl(0 0 1n 0 2n 1)
r1 in out 1k
c1 out 0 1p
.option klu noinit
.control
set num_threads=1
.endc
.end
"""
HALF_WAY = ["tran 1p 3n", "meas tran half_way when v(out)=0.5 cross=1", 'echo "result half_way = $&half_way"']


def session_deck(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK)
    return deck


def test_session_reruns_an_altered_source_in_one_process(tmp_path, monkeypatch):
    deck = session_deck(tmp_path, monkeypatch)
    with aperture.session(deck, timeout_s=60) as run:
        first = aperture.parse_results(run(HALF_WAY), ("half_way",))["half_way"]
        moved = aperture.parse_results(run(["alter @v_in[pwl] = [ 0 0 0.5n 0 1.5n 1 ]", *HALF_WAY]),
                                       ("half_way",))["half_way"]
    # a 1 V/ns ramp from 1 to 2 ns into 1 ns of RC reaches 0.5 V ln(2 - 2/e) ns after the ramp's end
    assert first == pytest.approx(2e-9 + 1e-9 * np.log(2 - 2 / np.e), abs=2e-12)
    assert moved - first == pytest.approx(-0.5e-9, abs=1e-12)
    rows = (tmp_path / "ngspice_cpu.csv").read_text().splitlines()
    assert len(rows) == 2 and rows[1].startswith(str(deck))
    assert "result half_way" in (tmp_path / "rc.log").read_text()


def test_session_run_with_an_error_raises(tmp_path, monkeypatch):
    deck = session_deck(tmp_path, monkeypatch)
    with pytest.raises(ApertureError, match="no such vector"):
        with aperture.session(deck, timeout_s=60) as run:
            run(["tran 1p 3n", "meas tran half_way when v(nowhere)=0.5 cross=1"])


def test_session_past_its_cpu_time_raises(tmp_path, monkeypatch):
    deck = session_deck(tmp_path, monkeypatch)
    with pytest.raises(ApertureError, match="CPU time"):
        with aperture.session(deck, timeout_s=1) as run:
            run(["tran 1p 3n 0 1e-30"])


def test_session_without_ngspice_raises(tmp_path, monkeypatch):
    deck = session_deck(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ApertureError, match="not on the path"):
        with aperture.session(deck):
            pass


def test_run_commands_read_the_judged_edge():
    clocked = aperture.run_commands(1.8, 0.22)
    judged = aperture.PERIOD_S * (1 + aperture.DECISION_EDGE)
    assert f"rise={aperture.DECISION_EDGE + 1}" in clocked[1]
    assert any(f"at={judged + aperture.READ_AFTER_S:.6e}" in line for line in clocked)
    assert not any("clock_" in line for line in aperture.run_commands(1.8, 0.22, clocked=False))


def test_session_deck_holds_no_run(tmp_path):
    text = aperture.write_deck(tmp_path / "h", tmp_path / "n", tmp_path / "s.sp", 1.8, 0.0, True,
                               session=True).read_text()
    assert "set num_threads=1" in text and "tran " not in text and "quit" not in text
    assert "v_inp inp_source 0 pwl(" in text
