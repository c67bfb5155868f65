# ------------------------------------------------------------------
# test_search.py  tests of the first-cut code search
# ------------------------------------------------------------------
import numpy as np
import pytest

from model import cdr, channel, reference_ctle, search

BAUD = 2e9
UI = 1 / BAUD
SAMPLES_PER_UI = 64
FREQ = np.logspace(6, 10.5, 300)


def gaussian_pulse(peak_ui=10.3, sigma_ui=0.6, height=0.2, ui_count=32):
    t = np.arange(ui_count * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    return t, height * np.exp(-0.5 * ((t / UI - peak_ui) / sigma_ui) ** 2)


def flat(gain):
    return FREQ, np.full(FREQ.size, gain, dtype=complex)


def phase_error_ui(phase_ui, centre_ui):
    return abs((phase_ui - centre_ui + 0.5) % 1.0 - 0.5)


# ------------------------------------------------------------------
# pulse at the slicer
# ------------------------------------------------------------------

def test_flat_gain_keeps_dc():
    t = np.arange(64 * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    v = np.where((t > 2e-9) & (t < 12e-9), 0.3, 0.0)
    # a lost DC bin would shift the whole 10 ns pulse
    assert np.allclose(search.slicer_pulse(t, v, *flat(0.5)), v / 2, atol=1e-9)


def test_delay_shifts_the_pulse():
    t, v = gaussian_pulse(10.0)
    delayed = search.slicer_pulse(t, v, FREQ, np.exp(-2j * np.pi * FREQ * 3 * UI))
    assert t[np.argmax(delayed)] == pytest.approx(13 * UI)
    assert delayed.max() == pytest.approx(v.max(), rel=1e-3)


def test_low_pass_matches_its_step_response():
    t = np.arange(64 * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    v = np.where(t >= 4e-9, 1.0, 0.0)
    v[-8 * SAMPLES_PER_UI:] = 0.0
    corner = 200e6
    out = search.slicer_pulse(t, v, FREQ, 1 / (1 + 1j * FREQ / corner))
    tau = 1 / (2 * np.pi * corner)
    expected = 1 - np.exp(-(t[t >= 4e-9] - 4e-9) / tau)
    window = (t >= 4e-9) & (t < 20e-9)
    assert np.allclose(out[window], expected[:np.count_nonzero(window)], atol=0.01)


def test_interpolation_hits_the_measured_points():
    h = reference_ctle.response(FREQ, -9.0, -1.0)
    assert np.allclose(search.interpolate_response(FREQ, h, FREQ[5:-5]), h[5:-5])
    below = search.interpolate_response(FREQ, h, [0.0, FREQ[0] / 2])
    assert below[0].imag == 0 and abs(below[0]) == pytest.approx(abs(h[0]))


@pytest.mark.parametrize("freq, h", [
    (FREQ, np.full(FREQ.size, np.nan)),
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ, np.zeros(FREQ.size)),
    (FREQ, np.ones(FREQ.size - 1)),
    (FREQ[FREQ < 1.5e9], np.ones(np.count_nonzero(FREQ < 1.5e9))),
    (FREQ[FREQ > 20e6], np.ones(np.count_nonzero(FREQ > 20e6))),
])
def test_bad_response_raises(freq, h):
    t, v = gaussian_pulse()
    with pytest.raises(ValueError):
        search.slicer_pulse(t, v, freq, h)


def test_uneven_time_grid_raises():
    t, v = gaussian_pulse()
    t = t.copy()
    t[10] += 1e-13
    with pytest.raises(ValueError):
        search.slicer_pulse(t, v, *flat(1.0))


# ------------------------------------------------------------------
# peak distortion
# ------------------------------------------------------------------

def test_peak_distortion_known_answer():
    v = np.zeros(16)
    v[[1, 5, 9, 13]] = [0.05, 1.0, 0.2, -0.1]
    height, offset, main = search.peak_distortion(v, 4)
    assert height == pytest.approx(1.3)
    assert offset == 1 and main == 1.0


def test_peak_distortion_picks_the_open_phase():
    v = np.zeros(16)
    v[[1, 5, 9]] = [0.3, 0.6, 0.3]
    v[[2, 6, 10]] = [0.1, 0.8, 0.1]
    height, offset, _ = search.peak_distortion(v, 4)
    assert offset == 2 and height == pytest.approx(1.2)


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

@pytest.mark.parametrize("better", [(0, 0), (1, 0)])
def test_search_picks_the_larger_eye_in_either_order(better):
    worse = (1, 0) if better == (0, 0) else (0, 0)
    t, v = gaussian_pulse()
    result = search.search(t, v, {better: flat(1.0), worse: flat(0.5)},
                           cdr.linear_phase_table(), words=1000)
    assert (result.gdc, result.gdc2) == better
    assert result.dlev_mv == pytest.approx(200, abs=0.1)
    assert phase_error_ui(result.pi_code / 32, 10.3) <= 2 / 64
    assert result.cursors_mv[0] == pytest.approx(200, rel=0.01)


def test_search_without_an_eye_raises():
    t, v = gaussian_pulse(sigma_ui=2.0)
    with pytest.raises(ValueError):
        search.search(t, v, {(0, 0): flat(1.0)}, cdr.linear_phase_table())
    with pytest.raises(ValueError):
        search.search(t, v, {}, cdr.linear_phase_table())


# ------------------------------------------------------------------
# channel with preset B on the reference CTLE
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def preset_b():
    t, v = channel.pulse_response(preset="B")
    result = search.search(t, v, reference_ctle.code_table(FREQ), cdr.linear_phase_table())
    _, h = reference_ctle.code_table(FREQ)[(result.gdc, result.gdc2)]
    pulse = search.slicer_pulse(t, v, FREQ, h)
    return result, t, pulse


def test_preset_b_opens_the_eye(preset_b):
    result, _, _ = preset_b
    assert result.eye_height_mv > 100
    assert result.cursors_mv[0] == pytest.approx(result.dlev_mv, rel=0.05)
    assert abs(result.cursors_mv[1]) < 0.1 * result.cursors_mv[0]
    assert abs(result.cursors_mv[-1]) < 0.1 * result.cursors_mv[0]


def test_preset_b_code_at_the_eye_centre(preset_b):
    result, _, pulse = preset_b
    _, offset, _ = search.peak_distortion(pulse, SAMPLES_PER_UI)
    assert phase_error_ui(result.pi_code / 32, offset / SAMPLES_PER_UI) <= 3 / 64


def preset_b_boost(result):
    return reference_ctle.boost_db(reference_ctle.nominal_gdc_db(result.gdc),
                                   reference_ctle.nominal_gdc2_db(result.gdc2))


def test_preset_b_boost_near_the_optimum(preset_b):
    result, _, _ = preset_b
    assert 6 <= preset_b_boost(result) <= 12


@pytest.mark.xfail(strict=True, reason="the peak-distortion optimum for preset B is 7.3 dB")
def test_preset_b_boost_from_8_to_12_db(preset_b):
    result, _, _ = preset_b
    assert 8 <= preset_b_boost(result) <= 12


@pytest.mark.xfail(strict=True, reason="the eye centre lies 10/64 UI after the pulse maximum")
def test_preset_b_code_at_the_pulse_maximum(preset_b):
    result, t, pulse = preset_b
    peak_ui = t[np.argmax(pulse)] / UI
    assert phase_error_ui(result.pi_code / 32, peak_ui) <= 3 / 64
