# ------------------------------------------------------------------
# test_stateye.py  statistical eye and BER estimate
# ------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import optimize, stats

from model import stateye

UI      = 500e-12
PER_UI  = 64
DELAY   = 10.0
STEP    = stateye.PHASE_STEP_UI


def triangle(main_v=20e-3):
    """Pulse with a single nonzero cursor at the sample, 2 UI at its base."""
    t = np.arange(32 * PER_UI) * UI / PER_UI
    return t, main_v * np.clip(1 - np.abs(t / UI - DELAY), 0, None)


def rectangle(main_v=50e-3):
    """Flat pulse one UI long around the sample, so the bathtub edges are set by jitter alone."""
    fine = 16 * PER_UI
    t = np.arange(32 * fine) * UI / fine
    return t, main_v * (np.abs(t / UI - DELAY) <= 0.5)


def edge_pulse(main_v=50e-3):
    """Flat pulse one UI long whose edges lie half a phase step late, midway between grid rows.

    The edges are sharper than half a step, so every row reads the full level of one bit and
    the binned Gaussian kernel gives the tail beyond each edge exactly.
    """
    fine = 16 * PER_UI
    t = np.arange(32 * fine) * UI / fine
    return t, main_v * (np.abs(t / UI - DELAY - STEP / 2) <= 0.5)


def eye(pulse, noise_mv=2.0, offset_mv=0.0, **jitter):
    jitter.setdefault("rj_rms_ui", 0.0)
    jitter.setdefault("dj_ui", 0.0)
    t, v = pulse
    return stateye.StatisticalEye(t, v, UI, DELAY, noise_mv, offset_mv, **jitter)


def edge_ber(phase_ui, rj_rms_ui):
    """BER of edge_pulse under random jitter alone, sampled phase_ui from the middle of its bit.

    An error needs a transition at the edge crossed, and PRBS7 holds 64 in 127 bits on
    either side.
    """
    late = (0.5 + STEP / 2 - phase_ui) / rj_rms_ui
    early = (0.5 - STEP / 2 + phase_ui) / rj_rms_ui
    return 64 / 127 * float(stateye.q_function(late) + stateye.q_function(early))


def triangle_height_mv(main_mv, noise_mv, offset_ui):
    """Opening at 1e-12 of the triangle pulse sampled offset_ui from its peak.

    The neighbour bit adds or takes main_mv * |offset_ui|. The 32 ones and 32 zeros of PRBS7
    next to a transition sit at the inner level, and the other 32 ones and 31 zeros at main_mv.
    """
    inner = main_mv * (1 - 2 * abs(offset_ui))
    q = stateye.q_function

    def excess(v):
        errors = (32 * q((inner - v) / noise_mv) + 32 * q((main_mv - v) / noise_mv)
                  + 32 * q((v + inner) / noise_mv) + 31 * q((v + main_mv) / noise_mv))
        return math.log10(errors / 127) + 12

    return optimize.brentq(excess, 0.0, inner, xtol=1e-9) - optimize.brentq(excess, -inner, 0.0, xtol=1e-9)


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_main_cursor_alone_gives_the_q_function():
    estimate = eye(triangle(20e-3), noise_mv=2.0).log10_ber()
    assert estimate == pytest.approx(math.log10(stateye.q_function(10.0)), abs=1e-6)


def test_doubled_noise_moves_log10_ber_as_the_q_function_does():
    quiet = eye(triangle(20e-3), noise_mv=2.0).log10_ber()
    loud = eye(triangle(20e-3), noise_mv=4.0).log10_ber()
    assert loud - quiet == pytest.approx(math.log10(stateye.q_function(5.0) / stateye.q_function(10.0)),
                                         abs=1e-6)
    assert loud > -7 > -20 > quiet


def test_threshold_moves_the_margin_of_ones_and_zeros():
    # a threshold of 5 mV leaves 15 mV for ones and 25 mV for zeros
    estimate = eye(triangle(20e-3), noise_mv=2.0).ber([0.0], [5.0])[0, 0]
    expected = 0.5 * (stateye.q_function(7.5) + stateye.q_function(12.5))
    # PRBS7 holds 64 ones and 63 zeros
    expected = (64 * stateye.q_function(7.5) + 63 * stateye.q_function(12.5)) / 127
    assert estimate == pytest.approx(expected, rel=1e-9)


def test_offset_is_taken_at_its_worse_sign_in_both_orders():
    # the threshold pushes toward the ones; a positive offset pushes further, so it is worse
    plain = eye(triangle(20e-3), noise_mv=2.0)
    shifted = eye(triangle(20e-3), noise_mv=2.0, offset_mv=1.0)
    for threshold in (5.0, -5.0):
        worse = threshold + math.copysign(3.0, threshold)
        better = threshold - math.copysign(3.0, threshold)
        expected = plain.ber([0.0], [worse])[0, 0]
        assert shifted.ber([0.0], [threshold])[0, 0] == pytest.approx(expected, rel=1e-9)
        assert expected > 100 * plain.ber([0.0], [better])[0, 0]


def test_offset_closes_the_height_by_six_sigma():
    plain = eye(triangle(20e-3), noise_mv=1.0).height_mv()
    shifted = eye(triangle(20e-3), noise_mv=1.0, offset_mv=1.0).height_mv()
    assert plain - shifted == pytest.approx(6.0, abs=0.3)


def test_dual_dirac_moves_each_bathtub_edge_by_half_its_size():
    random_only = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01)
    with_dj = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01, dj_ui=0.02)
    assert random_only.width_ui() - with_dj.width_ui() == pytest.approx(0.02, abs=0.003)
    for plain, closed in zip(random_only.edges_ui(), with_dj.edges_ui()):
        assert abs(plain - closed) == pytest.approx(0.01, abs=0.0015)


def test_random_jitter_edges_follow_the_gaussian_tail():
    # an error needs a transition (64 in 127 bits of PRBS7) and a sample beyond the pulse edge
    sample = eye(rectangle(), noise_mv=0.5, rj_rms_ui=0.01)
    reach = 0.01 * stats.norm.isf(1e-12 * 127 / 64)
    early, late = sample.edges_ui()
    assert early == pytest.approx(-0.5 + reach, abs=0.0015)
    assert late == pytest.approx(0.5 - reach, abs=0.0015)


@pytest.mark.parametrize("row, rj_rms_ui", [(151, 0.01), (-151, 0.01), (2, 0.04), (-2, 0.04)])
def test_random_jitter_alone_gives_the_q_function_of_each_edge(row, rj_rms_ui):
    # At +-151 rows the nearer edge lies 12.4 or 12.1 sigma away, so a tail cut at 9 sigma reads
    # as the floor. At +-2 rows with 0.04 UI both edges lie near 12.5 sigma and add.
    sample = eye(edge_pulse(), noise_mv=0.5, rj_rms_ui=rj_rms_ui)
    phase = row * STEP
    expected = edge_ber(phase, rj_rms_ui)
    assert sample.ber([phase], [0.0])[0, 0] == pytest.approx(expected, rel=1e-9, abs=0.0)
    assert sample.log10_ber(phase) == pytest.approx(math.log10(expected), abs=1e-9)
    assert 1e-37 < expected < 1e-33


def test_random_jitter_tails_on_the_two_sides_in_both_orders():
    sample = eye(edge_pulse(), noise_mv=0.5, rj_rms_ui=0.01)
    late, early = sample.log10_ber(151 * STEP), sample.log10_ber(-151 * STEP)
    assert late == pytest.approx(math.log10(edge_ber(151 * STEP, 0.01)), abs=1e-9)
    assert early == pytest.approx(math.log10(edge_ber(-151 * STEP, 0.01)), abs=1e-9)
    # the early sample lies one step closer to its edge
    assert early - late == pytest.approx(math.log10(stateye.q_function(12.125) / stateye.q_function(12.375)),
                                         abs=1e-9)
    assert early - late > 1.2


def test_random_jitter_kernel_keeps_its_tail_to_the_floor():
    kernel = stateye.timing_kernel(STEP, rj_rms_ui=0.01, dj_ui=0.0)
    reach = (kernel.size - 1) // 2
    sigma_steps = 0.01 / STEP
    assert kernel == pytest.approx(kernel[::-1], rel=1e-12, abs=0.0)
    for j in (0, 4, 40, 100, reach):
        expected = stateye.q_function((j - 0.5) / sigma_steps) - stateye.q_function((j + 0.5) / sigma_steps)
        if j == 0:
            expected = 1 - 2 * stateye.q_function(0.5 / sigma_steps)
        assert kernel[reach + j] == pytest.approx(expected, rel=1e-9, abs=0.0)
    assert stateye.q_function((reach + 0.5) / sigma_steps) < stateye.BER_FLOOR
    assert stateye.q_function((reach - 0.5) / sigma_steps) > stateye.BER_FLOOR


def test_sinusoidal_tone_and_its_samples_agree():
    tone = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01, tones_uipp=(0.2,))
    samples = 0.1 * np.sin(2 * np.pi * np.arange(100_000) / 997.3)
    tracked = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01, tracking_ui=samples)
    assert tone.width_ui() == pytest.approx(tracked.width_ui(), abs=0.005)
    assert tone.width_ui() == pytest.approx(eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01).width_ui() - 0.2,
                                            abs=0.01)


def test_late_tracking_error_moves_the_bathtub_early():
    late = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.01, tracking_ui=np.full(10, 0.1))
    phases, ber = late.bathtub()
    open_phases = phases[ber <= 1e-12]
    assert open_phases.mean() == pytest.approx(-0.1, abs=0.005)
    assert late.centre_ui() == pytest.approx(-0.1, abs=0.002)


def test_eye_away_from_the_sample_keeps_its_width():
    # held 0.38 UI late, beyond the edge of an eye 0.58 UI wide, which keeps its own size
    centred = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.03)
    away = eye(rectangle(), noise_mv=1.0, rj_rms_ui=0.03, tracking_ui=np.full(10, 0.38))
    assert away.log10_ber() > -10
    assert away.width_ui() == pytest.approx(centred.width_ui(), abs=0.003)
    assert away.centre_ui() == pytest.approx(-0.38, abs=0.003)
    assert away.height_mv() == pytest.approx(centred.height_mv(), abs=1.0)
    assert away.height_mv(phase_ui=0.0) == 0.0


@pytest.mark.parametrize("main_mv, tracking_ui, phase_ui", [
    (20.0, 0.1, 0.0),
    (20.0, -0.1, 0.0),
    (20.0, 0.1, -0.1),
    (20.0, 0.1, 0.1),
    (8.0, 0.0, 0.0),
])
def test_height_at_a_phase_follows_the_levels_there(main_mv, tracking_ui, phase_ui):
    # the sample lands phase_ui + tracking_ui from the pulse peak; 8 mV leaves an eye 2 mV high
    sample = eye(triangle(main_mv * 1e-3), noise_mv=1.0, tracking_ui=np.full(10, tracking_ui))
    expected = triangle_height_mv(main_mv, 1.0, phase_ui + tracking_ui)
    assert sample.height_mv(phase_ui=phase_ui) == pytest.approx(expected, abs=0.03)


def test_held_height_differs_from_the_centre_height():
    # without a phase the height is taken at the eye's own centre, 0.1 UI before the sample
    sample = eye(triangle(20e-3), noise_mv=1.0, tracking_ui=np.full(10, 0.1))
    centre, held = sample.height_mv(), sample.height_mv(phase_ui=0.0)
    assert centre == pytest.approx(triangle_height_mv(20.0, 1.0, 0.0), abs=0.03)
    assert held == pytest.approx(triangle_height_mv(20.0, 1.0, 0.1), abs=0.03)
    assert centre - held > 7.5


@pytest.mark.parametrize("tracking_ui", [0.2, -0.2])
def test_width_of_the_span_holding_the_sample(tracking_ui):
    sample = eye(edge_pulse(), noise_mv=0.5, rj_rms_ui=0.01, tracking_ui=np.full(10, tracking_ui))

    def excess(phase):
        return math.log10(edge_ber(phase + tracking_ui, 0.01)) + 12

    centre = -tracking_ui
    early = optimize.brentq(excess, centre - 0.49, centre - 0.3, xtol=1e-12)
    late = optimize.brentq(excess, centre + 0.3, centre + 0.49, xtol=1e-12)
    held = sample.edges_ui(phase_ui=0.0)
    assert held == pytest.approx((early, late), abs=2e-4)
    assert sample.width_ui(phase_ui=0.0) == pytest.approx(late - early, abs=4e-4)
    assert sample.width_ui(phase_ui=0.0) == pytest.approx(sample.width_ui(), abs=1e-12)


def test_sample_between_two_eyes_has_no_held_width():
    # held 0.45 UI late, the sample is 0.05 UI from the late edge and the eye is closed there
    sample = eye(edge_pulse(), noise_mv=0.5, rj_rms_ui=0.01, tracking_ui=np.full(10, 0.45))
    assert sample.log10_ber() > -10
    assert sample.width_ui(phase_ui=0.0) == 0.0
    assert sample.edges_ui(phase_ui=0.0) == (0.0, 0.0)
    assert sample.width_ui() > 0.6


@pytest.mark.parametrize("wide_first", [True, False])
def test_widest_and_held_spans_in_both_orders(wide_first):
    # a bathtub with a wide span and a narrow one that holds the sample, log10 BER -20 inside and -1 outside
    sample = eye(triangle())
    phases = np.arange(-sample.eye_steps, sample.eye_steps + 1) * STEP
    wide, narrow = (-0.6, -0.1), (-0.05, 0.1)
    if not wide_first:
        wide, narrow = (0.1, 0.6), (-0.1, 0.05)
    ber = np.full(phases.size, 0.1)
    for low, high in (wide, narrow):
        ber[(phases >= low - 1e-9) & (phases <= high + 1e-9)] = 1e-20
    sample.bathtub = lambda threshold_mv=0.0: (phases, ber)

    beyond = 8 / 19 * STEP
    assert sample.edges_ui() == pytest.approx((wide[0] - beyond, wide[1] + beyond), abs=1e-12)
    assert sample.edges_ui(phase_ui=0.0) == pytest.approx((narrow[0] - beyond, narrow[1] + beyond), abs=1e-12)
    assert sample.width_ui(phase_ui=0.0) == pytest.approx(0.15 + 2 * beyond, abs=1e-12)
    assert sample.width_ui(phase_ui=sum(wide) / 2) == pytest.approx(sample.width_ui(), abs=1e-12)
    assert sample.width_ui(phase_ui=-0.075 if wide_first else 0.075) == 0.0


def test_height_search_matches_the_whole_threshold_grid():
    sample = eye(triangle(20e-3), noise_mv=1.0, rj_rms_ui=0.01, dj_ui=0.02, tracking_ui=np.full(10, 0.05))
    thresholds = np.arange(-30.0, 30.0, 0.5)
    for phase in (0.0, 0.1, -0.2, 0.4):
        def evaluate(picked):
            return sample.ber([phase], thresholds[picked])[0]
        assert stateye._search_edges(thresholds, evaluate, 1e-12) == \
            stateye._search_edges(thresholds, evaluate, 1e-12, stride=1)


def test_closed_eye_has_no_width_or_height():
    closed = eye(triangle(2e-3), noise_mv=2.0)
    assert closed.width_ui() == 0.0
    assert closed.height_mv() == 0.0


def test_prbs7_samples_reach_every_three_bit_pattern():
    # PRBS7 holds every pattern of three bits, so the inner eye is the peak-distortion one
    samples, symbols = stateye.prbs7_samples(np.array([-1, 0, 1]), np.array([[-0.02, 0.2, 0.05]]))
    inner = samples[0, symbols > 0].min() - samples[0, symbols < 0].max()
    assert inner == pytest.approx(2 * (0.2 - 0.02 - 0.05))
    assert np.sum(symbols > 0) == 64
    with pytest.raises(ValueError):
        stateye.prbs7_samples(np.array([0, 1]), np.array([[0.2, 0.05, 0.01]]))


def test_timing_kernel_masses():
    kernel = stateye.timing_kernel(stateye.PHASE_STEP_UI, rj_rms_ui=0.0, dj_ui=0.02)
    centre = (kernel.size - 1) // 2
    assert kernel.sum() == pytest.approx(1.0)
    assert kernel[centre - 4] == pytest.approx(0.5) and kernel[centre + 4] == pytest.approx(0.5)
    kernel = stateye.timing_kernel(stateye.PHASE_STEP_UI, rj_rms_ui=0.01, dj_ui=0.0)
    offsets = (np.arange(kernel.size) - (kernel.size - 1) // 2) * stateye.PHASE_STEP_UI
    assert math.sqrt(np.dot(offsets**2, kernel)) == pytest.approx(0.01, rel=0.01)


# ------------------------------------------------------------------
# garbled inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"noise_mv": 0.0},
    {"noise_mv": float("nan")},
    {"offset_mv": -1.0},
    {"rj_rms_ui": -0.01},
    {"rj_rms_ui": float("nan")},
    {"rj_rms_ui": float("inf")},
    {"rj_rms_ui": None},
    {"tracking_ui": np.array([])},
    {"tracking_ui": np.array([0.0, np.nan])},
    {"tones_uipp": (-0.1,)},
])
def test_garbled_settings_raise(change):
    with pytest.raises(ValueError):
        eye(triangle(), **change)


def test_garbled_pulse_raises():
    t, v = triangle()
    with pytest.raises(ValueError):
        stateye.StatisticalEye(t[::-1], v, UI, DELAY, 1.0, 0.0)
    with pytest.raises(ValueError):
        stateye.StatisticalEye(t, v[:-3], UI, DELAY, 1.0, 0.0)
    broken = v.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        stateye.StatisticalEye(t, broken, UI, DELAY, 1.0, 0.0)
    with pytest.raises(ValueError):
        stateye.StatisticalEye(t, np.zeros_like(v), UI, DELAY, 1.0, 0.0)
    with pytest.raises(ValueError):
        stateye.StatisticalEye(np.array([]), np.array([]), UI, DELAY, 1.0, 0.0)


@pytest.mark.parametrize("rj_rms_ui", [float("nan"), float("inf"), -0.01, None])
def test_garbled_random_jitter_raises_in_the_kernel(rj_rms_ui):
    with pytest.raises(ValueError):
        stateye.timing_kernel(STEP, rj_rms_ui=rj_rms_ui)


def test_phase_outside_the_span_raises():
    with pytest.raises(ValueError):
        eye(triangle()).ber([0.9], [0.0])
    with pytest.raises(ValueError):
        eye(triangle()).width_ui(target=0.7)
    for phase in (0.9, float("nan")):
        with pytest.raises(ValueError):
            eye(triangle()).width_ui(phase_ui=phase)
        with pytest.raises(ValueError):
            eye(triangle()).height_mv(phase_ui=phase)
