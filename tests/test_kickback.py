# ------------------------------------------------------------------
# test_kickback.py  kickback at the slicers' decision instants
# ------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import kickback
from benches import pi as pi_bench
from model import transmitter

VDD    = 1.8
STEP   = 1e-12
PERIOD = kickback.PERIOD_S
RISE   = 100e-12                  # 20-80 %, so 0-100 % is RISE / 0.6


def clock(time, first, rise=RISE):
    """Square wave at PERIOD rising through vdd/2 at first + k periods, linear edges."""
    ramp = rise / 0.6
    phase = np.mod(time - first + ramp / 2, PERIOD)
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / ramp, 0, 1)
    return VDD * (rising - falling) * (time > first - ramp / 2)


def runs(kicks, offset_v=0.0, span_v=0.5):
    """Clocked and held runs whose input ramps over the span.

    kicks maps a clock net to k: from each of its mid-crossings the input moves toward zero
    by k times the input for every 10 ps that has passed, for 80 ps, and by offset_v.
    """
    time = np.arange(0.0, kickback.stop_time(), STEP)
    start, end = kickback.WARMUP_S, kickback.WARMUP_S + kickback.RAMP_PERIODS * PERIOD
    ramp = np.interp(time, [start, end], [-span_v, span_v])
    held = {"time": time, "v(slp)": VDD / 2 + ramp / 2, "v(sln)": VDD / 2 - ramp / 2}
    clocked = {"time": time}
    disturbance = np.zeros_like(time)
    firsts = {"clk_e": 2e-9, "clk_x": 2e-9, "clk_o": 2.5e-9}
    for name, first in firsts.items():
        clocked[f"v({name})"] = clock(time, first)
    for name, kick in kicks.items():
        since = np.mod(time - firsts[name], PERIOD)
        inside = (since < 80e-12) & (time > firsts[name])
        disturbance += np.where(inside, -kick * ramp * since / 10e-12 + offset_v, 0.0)
    clocked["v(slp)"] = held["v(slp)"] + disturbance / 2
    clocked["v(sln)"] = held["v(sln)"] - disturbance / 2
    return clocked, held


APERTURES = {"data": 10e-12, "error": 10e-12}


def test_compression_and_offset_have_known_answers():
    clocked, held = runs({"clk_e": 0.03, "clk_o": 0.03}, offset_v=-0.002)
    result = kickback.figures(clocked, held, VDD, APERTURES)
    assert result["compression"] == pytest.approx(0.03, abs=1e-3)
    assert result["offset_mv"] == pytest.approx(-2.0, abs=0.05)
    # the worst lies at the edge of the judged span, 0.3 V
    assert 0.03 * 280 + 2.0 < result["disturbance_mv"] <= 0.03 * 300 + 2.0 + 0.01


def test_kick_away_from_zero_reads_as_negative_compression():
    clocked, held = runs({"clk_e": -0.02, "clk_o": -0.02})
    assert kickback.figures(clocked, held, VDD, APERTURES)["compression"] == pytest.approx(-0.02, abs=1e-3)


def test_each_slicer_is_read_at_its_own_aperture_and_the_worst_is_taken_in_both_orders():
    clocked, held = runs({"clk_e": 0.02, "clk_o": 0.02})
    for apertures, worst, other in (({"data": 10e-12, "error": 30e-12}, "error", "even"),
                                    ({"data": 30e-12, "error": 10e-12}, "even", "error")):
        result = kickback.figures(clocked, held, VDD, apertures)
        assert result["disturbance_mv"] == result[f"disturbance_{worst}_mv"]
        assert result[f"disturbance_{worst}_mv"] == pytest.approx(3 * result[f"disturbance_{other}_mv"], rel=0.05)


def test_reading_before_the_kick_sees_none():
    # the kick starts at the mid-crossing, so an aperture 5 ps ahead of it reads nothing
    result = kickback.figures(*runs({"clk_e": 0.05, "clk_o": 0.05}), VDD, {"data": -5e-12, "error": -5e-12})
    assert result["disturbance_mv"] < 0.01


def test_run_that_ends_inside_the_judged_span_raises():
    # at 0.4 V the ramp still lies within +-300 mV at the odd slicer's last edge
    with pytest.raises(kickback.KickbackError, match="ends before"):
        kickback.figures(*runs({"clk_e": 0.01, "clk_o": 0.01}, span_v=0.4), VDD, APERTURES)


def test_clock_rise_has_a_known_answer():
    clocked, _ = runs({})
    assert kickback.clock_rise_s(clocked, VDD) == pytest.approx(RISE, rel=0.02)
    time = clocked["time"]
    clocked["v(clk_e)"] = clock(time, 2e-9, rise=2 * RISE)
    assert kickback.clock_rise_s(clocked, VDD) == pytest.approx(2 * RISE, rel=0.02)


def test_missing_or_garbled_input_raises():
    clocked, held = runs({"clk_e": 0.01, "clk_o": 0.01})
    with pytest.raises(kickback.KickbackError):
        kickback.figures(clocked, held, VDD, {"data": 10e-12})
    with pytest.raises(kickback.KickbackError):
        kickback.figures(clocked, held, VDD, {"data": float("nan"), "error": 0.0})
    for name in ("v(clk_o)", "v(slp)"):
        broken = dict(clocked)
        del broken[name]
        with pytest.raises(kickback.KickbackError):
            kickback.figures(broken, held, VDD, APERTURES)
    with pytest.raises(kickback.KickbackError):
        kickback.figures(clocked, {"time": held["time"]}, VDD, APERTURES)
    # a ramp that never reaches the slicers' range
    with pytest.raises(kickback.KickbackError):
        kickback.figures(*runs({"clk_e": 0.01, "clk_o": 0.01}, span_v=0.1), VDD, APERTURES)
    # a clock that never rises during the ramp
    stopped = dict(clocked)
    stopped["v(clk_x)"] = np.zeros_like(clocked["time"])
    with pytest.raises(kickback.KickbackError):
        kickback.figures(stopped, held, VDD, APERTURES)


def stub_netlist(folder):
    """Empty subcircuits with the ports of the blocks that the held deck instantiates."""
    netlist = folder / "cells.spice"
    ports = {"rx_pad": "pad core vdd vss", "rx_term": "inp inn vcm vdd vss",
             "rx_bias": "iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss",
             "ctle_peak": "inp inn outp outn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias vdd vss",
             "ctle_shelf": "inp inn outp outn gdc2_2 gdc2_1 gdc2_0 half pd nbias vdd vss",
             "dac_ladder": "code5 code4 code3 code2 code1 code0 range nbias vthp vthn vdd vss",
             "slicer_data": "inp inn clk q qb vdd vss", "slicer_err": "inp inn vthp vthn clk q vdd vss"}
    netlist.write_text("".join(f".subckt {name} {nets}\n.ends {name}\n" for name, nets in ports.items()))
    return netlist


def test_held_deck_leaves_out_the_clock_path(tmp_path):
    netlist = stub_netlist(tmp_path)
    held = kickback.deck("header.spice", netlist, VDD, 9, 0, False, "held.raw")
    assert " pi\n" not in held and "clkbuf" not in held
    assert all(f"r_{name} {name} 0" in held for name in ("clk_e", "clk_o", "clk_x"))
    assert "v(xeven" not in held


def pattern_runs(kick, offset_v=0.0):
    """PRBS-like levels that change every UI, with each sample moved by -kick * level + offset_v."""
    time = np.arange(0.0, kickback.pattern_stop_time(), STEP)
    rng = np.random.default_rng(7)
    symbols = rng.choice([-0.2, -0.1, 0.1, 0.25], size=int(time[-1] / 500e-12) + 2)
    level = symbols[(time / 500e-12).astype(int)]
    held = {"time": time, "v(slp)": VDD / 2 + level / 2, "v(sln)": VDD / 2 - level / 2}
    moved = level * (1 - kick) + offset_v
    clocked = {"time": time, "v(slp)": VDD / 2 + moved / 2, "v(sln)": VDD / 2 - moved / 2}
    for name, first in {"clk_e": 2.25e-9, "clk_x": 2.25e-9, "clk_o": 2.75e-9}.items():
        clocked[f"v({name})"] = clock(time, first)
    return clocked, held


def test_pattern_line_and_eyes_have_known_answers():
    for kick, offset in ((0.1, 0.002), (0.05, -0.001)):
        result = kickback.pattern_figures(*pattern_runs(kick, offset), VDD, APERTURES)
        assert result["pattern_compression"] == pytest.approx(kick, abs=1e-6)
        assert result["pattern_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
        assert result["pattern_eye_held_mv"] == pytest.approx(200.0, abs=1e-6)
        assert result["pattern_eye_clocked_mv"] == pytest.approx(200.0 * (1 - kick), abs=1e-6)


def test_pattern_of_one_sign_raises():
    clocked, held = pattern_runs(0.1)
    for run in (clocked, held):
        run["v(slp)"], run["v(sln)"] = np.full_like(run["time"], 1.0), np.full_like(run["time"], 0.8)
    with pytest.raises(kickback.KickbackError):
        kickback.pattern_figures(clocked, held, VDD, APERTURES)


def test_pattern_deck_carries_the_lane_stimulus(tmp_path):
    netlist = stub_netlist(tmp_path)
    text = kickback.deck("header.spice", netlist, VDD, 9, 0, False, "held.raw", ("tx.spice", "channel.spice"))
    assert ".include tx.spice" in text and "xchannel txp txn padp padn channel" in text
    assert "v_srcp" not in text
    assert f"{kickback.pattern_stop_time():.6e}" in text




def delayed_pattern_runs(delay_s, kick=0.05):
    """Smooth PRBS-like input whose clocked copy is the held one delay_s later, then compressed."""
    clocked, held = pattern_runs(0.0)
    time = held["time"]
    level = held["v(slp)"] - held["v(sln)"]
    # first-order edges, so that every crossing lies between samples
    smooth = np.empty_like(level)
    smooth[0] = level[0]
    alpha = STEP / 40e-12
    for k in range(1, level.size):
        smooth[k] = smooth[k - 1] + alpha * (level[k] - smooth[k - 1])
    held["v(slp)"], held["v(sln)"] = VDD / 2 + smooth / 2, VDD / 2 - smooth / 2
    late = np.interp(time - delay_s, time, smooth) * (1 - kick)
    clocked["v(slp)"], clocked["v(sln)"] = VDD / 2 + late / 2, VDD / 2 - late / 2
    return clocked, held


def test_clocked_crossings_late_by_a_known_delay():
    for delay in (30e-12, -12e-12):
        clocked, held = delayed_pattern_runs(delay)
        found = kickback.crossing_delay_s(clocked, held, kickback.WARMUP_S)
        assert found == pytest.approx(delay, abs=0.5e-12)
        # the runs swapped give the delay with its sign turned
        assert kickback.crossing_delay_s(held, clocked, kickback.WARMUP_S) == pytest.approx(-delay, abs=0.5e-12)


def test_pattern_figures_carry_the_crossing_delay():
    clocked, held = delayed_pattern_runs(30e-12, kick=0.0)
    result = kickback.pattern_figures(clocked, held, VDD, APERTURES)
    assert result["pattern_delay_ps"] == pytest.approx(30.0, abs=0.5)


def test_crossing_delay_without_crossings_or_vectors_raises():
    clocked, held = delayed_pattern_runs(30e-12)
    flat = dict(held)
    flat["v(slp)"], flat["v(sln)"] = np.full_like(held["time"], 1.0), np.full_like(held["time"], 0.8)
    with pytest.raises(kickback.KickbackError):
        kickback.crossing_delay_s(clocked, flat, kickback.WARMUP_S)
    broken = dict(clocked)
    del broken["v(sln)"]
    with pytest.raises(kickback.KickbackError):
        kickback.crossing_delay_s(broken, held, kickback.WARMUP_S)
