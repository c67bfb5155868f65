# ------------------------------------------------------------------
# test_cdr.py  tests of the behavioural Mueller-Muller loop
# ------------------------------------------------------------------
import numpy as np
import pytest

from model import cdr, channel, reference_ctle, search
from model.transmitter import prbs7

UI = 500e-12
SAMPLES_PER_UI = 64


def gaussian_pulse(peak_ui, sigma_ui=0.6, height=0.2, ui_count=32):
    t = np.arange(ui_count * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    return t, height * np.exp(-0.5 * ((t / UI - peak_ui) / sigma_ui) ** 2)


def phase_error_ui(phase_ui, peak_ui):
    """Distance from the peak modulo one UI, either data slicer may own it."""
    return abs((phase_ui - peak_ui + 0.5) % 1.0 - 0.5)


@pytest.fixture(scope="module")
def realistic_pulse():
    t, v = channel.pulse_response(preset="B")
    freq = np.logspace(6, 10.5, 300)
    h = reference_ctle.response(freq, -9.0, -1.5)
    return t, search.slicer_pulse(t, v, freq, h)


# ------------------------------------------------------------------
# superposition
# ------------------------------------------------------------------

def test_sampled_response_single_cursor():
    t = np.arange(20 * SAMPLES_PER_UI + 1) * UI / SAMPLES_PER_UI
    v = np.clip(1 - np.abs(t / UI - 10), 0, None)
    bits = prbs7(127)
    samples = cdr.sampled_response(t, v, UI, bits)
    assert np.allclose(samples(0.0), np.roll(2.0 * bits - 1, 10))
    assert np.allclose(samples(0.25), 0.75 * np.roll(2.0 * bits - 1, 10)
                       + 0.25 * np.roll(2.0 * bits - 1, 9))


@pytest.mark.parametrize("t, v, bits", [
    (np.arange(10.0) * UI, np.ones(9), prbs7(127)),
    (np.arange(10.0) * UI, np.full(10, np.nan), prbs7(127)),
    (np.arange(10.0)[::-1] * UI, np.ones(10), prbs7(127)),
    (np.arange(10.0) * UI, np.ones(10), np.full(127, 3)),
])
def test_sampled_response_bad_input_raises(t, v, bits):
    with pytest.raises(ValueError):
        cdr.sampled_response(t, v, UI, bits)


# ------------------------------------------------------------------
# lock point
# ------------------------------------------------------------------

@pytest.mark.parametrize("start_code", [0, 17, 40, 63])
def test_settles_on_symmetric_peak(start_code):
    t, v = gaussian_pulse(10.3)
    response = cdr.sampled_response(t, v, UI, prbs7(127))
    result = cdr.run_cdr(response, cdr.linear_phase_table(), 0.15, start_code=start_code)
    assert phase_error_ui(result.phase_ui, 10.3) <= 2 / 64
    assert abs(result.early - result.late) < 0.2 * (result.early + result.late)
    assert result.dlev_v == pytest.approx(0.2, abs=2 * cdr.DAC_LSB_V)


@pytest.mark.parametrize("peak_ui", [10.05, 10.55, 10.8])
def test_settles_through_a_curved_phase_table(peak_ui):
    codes = np.arange(cdr.CODES)
    table = codes / 32 + 0.0225 * np.sin(2 * np.pi * codes / 16)
    t, v = gaussian_pulse(peak_ui)
    response = cdr.sampled_response(t, v, UI, prbs7(127))
    result = cdr.run_cdr(response, table, 0.1)
    assert result.phase_ui == table[result.code]
    assert phase_error_ui(result.phase_ui, peak_ui) <= 2 / 64


def test_no_false_lock_from_any_start(realistic_pulse):
    t, v = realistic_pulse
    peak_ui = t[np.argmax(v)] / UI
    response = cdr.sampled_response(t, v, UI, prbs7(127))
    table = cdr.linear_phase_table()
    phases = np.array([cdr.run_cdr(response, table, v.max(), start_code=code).phase_ui
                       for code in range(cdr.CODES)])
    spread = np.array([phase_error_ui(phase, phases[0]) for phase in phases])
    assert spread.max() <= 1 / 32
    assert phase_error_ui(phases[0], peak_ui) < 0.25


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def test_bad_input_raises():
    t, v = gaussian_pulse(10.3)
    response = cdr.sampled_response(t, v, UI, prbs7(127))
    table = cdr.linear_phase_table()
    with pytest.raises(ValueError):
        cdr.run_cdr(response, table[:32], 0.1)
    with pytest.raises(ValueError):
        cdr.run_cdr(response, np.where(table > 1, np.nan, table), 0.1)
    with pytest.raises(ValueError):
        cdr.run_cdr(response, table, 0.1, start_code=64)
    with pytest.raises(ValueError):
        cdr.run_cdr(response, table, -0.1)
    with pytest.raises(ValueError):
        cdr.run_cdr(lambda phase: np.full(127, np.nan), table, 0.1)
