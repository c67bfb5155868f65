# ------------------------------------------------------------------
# test_stateye.py  statistical eye and BER estimate
# ------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import stats

from model import stateye

UI      = 500e-12
PER_UI  = 64
DELAY   = 10.0


def triangle(main_v=20e-3):
    """Pulse with a single nonzero cursor at the sample, 2 UI at its base."""
    t = np.arange(32 * PER_UI) * UI / PER_UI
    return t, main_v * np.clip(1 - np.abs(t / UI - DELAY), 0, None)


def rectangle(main_v=50e-3):
    """Flat pulse one UI long around the sample, so the bathtub edges are set by jitter alone."""
    fine = 16 * PER_UI
    t = np.arange(32 * fine) * UI / fine
    return t, main_v * (np.abs(t / UI - DELAY) <= 0.5)


def eye(pulse, noise_mv=2.0, offset_mv=0.0, **jitter):
    jitter.setdefault("rj_rms_ui", 0.0)
    jitter.setdefault("dj_ui", 0.0)
    t, v = pulse
    return stateye.StatisticalEye(t, v, UI, DELAY, noise_mv, offset_mv, **jitter)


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


def test_phase_outside_the_span_raises():
    with pytest.raises(ValueError):
        eye(triangle()).ber([0.9], [0.0])
    with pytest.raises(ValueError):
        eye(triangle()).width_ui(target=0.7)
