# ------------------------------------------------------------------
# cdr.py  behavioural baud-rate Mueller-Muller loop
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

CODES = 64
CODE_PERIOD_UI = 2.0
WORD_BITS = 8
DAC_LSB_V = 0.3 / 63


@dataclass(frozen=True)
class CdrResult:
    code: int
    phase_ui: float
    dlev_v: float
    early: int
    late: int
    codes: np.ndarray
    dlevs_v: np.ndarray


def sampled_response(pulse_t, pulse_v, ui_s, bits):
    """Superpose a pulse response over a periodic bit sequence.

    pulse_v is the response at the slicer to one symbol of +1 launched at t = 0 (a
    symbol of -1 gives the negative). The result maps a phase in UI to the sample of
    every bit slot n, taken at (n + phase) UI; the sequence repeats with len(bits).
    """
    t = np.asarray(pulse_t, dtype=float)
    v = np.asarray(pulse_v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise ValueError("pulse response must be two 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise ValueError("pulse response must be finite with increasing time")
    if not (ui_s > 0 and math.isfinite(ui_s)):
        raise ValueError("ui_s must be positive")
    symbols = np.asarray(bits)
    if symbols.ndim != 1 or symbols.size < 2 or not np.all((symbols == 0) | (symbols == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    symbols = 2.0 * symbols - 1.0
    spectrum = np.fft.rfft(symbols)

    def samples(phase_ui):
        first = math.floor(t[0] / ui_s - phase_ui)
        last = math.ceil(t[-1] / ui_s - phase_ui)
        cursors = np.arange(first, last + 1)
        heights = np.interp((cursors + phase_ui) * ui_s, t, v, left=0.0, right=0.0)
        kernel = np.zeros(symbols.size)
        np.add.at(kernel, cursors % symbols.size, heights)
        return np.fft.irfft(spectrum * np.fft.rfft(kernel), symbols.size)

    return samples


def linear_phase_table():
    """Ideal interpolator, code c at c/32 UI."""
    return np.arange(CODES) * CODE_PERIOD_UI / CODES


def run_cdr(response, phase_table, dlev_v, start_code=0, words=3000, kp=0.5, ki=1 / 256,
            latency_words=2, dlev_step_v=DAC_LSB_V, settle_fraction=0.25):
    """Run the bang-bang Mueller-Muller loop word by word.

    The even slicer samples slot 2k at the phase of the applied code and the odd slicer
    slot 2k+1 at the same phase, one UI later. Each word gives one vote, the sign of its
    summed Mueller-Muller votes, which moves the phase register by kp codes and the
    frequency register by ki codes; an early vote moves the phase later. The code is
    floor(phase) and reaches the slicers latency_words later. dLev follows sign-LMS on
    even bits decided 1. The settled code is the median over the last settle_fraction
    of the run, and early and late count the words that voted so over that part.
    """
    table = np.asarray(phase_table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"phase table must hold {CODES} finite phases in UI")
    if not (0 <= start_code < CODES) or start_code != int(start_code):
        raise ValueError(f"start code {start_code} outside 0 to {CODES - 1}")
    if not (math.isfinite(dlev_v) and dlev_v >= 0):
        raise ValueError("dlev_v must be zero or positive")
    if words < 16 or latency_words < 1 or not (0 < settle_fraction <= 1):
        raise ValueError("words, latency_words or settle_fraction out of range")

    samples = np.array([response(phase) for phase in table])
    period = samples.shape[1]
    if not np.all(np.isfinite(samples)):
        raise ValueError("response gave NaN or infinity")

    rows = samples.tolist()
    phase = float(start_code)
    frequency = 0.0
    pending = [int(start_code)] * latency_words
    dlev = float(dlev_v)
    previous = 1
    codes = []
    dlevs = []
    votes = []

    for word in range(words):
        absolute = pending.pop(0)
        row = rows[absolute % CODES]
        first = WORD_BITS * word + 2 * (absolute // CODES)
        values = [row[(first + bit) % period] for bit in range(WORD_BITS)]
        d = [1 if value > 0 else -1 for value in values]

        # votes and dLev balance on even bits decided 1
        total = 0
        balance = 0
        for bit in range(0, WORD_BITS, 2):
            if d[bit] != 1:
                continue
            e = 1 if values[bit] > dlev else -1
            before = d[bit - 1] if bit else previous
            total += e * (before - d[bit + 1])
            balance += e
        vote = (total > 0) - (total < 0)

        # loop filter
        frequency += ki * vote
        phase += kp * vote + frequency
        pending.append(math.floor(phase))

        # dLev sign-LMS
        dlev = max(0.0, dlev + dlev_step_v * ((balance > 0) - (balance < 0)))

        previous = d[-1]
        codes.append(absolute)
        dlevs.append(dlev)
        votes.append(vote)

    codes = np.array(codes)
    dlevs = np.array(dlevs)
    votes = np.array(votes)
    tail = slice(words - max(1, int(words * settle_fraction)), words)
    settled = int(math.floor(np.median(codes[tail]))) % CODES
    return CdrResult(
        code=settled,
        phase_ui=float(table[settled]),
        dlev_v=float(np.median(dlevs[tail])),
        early=int(np.count_nonzero(votes[tail] > 0)),
        late=int(np.count_nonzero(votes[tail] < 0)),
        codes=codes % CODES,
        dlevs_v=dlevs,
    )
