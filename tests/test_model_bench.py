# ------------------------------------------------------------------
# test_model_bench.py  measurements of the model bench's block runs
# ------------------------------------------------------------------
import math
import pathlib
import re
import threading
from types import SimpleNamespace

import numpy as np
import pytest

from benches import aperture
from benches import model_bench
from benches.blocks import decks

VDD = 1.8
ROOT = pathlib.Path(__file__).resolve().parents[1]

NETLIST = """\
.subckt toy a b
+ c vdd vss w=1
r1 a b 1k
.ends toy
"""


# ------------------------------------------------------------------
# netlist helpers
# ------------------------------------------------------------------

def test_ports_follow_continuation_lines():
    assert decks.subckt_ports(NETLIST, "toy") == ["a", "b", "c", "vdd", "vss"]
    line = decks.instance(NETLIST, "toy", "one", {"a": "n1", "b": "n2", "c": "n3", "vdd": "vdd", "vss": "0"})
    assert line == "xone n1 n2 n3 vdd 0 toy"


def test_unmapped_port_and_unknown_cell_raise():
    with pytest.raises(decks.BlockError):
        decks.instance(NETLIST, "toy", "one", {"a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"})
    with pytest.raises(decks.BlockError):
        decks.subckt_ports(NETLIST, "other")


def test_template_key_left_over_raises():
    with pytest.raises(decks.BlockError):
        decks.fill("noise.sp", {"HEADER": "h"})


# ------------------------------------------------------------------
# offsets
# ------------------------------------------------------------------

SLICER = """\
.subckt slicer_data inp inn clk q qb vdd vss
.ends slicer_data
"""


def offset_log(first, second, seed=decks.OFFSET_SEED):
    rows = [f"offset_seed = {seed}"]
    rows += [f"offset_0_{k} = {value * 1e-3:.6e}" for k, value in enumerate(first)]
    rows += [f"offset_1_{k} = {value * 1e-3:.6e}" for k, value in enumerate(second)]
    return "\n".join(["Circuit: test"] + rows)


def clock_edges(deck_text):
    """Mid-crossing and 20-80 % time of each rising edge of the offset deck's clock source."""
    line = re.search(r"^vck\s+ck\s+0\s+pwl\((.*)\)", deck_text, re.M)[1]
    values = [float(word) for word in line.split()]
    points = list(zip(values[0::2], values[1::2]))
    edges = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if high > low:
            edges.append(((start + end) / 2, 0.6 * (end - start)))
    return edges


def offset_deck_text(tmp_path, **options):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER)
    deck = decks.offset_deck("header.spice", netlist, tmp_path / "offset", VDD, "slicer_data", count=2,
                             **options)
    return deck.read_text()


def test_offsets_are_the_mean_of_both_searches():
    # a hysteresis of 3 mV, the same in every instance, cancels in the mean
    first = np.arange(10) - 4.5
    found = decks.read_offsets(offset_log(first, first - 3.0), count=10)
    assert found == pytest.approx(first - 1.5)


def test_offset_searches_that_disagree_or_hit_the_edge_raise():
    first = np.arange(10) - 4.5
    redrawn = np.array([2.0, -1.0, 0.5, 3.0, -2.5, 1.0, 0.0, -3.0, 2.5, -0.5])
    with pytest.raises(decks.BlockError):
        decks.read_offsets(offset_log(first, first + redrawn), count=10)
    edge = first.copy()
    edge[3] = decks.OFFSET_REACH_MV - 0.01
    with pytest.raises(decks.BlockError):
        decks.read_offsets(offset_log(edge, edge), count=10)
    with pytest.raises(decks.BlockError):
        decks.read_offsets(offset_log(first, first)[:-40], count=10)


def test_offsets_drawn_with_another_seed_raise():
    # ngspice keeps the first seed it reads, which is the header's when the deck's comes later
    first = np.arange(10) - 4.5
    with pytest.raises(decks.BlockError):
        decks.read_offsets(offset_log(first, first - 3.0, seed=1), count=10)
    unseeded = offset_log(first, first - 3.0).replace(f"offset_seed = {decks.OFFSET_SEED}\n", "")
    with pytest.raises(decks.BlockError):
        decks.read_offsets(unseeded, count=10)
    assert decks.read_offsets(offset_log(first, first - 3.0, seed=77), count=10, seed=77) == pytest.approx(
        first - 1.5)


def test_offset_deck_clock_has_the_given_edge(tmp_path):
    for rise_s in (81e-12, 111e-12):
        edges = clock_edges(offset_deck_text(tmp_path, clock_rise_s=rise_s))
        assert [middle for middle, _ in edges] == pytest.approx([1e-9, 2e-9], abs=1e-15)
        assert [rise for _, rise in edges] == pytest.approx([rise_s, rise_s], rel=1e-3)
    default = clock_edges(offset_deck_text(tmp_path))
    assert default[0][1] == pytest.approx(aperture.CLOCK_RISE_S, rel=1e-3)


def test_offset_deck_seeds_ahead_of_the_header(tmp_path):
    text = offset_deck_text(tmp_path, seed=4242)
    assert text.index(".option seed=4242") < text.index(".include header.spice")
    assert "echo offset_seed = $rndseed" in text


def test_offset_deck_rejects_an_edge_that_does_not_fit(tmp_path):
    for rise_s in (0.0, -97e-12, float("nan"), 2 * decks.OFFSET_RISE_MAX_S, None, "97p"):
        with pytest.raises(decks.BlockError):
            offset_deck_text(tmp_path, clock_rise_s=rise_s)


def test_row_deck_clock_has_the_lane_edge():
    text = (ROOT / "benches" / "slicer.sp").read_text()
    rise = re.search(r"^\.param\s+clock_rise\s*=\s*(\S+)p\s*$", text, re.M)
    ramp = re.search(r"^\.param\s+clock_ramp\s*=\s*\{clock_rise/(\S+)\}\s*$", text, re.M)
    assert float(rise[1]) * 1e-12 == pytest.approx(aperture.CLOCK_RISE_S)
    assert 1 / float(ramp[1]) == pytest.approx(aperture.RAMP_PER_RISE)
    assert re.search(r"^vck\s.*\{clock_ramp\}\s+\{clock_ramp\}", text, re.M)


def test_offset_sigma_counts_the_mean_of_either_sign():
    spread = np.array([-3.0, -2.0, -1.0, 0.0, 0.5, 1.0, 2.0, 2.5, -0.5, 0.5])
    sigma = float(np.std(spread, ddof=1))
    for sign in (1, -1):
        shifted = sign * (spread - spread.mean() + 1.5)
        assert decks.offset_sigma_mv(shifted) == pytest.approx(sigma + 0.5)


def test_offset_sigma_rejects_repeats_and_short_sets():
    with pytest.raises(decks.BlockError):
        decks.offset_sigma_mv(np.full(10, 1.25))
    with pytest.raises(decks.BlockError):
        decks.offset_sigma_mv(np.arange(5.0))
    with pytest.raises(decks.BlockError):
        decks.offset_sigma_mv(np.array([1.0] * 9 + [np.nan]))


# ------------------------------------------------------------------
# noise
# ------------------------------------------------------------------

def test_noise_is_read_for_each_pair():
    text = "noise_pair = 0 0\nonoise_total = 1.5e-03\nnoise_pair = 31 7\nonoise_total = 2.0e-03\n"
    assert decks.read_noise(text, [(0, 0), (31, 7)]) == {(0, 0): pytest.approx(1.5), (31, 7): pytest.approx(2.0)}


def test_missing_or_garbled_noise_raises():
    with pytest.raises(decks.BlockError):
        decks.read_noise("noise_pair = 0 0\nonoise_total = 1.5e-03\n", [(0, 0), (31, 7)])
    with pytest.raises(decks.BlockError):
        decks.read_noise("noise_pair = 0 0\nonoise_total = 0\n", [(0, 0)])
    with pytest.raises((decks.BlockError, ValueError)):
        decks.read_noise("noise_pair = 0 0\nonoise_total = nan\n", [(0, 0)])


# ------------------------------------------------------------------
# ladder settling
# ------------------------------------------------------------------

def test_settling_crosses_half_an_lsb_between_edges():
    edges = (3.0 + np.arange(15)) * 1e-9
    # error falls by 1 mV a ns from 8 mV at 3 ns, so it reaches 2 mV at 9 ns, 7 ns after the step
    threshold = 0.300 + np.maximum(0.0, 8e-3 - (edges - 3e-9) * 1e6)
    assert decks.settling_ns(edges, threshold, 2e-9, 0.300, 2e-3) == pytest.approx(7.0)
    assert decks.settling_ns(edges, np.full(edges.size, 0.300), 2e-9, 0.300, 2e-3) == 0.0


def test_settling_that_never_ends_or_garbled_raises():
    edges = (3.0 + np.arange(15)) * 1e-9
    with pytest.raises(decks.BlockError):
        decks.settling_ns(edges, np.full(edges.size, 0.31), 2e-9, 0.300, 2e-3)
    with pytest.raises(decks.BlockError):
        decks.settling_ns(edges, np.zeros(4), 2e-9, 0.300, 2e-3)
    with pytest.raises(decks.BlockError):
        decks.settling_ns(edges, np.zeros(edges.size), 2e-9, 0.300, 0.0)


def ladder_waves(up_tau_ns, down_tau_ns):
    first, second = (step * 1e-9 for step in decks.LADDER_STEPS_NS)
    time = np.arange(0, second + decks.LADDER_HOLD_NS * 1e-9, 5e-12)
    clock = VDD * ((time * 1e9 % 1.0) < 0.5)
    full = 0.300
    threshold = np.zeros_like(time)
    up = (time >= first) & (time < second)
    down = time >= second
    threshold[up] = full * (1 - np.exp(-(time[up] - first) / (up_tau_ns * 1e-9)))
    threshold[down] = full * np.exp(-(time[down] - second) / (down_tau_ns * 1e-9))
    return {"time": time, "v(vthp)": 0.6 + threshold / 2, "v(vthn)": 0.6 - threshold / 2, "v(clk)": clock}


def test_ladder_settling_takes_the_slower_step_in_both_orders():
    half_lsb = 0.300 / 63 / 2
    expected = 1.0 * math.log(0.300 / half_lsb)     # slower tau of 1 ns
    for taus in ((1.0, 0.3), (0.3, 1.0)):
        settle, half = decks.ladder_settling(ladder_waves(*taus), VDD)
        assert half == pytest.approx(half_lsb * 1e3, rel=1e-3)
        assert settle == pytest.approx(expected, abs=1.0)
        assert settle > 4.0


# ------------------------------------------------------------------
# wake
# ------------------------------------------------------------------

def ctle_waves(tau_ns, release_ns=20.0, stop_ns=320.0):
    time = np.arange(0, stop_ns * 1e-9, 20e-12)
    on = np.clip((time - release_ns * 1e-9) / (tau_ns * 1e-9), 0, None)
    growth = 1 - np.exp(-on)
    square = np.where((time * 1e9 % 2.0) < 1.0, 1.0, -1.0)
    common = 1.8 - 0.5 * growth
    diff = 0.1 * growth * square
    return time, common + diff / 2, common - diff / 2


def test_ctle_wake_follows_the_slower_of_swing_and_common_mode():
    # the swing reaches 95 % after 3 tau; the common mode, 0.5 V away, is within 10 mV after ln(50) tau
    time, outp, outn = ctle_waves(10.0)
    wake = decks.ctle_wake_us(time, outp, outn, 20e-9)
    assert wake == pytest.approx(10e-3 * math.log(50), abs=2.5e-3)


def test_ctle_wake_garbled_or_unsettled_raises():
    time, outp, outn = ctle_waves(10.0)
    with pytest.raises(ValueError):
        decks.ctle_wake_us(time, outp[:-5], outn, 20e-9)
    time, outp, outn = ctle_waves(200.0)
    with pytest.raises(decks.BlockError):
        decks.ctle_wake_us(time, outp, outn, 20e-9)


def slicer_wave(turn_ns, release_ns=28.0):
    time = np.arange(0, 34e-9, 10e-12)
    return time, np.where(time >= turn_ns * 1e-9, VDD, 0.0)


def test_slicer_wake_from_release_to_the_right_decision():
    time, q = slicer_wave(28.8)
    assert decks.slicer_wake_us(time, q, 28e-9, 24e-9, VDD) == pytest.approx(0.8e-3, abs=2e-5)


def test_slicer_wake_without_a_wrong_hold_or_a_right_decision_raises():
    time, q = slicer_wave(10.0)
    with pytest.raises(decks.BlockError):
        decks.slicer_wake_us(time, q, 28e-9, 24e-9, VDD)
    time, q = slicer_wave(99.0)
    with pytest.raises(decks.BlockError):
        decks.slicer_wake_us(time, q, 28e-9, 24e-9, VDD)


def square(time, delay_s, period_s=1e-9):
    return np.where(np.mod(time - delay_s, period_s) < period_s / 2, VDD, 0.0)


def spaced_clocks(odd_s, error_s):
    time = np.arange(0, 20e-9, 2e-12)
    return time, {"even": square(time, 0.1e-9), "odd": square(time, 0.1e-9 + odd_s),
                  "error": square(time, 0.1e-9 + error_s)}


def test_clock_spacing_is_read_in_ui_after_the_even_edge():
    time, clocks = spaced_clocks(505e-12, -12e-12)
    spacing = decks.clock_spacing_ui(time, clocks, VDD, (14e-9, 19.5e-9))
    assert spacing["odd"] == pytest.approx(1.01, abs=0.005)
    assert spacing["error"] == pytest.approx(-0.024, abs=0.005)


def test_clock_spacing_of_an_odd_clock_on_the_even_phase_is_zero():
    time, clocks = spaced_clocks(0.0, 0.0)
    assert decks.clock_spacing_ui(time, clocks, VDD, (14e-9, 19.5e-9))["odd"] == pytest.approx(0.0, abs=0.005)


def test_clock_spacing_without_edges_raises():
    time, clocks = spaced_clocks(500e-12, 0.0)
    clocks["odd"] = np.zeros_like(time)
    with pytest.raises(decks.BlockError):
        decks.clock_spacing_ui(time, clocks, VDD, (14e-9, 19.5e-9))
    with pytest.raises(decks.BlockError):
        decks.clock_spacing_ui(time, spaced_clocks(500e-12, 0.0)[1], VDD, (25e-9, 30e-9))


def test_restart_phases_put_each_slicer_at_its_measured_spacing():
    phases = model_bench.spaced_phases({"odd": 1.02, "error": -0.03})
    assert np.allclose(np.mod(phases["odd"] - phases["even"], 2.0), 1.02)
    assert np.allclose(np.mod(phases["error"] - phases["even"] + 1.0, 2.0) - 1.0, -0.03)
    assert phases["even"][1] - phases["even"][0] == pytest.approx(2.0 / 64)


# ------------------------------------------------------------------
# bench helpers
# ------------------------------------------------------------------

def stand_in_table(offset_periods=0.0):
    codes = np.arange(64) / 64
    return {"clk_e": np.mod(codes + offset_periods, 1.0), "clk_o": np.mod(codes + 0.5, 1.0),
            "clk_x": np.mod(codes + 0.01, 1.0)}


def test_sampling_phases_add_each_slicer_aperture():
    ui = 500e-12
    plain = model_bench.sampling_phases(stand_in_table(), {"data": 0.0, "error": 0.0})
    shifted = model_bench.sampling_phases(stand_in_table(), {"data": 25e-12, "error": 50e-12})
    assert np.allclose(np.mod(shifted["even"] - plain["even"], 2.0), 25e-12 / ui)
    assert np.allclose(np.mod(shifted["odd"] - plain["odd"], 2.0), 25e-12 / ui)
    assert np.allclose(np.mod(shifted["error"] - plain["error"], 2.0), 50e-12 / ui)
    assert np.allclose(np.mod(plain["odd"] - plain["even"], 2.0), 1.0)


def test_sampling_phases_need_every_slicer_clock():
    table = stand_in_table()
    del table["clk_o"]
    with pytest.raises(KeyError):
        model_bench.sampling_phases(table, {"data": 0.0, "error": 0.0})
    table = stand_in_table()
    table["clk_x"] = table["clk_x"][:10]
    with pytest.raises(model_bench.ModelError):
        model_bench.sampling_phases(table, {"data": 0.0, "error": 0.0})


def stand_in_run(errors_after_exit=0, exit_valid=250):
    events = {"exit": 1000, "exit_valid": 1000 + exit_valid, "after_exit": 1300, "after_exit_end": 1400,
              "track": 10, "track_end": 20, "prbs_errors_track": errors_after_exit}
    return SimpleNamespace(events=events, trained=True,
                           prbs_errors_seen=lambda start, end: errors_after_exit)


def test_idle_restart_counts_cycles_to_error_free_words():
    assert model_bench.idle_restart_us(stand_in_run(), 500e-12) == pytest.approx(1.0)
    assert model_bench.idle_restart_us(stand_in_run(exit_valid=-1001), 500e-12) is None
    assert model_bench.idle_restart_us(stand_in_run(errors_after_exit=3), 500e-12) is None


def test_tracking_with_errors_is_not_clean():
    assert model_bench.tracked_cleanly(stand_in_run())
    assert not model_bench.tracked_cleanly(stand_in_run(errors_after_exit=1))
    failed = stand_in_run()
    failed.trained = False
    assert not model_bench.tracked_cleanly(failed)


def test_failed_block_jobs_are_all_reported():
    def broken():
        raise decks.BlockError("no deck")

    with pytest.raises(model_bench.ModelError, match="first.*second"):
        model_bench.run_jobs({"first": broken, "fine": lambda: 1, "second": broken}, 2)
    assert model_bench.run_jobs({"fine": lambda: 1}, 1) == {"fine": 1}


def test_a_job_that_waits_for_a_later_one_runs_on_a_one_core_budget(monkeypatch):
    # as the kickback job waits for the aperture jobs queued after it
    monkeypatch.setenv("ASABAUDLINK_WORKERS", "1")
    done = threading.Event()

    def waiting():
        if not done.wait(timeout=10):
            raise decks.BlockError("the later job never ran")
        return "waited"

    def later():
        done.set()
        return "ran"

    found = model_bench.run_jobs({"waiting": waiting, "later": later}, 3, least=2)
    assert found == {"waiting": "waited", "later": "ran"}


# ------------------------------------------------------------------
# fitted front end
# ------------------------------------------------------------------

def test_clock_rise_is_taken_from_the_interpolator():
    assert model_bench.measured_clock_rise_s({"figures": {"clock_rise_ps": 146.0}}) == pytest.approx(146e-12)
    assert model_bench.measured_clock_rise_s({"figures": {"clock_rise_ps": 97.0}}) == pytest.approx(97e-12)
    # without a measured edge the slicer decks must not fall back to a guess
    for missing in (None, {"figures": {"duty_pct": 49.0}}):
        with pytest.raises(model_bench.ModelError):
            model_bench.measured_clock_rise_s(missing)
    for garbled in (float("nan"), 1.5, "fast"):
        with pytest.raises(model_bench.ModelError):
            model_bench.measured_clock_rise_s({"figures": {"clock_rise_ps": garbled}})


def test_clock_phases_remove_the_data_aperture():
    ui = 500e-12
    phases = {"even": np.full(64, 1.5), "odd": np.full(64, 0.5)}
    phases["even"][7], phases["odd"][7] = 0.02, 1.04
    parameters = SimpleNamespace(ui_s=ui, phases_ui=phases)
    even, odd = model_bench.clock_phases(parameters, {"aperture_ps": -15.0}, 3)
    assert (even, odd) == pytest.approx((1.53, 0.53))
    # a late aperture pulls the edge back across the start of the 2 UI period
    even, odd = model_bench.clock_phases(parameters, {"aperture_ps": 25.0}, 7)
    assert (even, odd) == pytest.approx((1.97, 0.99))


def test_clock_phases_follow_the_eye_centre_when_given():
    # the held code samples at 1.84 UI and the centre lies 0.26 UI earlier, at 16.58 UI after a launch
    ui = 500e-12
    phases = {"even": np.full(64, 1.84), "odd": np.full(64, 0.84)}
    parameters = SimpleNamespace(ui_s=ui, phases_ui=phases)
    even, odd = model_bench.clock_phases(parameters, {"aperture_ps": -10.0}, 16, centre_ui=16.58)
    assert (even, odd) == pytest.approx((1.60, 0.60))
    even, odd = model_bench.clock_phases(parameters, {"aperture_ps": 0.0}, 16, centre_ui=17.10)
    assert (even, odd) == pytest.approx((2.10 % 2.0, 1.10))


def trained_run(pi_code, errors_ui=(0.0, 0.0)):
    run = stand_in_run()
    run.gdc, run.gdc2, run.dlev, run.dlev_range, run.pi_code = 9, 2, 45, 0, pi_code
    run.events["centre_ui"] = 16.5
    run.phase_error_ui = np.zeros((30, 3))
    run.phase_error_ui[:, 0], run.phase_error_ui[:, 1] = errors_ui
    run.window = lambda start, end: slice(10, 20)
    return run


def model_parameters(kickback_offset_mv=0.0):
    from model import parameters as lane_parameters
    nominal = lane_parameters.nominal()
    nominal.kickback_offset_mv = kickback_offset_mv
    return nominal.check()


def test_both_slicers_see_the_model_pulse_with_their_own_tracking():
    # the odd slicer tracks 0.15 UI off the centre, so its eye at the held phase is the lower one
    parameters = model_parameters()
    eyes, (t, v), threshold, codes = model_bench.slicer_eyes(parameters, trained_run(3, (0.0, 0.15)), "B")
    from model import frontend
    expected_t, expected_v = frontend.slicer_pulse(parameters, (9, 2), "B")
    assert np.array_equal(t, expected_t) and np.array_equal(v, expected_v)
    assert eyes["odd"].height_mv(phase_ui=0.0) < eyes["even"].height_mv(phase_ui=0.0)
    assert codes["pi"] == 3
    eyes, _, _, _ = model_bench.slicer_eyes(parameters, trained_run(3, (0.15, 0.0)), "B")
    assert eyes["even"].height_mv(phase_ui=0.0) < eyes["odd"].height_mv(phase_ui=0.0)


def test_kickback_offset_comes_back_as_the_threshold():
    for offset in (-2.5, 3.0):
        _, _, threshold, _ = model_bench.slicer_eyes(model_parameters(offset), trained_run(3), "B")
        assert threshold == pytest.approx(-offset)


# ------------------------------------------------------------------
# seeded trainings
# ------------------------------------------------------------------

def seeded_run(folder, even_ui, odd_ui, seed_jitter=7):
    """A trained run whose loop holds the even and odd slicer at fixed phases, with jitter on every sample."""
    run = trained_run(3)
    run.folder, run.cause = folder, "none"
    loop = np.column_stack([np.full(30, even_ui), np.full(30, odd_ui), np.zeros(30)])
    jitter = 0.02 * np.random.default_rng(seed_jitter).standard_normal((30, 3))
    run.phase_error_ui = loop - jitter
    np.savez(folder / "lane.npz", sample_jitter=jitter.astype(np.float32))
    return run


def held_eye_ber(parameters, phase_ui, preset="A"):
    from model import frontend, stateye
    t, v = frontend.slicer_pulse(parameters, (9, 2), preset)
    eye = stateye.StatisticalEye(t, v, parameters.ui_s, 16.5, parameters.noise_rms_mv, parameters.offset_sigma_mv)
    return eye.log10_ber(phase_ui, -parameters.kickback_offset_mv)


def test_seeded_stimulus_puts_both_data_slicers_at_three_sigma():
    parameters = model_parameters()
    stimulus = model_bench.seeded_stimulus(parameters, 5)
    assert stimulus.offsets_mv[:2] == pytest.approx((3 * parameters.offset_sigma_mv,) * 2)
    assert (stimulus.random_jitter_ui, stimulus.dual_dirac_ui) == pytest.approx((0.01, 0.02))
    assert stimulus.tones == () and stimulus.seed == 5
    # the error slicer's offset follows the seed
    again = model_bench.seeded_stimulus(parameters, 5).offsets_mv[2]
    other = model_bench.seeded_stimulus(parameters, 6).offsets_mv[2]
    assert again == stimulus.offsets_mv[2] and other != again
    assert abs(stimulus.offsets_mv[2]) < 5 * parameters.error_offset_sigma_mv


def test_seeded_ber_follows_the_loop_phase_without_the_sample_jitter(tmp_path):
    # a loop held 0.2 UI late reads the held eye 0.2 UI late, and not 0.2 UI early
    parameters = model_parameters()
    late = model_bench.seeded_ber(parameters, seeded_run(tmp_path, 0.2, 0.2), "A")
    assert late == pytest.approx(held_eye_ber(parameters, 0.2), abs=0.01)
    early = model_bench.seeded_ber(parameters, seeded_run(tmp_path, -0.2, -0.2), "A")
    assert early == pytest.approx(held_eye_ber(parameters, -0.2), abs=0.01)
    assert late > early + 10


def test_seeded_ber_takes_the_worse_slicer_in_both_orders(tmp_path):
    parameters = model_parameters()
    expected = held_eye_ber(parameters, 0.2)
    for even, odd in ((0.2, 0.0), (0.0, 0.2)):
        assert model_bench.seeded_ber(parameters, seeded_run(tmp_path, even, odd), "A") == pytest.approx(
            expected, abs=0.01)


def test_seeded_ber_of_a_failed_training_is_one(tmp_path):
    run = seeded_run(tmp_path, 0.0, 0.0)
    run.trained = False
    assert model_bench.seeded_ber(model_parameters(), run, "A") == 0.0


def test_seeded_ber_without_the_kept_jitter_raises(tmp_path):
    run = seeded_run(tmp_path, 0.0, 0.0)
    (tmp_path / "lane.npz").unlink()
    with pytest.raises(OSError):
        model_bench.seeded_ber(model_parameters(), run, "A")
    np.savez(tmp_path / "lane.npz", sample_jitter=np.zeros((29, 3), dtype=np.float32))
    with pytest.raises(ValueError):
        model_bench.seeded_ber(model_parameters(), run, "A")


def test_seeded_figures_take_the_worst_seed_in_both_orders(tmp_path):
    parameters = model_parameters()
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    for late_seed in (1, 2):
        runs = {("seed", 1): seeded_run(first, 0.2 if late_seed == 1 else 0.0, 0.0),
                ("seed", 2): seeded_run(second, 0.2 if late_seed == 2 else 0.0, 0.0)}
        figures = model_bench.seeded_figures(parameters, runs, "A")
        assert figures["log10_ber_seeds"] == pytest.approx(held_eye_ber(parameters, 0.2), abs=0.01)
        assert figures[f"seed{late_seed}_a_log10_ber"] == figures["log10_ber_seeds"]
        assert (figures["seeds"], figures["seeds_trained"], figures["seed1_a_pi"]) == (2, 2, 3)

    # a seed that failed to train counts as BER 1
    runs[("seed", 1)].trained = False
    assert model_bench.seeded_figures(parameters, runs, "A")["log10_ber_seeds"] == 0.0
    with pytest.raises(model_bench.ModelError):
        model_bench.seeded_figures(parameters, {("A", "both"): runs[("seed", 2)]}, "A")


def test_seeded_preset_comes_from_the_environment(monkeypatch):
    monkeypatch.delenv(model_bench.PRESET_VARIABLE, raising=False)
    assert model_bench.seeded_preset() == "A"
    monkeypatch.setenv(model_bench.PRESET_VARIABLE, "B")
    assert model_bench.seeded_preset() == "B"
    monkeypatch.setenv(model_bench.PRESET_VARIABLE, "C")
    with pytest.raises(model_bench.ModelError):
        model_bench.seeded_preset()


def test_untrained_run_has_no_eye():
    run = trained_run(3)
    run.trained, run.cause, run.folder = False, "no lock", "train_B"
    with pytest.raises(model_bench.ModelError, match="no lock"):
        model_bench.slicer_eyes(model_parameters(), run, "B")




# ------------------------------------------------------------------
# receiver load and termination
# ------------------------------------------------------------------

def test_receiver_load_is_checked_against_the_termination():
    freq = np.logspace(5, 10, 11)
    load = (freq, np.full(11, 49.3 + 0j))
    assert model_bench.receiver_load(load, 98.7) == pytest.approx(98.6)
    for termination in (90.0, 108.0):
        with pytest.raises(model_bench.ModelError):
            model_bench.receiver_load(load, termination)
    with pytest.raises(model_bench.ModelError):
        model_bench.receiver_load(load, float("nan"))


def test_termination_is_read_from_the_log():
    assert decks.read_termination("Circuit\nrdiff_ohm = 98.685\n") == pytest.approx(98.685)
    for garbled in ("Circuit\n", "rdiff_ohm = nan\n", "rdiff_ohm = 5\n", "rdiff_ohm = x\n"):
        with pytest.raises(decks.BlockError):
            decks.read_termination(garbled)
