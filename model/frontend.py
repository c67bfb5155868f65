# ------------------------------------------------------------------
# frontend.py  slicer-input pulse, cursors and deterministic eye
# ------------------------------------------------------------------
import functools
import math
from dataclasses import dataclass

import numpy as np

from model import channel, measure, search

SAMPLES_PER_UI = 64
PULSE_UI       = 64


@dataclass(frozen=True)
class SlicerTiming:
    """Where one data slicer samples: main cursor delay and the bits it decides."""
    phase_ui: float          # sampling phase, UI after a launch, modulo 2 UI
    delay_ui: float          # launch of a bit to the sample that decides it
    parity: int              # bit n is decided by this slicer when n % 2 == parity


@dataclass(frozen=True)
class DeterministicEye:
    height_mv: float
    width_ui: float
    width_at_threshold_ui: float
    even: SlicerTiming
    odd: SlicerTiming
    even_late_ui: float = 0.0


# ------------------------------------------------------------------
# pulse at the slicer
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=8)
def channel_pulse(preset, baud):
    """Differential pulse at the receive pins for one symbol of +1 launched at t = 0."""
    t, v = channel.pulse_response(baud=baud, samples_per_ui=SAMPLES_PER_UI, preset=preset,
                                  ui_count=PULSE_UI)
    t.setflags(write=False)
    v.setflags(write=False)
    return t, v


def slicer_pulse(parameters, pair, preset):
    """Pulse at the slicer inputs for a code pair, in volts against time from the launch."""
    pair = (int(pair[0]), int(pair[1]))
    if pair not in parameters.responses:
        raise ValueError(f"no front-end response for code pair {pair}")
    freq, h = parameters.responses[pair]
    t, v = channel_pulse(preset, parameters.baud)
    return t, search.slicer_pulse(t, v, freq, h, parameters.baud)


def loaded_responses(responses, load, compression):
    """Front-end responses with the receiver's own load on the channel and the kickback folded in.

    responses maps a code pair to (freq_hz, H) from the pads to the slicer inputs. load is
    (freq_hz, Z) of the receiver per leg at the pads, on the same grid, and compression the
    share by which the slicers' kickback moves their input toward zero at the decision
    instant. The channel model's pins carry 50 ohm and a pad, so each H is scaled by the
    pin voltage into Z over that into the model's load.
    """
    freq, impedance = (np.asarray(part) for part in load)
    if not (math.isfinite(compression) and -0.5 < compression < 0.5):
        raise ValueError(f"kickback compression {compression!r} is not plausible")
    correction = channel.load_correction(freq, impedance) * (1.0 - compression)
    result = {}
    for pair, (pair_freq, h) in responses.items():
        if np.shape(pair_freq) != freq.shape or not np.allclose(pair_freq, freq, rtol=1e-9):
            raise ValueError(f"response of pair {pair} is not on the load's frequency grid")
        result[pair] = (pair_freq, np.asarray(h) * correction)
    return result


# ------------------------------------------------------------------
# cursors
# ------------------------------------------------------------------

def main_delay_ui(pulse_t, pulse_v, ui_s, phase_ui):
    """Delay (phase + k UI) at which the pulse is largest, the sample that decides a bit."""
    t = np.asarray(pulse_t, dtype=float)
    v = np.asarray(pulse_v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 or not np.all(np.diff(t) > 0):
        raise ValueError("pulse must be two 1-D arrays of equal length on increasing time")
    if not (math.isfinite(phase_ui) and ui_s > 0):
        raise ValueError("phase must be finite and the UI positive")
    if np.max(v) <= 0:
        raise ValueError("pulse has no positive part")
    steps = np.arange(math.floor(t[0] / ui_s - phase_ui), math.ceil(t[-1] / ui_s - phase_ui) + 1)
    delays = phase_ui + steps
    heights = np.interp(delays * ui_s, t, v, left=0.0, right=0.0)
    return float(delays[int(np.argmax(heights))])


def cursors(pulse_t, pulse_v, ui_s, delay_ui, offset_ui=0.0):
    """Cursor k of the pulse, sampled at (delay + offset + k) UI, as (indices, volts)."""
    t = np.asarray(pulse_t, dtype=float)
    v = np.asarray(pulse_v, dtype=float)
    instant = delay_ui + offset_ui
    first = math.floor(t[0] / ui_s - instant)
    last = math.ceil(t[-1] / ui_s - instant)
    index = np.arange(first, last + 1)
    return index, np.interp((index + instant) * ui_s, t, v, left=0.0, right=0.0)


def slicer_timing(pulse_t, pulse_v, ui_s, phase_ui):
    delay = main_delay_ui(pulse_t, pulse_v, ui_s, phase_ui)
    steps = int(round(delay - phase_ui))
    return SlicerTiming(phase_ui=float(phase_ui), delay_ui=delay, parity=steps % 2)


def sampling_phases(parameters, codes, phase_ui=None):
    """Even and odd sampling phases in UI for the codes, or from an even phase given."""
    code = int(codes["pi"])
    even = float(parameters.phases_ui["even"][code])
    odd = float(parameters.phases_ui["odd"][code])
    if phase_ui is None:
        return even, odd
    return float(phase_ui), float(phase_ui) + (odd - even)


# ------------------------------------------------------------------
# waveform and eye
# ------------------------------------------------------------------

def periodic_waveform(pulse_v, bits, periods):
    """Slicer-input waveform of a periodic bit sequence, sampled as the pulse is."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    length = symbols.size * SAMPLES_PER_UI
    folded = np.zeros(length)
    np.add.at(folded, np.arange(len(pulse_v)) % length, pulse_v)
    impulses = np.zeros(length)
    impulses[::SAMPLES_PER_UI] = symbols
    one = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), length)
    return np.tile(one, periods)


def deterministic_eye(parameters, codes, bits, phase_ui=None, preset="B", threshold_mv=30.0):
    """Eye of the model without noise or jitter, measured as model.measure.eye measures the lane.

    bits are one period of a repeating sequence. codes holds gdc, gdc2 and pi. The even
    slicer samples at phase_ui (the code's own phase when None) and the odd slicer at its
    own clock's offset from the even one at the same code.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of at least 8 zeros and ones")
    if not (np.any(bits == 0) and np.any(bits == 1)):
        raise ValueError("bits need both ones and zeros")
    ui_s = parameters.ui_s
    t, v = slicer_pulse(parameters, (codes["gdc"], codes["gdc2"]), preset)
    even_phase, odd_phase = sampling_phases(parameters, codes, phase_ui)
    even = slicer_timing(t, v, ui_s, even_phase)
    odd = slicer_timing(t, v, ui_s, odd_phase)
    if even.parity == odd.parity:
        raise ValueError(f"even ({even_phase:.3f} UI) and odd ({odd_phase:.3f} UI) slicers "
                         "decide the same bits")

    # sample instants, one period in from the start
    count = bits.size - bits.size % 2
    lead = math.ceil(max(even.delay_ui, odd.delay_ui) / bits.size) * bits.size + bits.size
    periods = math.ceil((lead + count + max(even.delay_ui, odd.delay_ui) + 1) / bits.size) + 1
    wave = periodic_waveform(v, bits, periods)
    time = np.arange(wave.size) * ui_s / SAMPLES_PER_UI

    first = lead + (even.parity - lead) % 2
    positions = first + np.arange(count)
    delays = np.where(np.arange(count) % 2 == 0, even.delay_ui, odd.delay_ui)
    instants = (positions + delays) * ui_s
    expected = bits[positions % bits.size]
    eye = measure.eye(time, wave, ui_s, instants, expected, threshold_mv)
    return DeterministicEye(eye.height_mv, eye.width_ui, eye.width_at_threshold_ui, even, odd,
                            eye.even_late_ui)
