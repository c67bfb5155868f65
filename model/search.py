# ------------------------------------------------------------------
# search.py  first-cut CTLE and interpolator code search
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from model import cdr
from model.transmitter import prbs7

PRECURSORS = 2
POSTCURSORS = 8
PRBS7_PERIOD = 127


@dataclass(frozen=True)
class SearchResult:
    gdc: int
    gdc2: int
    dlev_mv: float
    pi_code: int
    eye_height_mv: float
    cursors_mv: dict


# ------------------------------------------------------------------
# pulse at the slicer
# ------------------------------------------------------------------

def _uniform_pulse(pulse_t, pulse_v, baud):
    t = np.asarray(pulse_t, dtype=float)
    v = np.asarray(pulse_v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ValueError("pulse response must be two 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("pulse response contains NaN or infinity")
    step = t[1] - t[0]
    if step <= 0 or not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise ValueError("pulse response must be on a uniform, increasing time grid")
    samples_per_ui = 1 / (baud * step)
    if abs(samples_per_ui - round(samples_per_ui)) > 1e-6 * samples_per_ui:
        raise ValueError(f"time step {step:.4g} s is not a whole fraction of one UI")
    return t, v, int(round(samples_per_ui))


def interpolate_response(freq_hz, h, grid_hz):
    """H on a new frequency grid, by log frequency, in dB and unwrapped phase.

    Below the lowest measured frequency the magnitude is held and the phase goes
    linearly to zero at DC, so the impulse response stays real. Above the highest
    both are held.
    """
    freq = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise ValueError("frequency and response must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("frequency or response contains NaN or infinity")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(h == 0):
        raise ValueError("response has a zero magnitude point")

    grid = np.asarray(grid_hz, dtype=float)
    log_freq = np.log(freq)
    magnitude_db = 20 * np.log10(np.abs(h))
    phase = np.unwrap(np.angle(h))

    log_grid = np.log(np.clip(grid, freq[0], freq[-1]))
    grid_db = np.interp(log_grid, log_freq, magnitude_db)
    grid_phase = np.interp(log_grid, log_freq, phase)
    low = grid < freq[0]
    grid_phase[low] = phase[0] * grid[low] / freq[0]
    return 10 ** (grid_db / 20) * np.exp(1j * grid_phase)


def slicer_pulse(pulse_t, pulse_v, freq_hz, h, baud=2e9):
    """Pulse response through the CTLE, by FFT on a grid four times the pulse length."""
    t, v, _ = _uniform_pulse(pulse_t, pulse_v, baud)
    freq = np.asarray(freq_hz, dtype=float)
    if freq.size < 2 or freq[0] > baud / 200 or freq[-1] < baud:
        raise ValueError(f"CTLE response must span {baud / 200:.3g} to {baud:.3g} Hz")

    size = 1 << int(math.ceil(math.log2(4 * v.size)))
    grid = np.fft.rfftfreq(size, t[1] - t[0])
    response = interpolate_response(freq, h, grid)
    return np.fft.irfft(np.fft.rfft(v, size) * response, size)[:v.size]


# ------------------------------------------------------------------
# peak distortion
# ------------------------------------------------------------------

def peak_distortion(pulse_v, samples_per_ui):
    """Best peak-distortion eye of a pulse for +-1 symbols.

    Returns (eye height, offset in samples of the best phase, main cursor), with the
    height as the full inner eye, twice the main cursor less the summed |ISI|.
    """
    v = np.asarray(pulse_v, dtype=float)
    if v.ndim != 1 or v.size < 2 * samples_per_ui or samples_per_ui < 1:
        raise ValueError("pulse shorter than two UI")
    usable = v[:v.size - v.size % samples_per_ui].reshape(-1, samples_per_ui)
    main = usable.max(axis=0)
    heights = 2 * (main - (np.abs(usable).sum(axis=0) - np.abs(main)))
    offset = int(np.argmax(heights))
    return float(heights[offset]), offset, float(main[offset])


def cursors_at(pulse_t, pulse_v, ui_s, phase_ui):
    """Cursors around the largest one at a sampling phase, {offset: volts}."""
    t = np.asarray(pulse_t, dtype=float)
    index = np.arange(math.floor(t[0] / ui_s - phase_ui), math.ceil(t[-1] / ui_s - phase_ui) + 1)
    heights = np.interp((index + phase_ui) * ui_s, t, pulse_v, left=0.0, right=0.0)
    main = int(np.argmax(heights))
    return {
        offset: float(heights[main + offset])
        for offset in range(-PRECURSORS, POSTCURSORS + 1)
        if 0 <= main + offset < heights.size
    }


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def search(pulse_t, pulse_v, responses, phase_table, baud=2e9, start_code=0, words=3000):
    """Pick the CTLE code pair and the interpolator code for one channel.

    pulse_v is the response at the CTLE input to one symbol of +1 launched at t = 0.
    responses maps (gdc_code, gdc2_code) to (freq_hz, complex H). The pair with the
    largest peak-distortion eye at its best phase wins, dLev starts at its main cursor,
    and the Mueller-Muller loop on PRBS7 from start_code gives the interpolator code.
    """
    if not responses:
        raise ValueError("no CTLE responses given")
    t, _, samples_per_ui = _uniform_pulse(pulse_t, pulse_v, baud)

    best = None
    for pair in sorted(responses):
        freq, h = responses[pair]
        pulse = slicer_pulse(t, pulse_v, freq, h, baud)
        height, _, main = peak_distortion(pulse, samples_per_ui)
        if best is None or height > best[0]:
            best = (height, pair, main, pulse)
    height, (gdc, gdc2), main, pulse = best
    if height <= 0:
        raise ValueError(f"no code pair opens the eye (best {height * 1e3:.1f} mV)")

    ui_s = 1 / baud
    response = cdr.sampled_response(t, pulse, ui_s, prbs7(PRBS7_PERIOD))
    loop = cdr.run_cdr(response, phase_table, main, start_code=start_code, words=words)
    cursors = cursors_at(t, pulse, ui_s, loop.phase_ui)
    return SearchResult(
        gdc=int(gdc),
        gdc2=int(gdc2),
        dlev_mv=main * 1e3,
        pi_code=loop.code,
        eye_height_mv=height * 1e3,
        cursors_mv={offset: volts * 1e3 for offset, volts in cursors.items()},
    )
