# ------------------------------------------------------------------
# stateye.py  statistical eye and BER estimate of a data slicer
# ------------------------------------------------------------------
import math

import numpy as np
from scipy import special

from model.transmitter import prbs7

# ------------------------------------------------------------------
# assumptions
# ------------------------------------------------------------------
RJ_RMS_UI       = 0.01
DJ_UI           = 0.02         # dual-Dirac, the two impulses are DJ_UI apart
OFFSET_SIGMAS   = 3.0
TARGET_BER      = 1e-12

PHASE_STEP_UI   = 1 / 400      # puts the dual-Dirac impulses and the RJ sigma on whole steps
EYE_SPAN_UI     = 0.75         # bathtub and eye phases, either side of the sample
BER_FLOOR       = 1e-300
RJ_TAIL_SIGMAS  = float(-special.ndtri(BER_FLOOR))   # 37.05, the Gaussian tail beyond holds BER_FLOOR
THRESHOLD_STEP  = 0.5e-3       # V, height search
SCAN_STRIDE     = 8            # threshold steps between the first points of the height search
PRBS7_PERIOD    = 127
CHUNK           = 4_000_000    # erfc evaluations held at once


def q_function(x):
    """Gaussian tail probability P(X > x) for X ~ N(0, 1)."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def _positive(value, name, allow_zero=False):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be {'zero or ' if allow_zero else ''}positive")
    return float(value)


# ------------------------------------------------------------------
# ISI
# ------------------------------------------------------------------

def prbs7_samples(cursor_index, cursor_volts):
    """Noise-free samples over one PRBS7 period.

    cursor_volts[p, j] is cursor cursor_index[j] at phase row p. Bit n is sampled as
    y[p, n] = sum_k s[n - k] h_k[p], with s = +-1 the sent symbols, which are returned too.
    """
    index = np.asarray(cursor_index, dtype=int)
    volts = np.atleast_2d(np.asarray(cursor_volts, dtype=float))
    if index.ndim != 1 or volts.shape[1] != index.size:
        raise ValueError("one cursor index is needed for each cursor column")
    symbols = 2.0 * prbs7(PRBS7_PERIOD) - 1.0
    pattern = symbols[(np.arange(PRBS7_PERIOD)[:, None] - index[None, :]) % PRBS7_PERIOD]
    return volts @ pattern.T, symbols


# ------------------------------------------------------------------
# timing
# ------------------------------------------------------------------

def _impulse(position, size, centre):
    """Unit mass at a fractional position, split linearly between two bins."""
    weights = np.zeros(size)
    whole = math.floor(position)
    part = position - whole
    weights[centre + whole] += 1 - part
    if part > 0:
        weights[centre + whole + 1] += part
    return weights


def timing_kernel(step_ui, rj_rms_ui=RJ_RMS_UI, dj_ui=DJ_UI, tracking_ui=None, tones_uipp=()):
    """Probability of a sampling-phase displacement of j steps, j = -K..K.

    Random jitter (Gaussian out to a tail of BER_FLOOR), dual-Dirac jitter (two impulses
    dj_ui apart), the loop's tracking error (samples in UI, positive when the sample is late)
    and sinusoidal tones given by their peak-to-peak size (arcsine each) are convolved.
    """
    step = _positive(step_ui, "step_ui")
    rj = _positive(rj_rms_ui, "rj_rms_ui", allow_zero=True)
    dj = _positive(dj_ui, "dj_ui", allow_zero=True)
    kernel = np.ones(1)

    # random
    # Bin masses are differences of the upper tail, mirrored, because the CDF rounds to exactly 1
    # beyond 8 sigma. The kernel ends where the tail left off holds less than BER_FLOOR. Every
    # convolution here is direct, because an FFT would bury the tails in rounding near 1e-16.
    if rj > 0:
        reach = int(math.ceil(RJ_TAIL_SIGMAS * rj / step - 0.5))
        tail = special.ndtr(-(np.arange(reach + 1) + 0.5) * step / rj)
        half = np.concatenate(([1.0 - 2.0 * tail[0]], -np.diff(tail)))
        kernel = np.convolve(kernel, np.concatenate((half[:0:-1], half)))

    # dual-Dirac
    if dj > 0:
        reach = int(math.ceil(dj / 2 / step)) + 1
        size = 2 * reach + 1
        pair = 0.5 * (_impulse(dj / 2 / step, size, reach) + _impulse(-dj / 2 / step, size, reach))
        kernel = np.convolve(kernel, pair)

    # sinusoidal tones
    for peak_to_peak in tones_uipp:
        amplitude = _positive(peak_to_peak, "tone size", allow_zero=True) / 2
        if amplitude == 0:
            continue
        reach = int(math.ceil(amplitude / step)) + 1
        edges = np.clip((np.arange(-reach, reach + 2) - 0.5) * step / amplitude, -1, 1)
        kernel = np.convolve(kernel, np.diff(0.5 + np.arcsin(edges) / math.pi))

    # tracking error histogram
    if tracking_ui is not None:
        samples = np.asarray(tracking_ui, dtype=float)
        if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
            raise ValueError("tracking error must be a non-empty finite 1-D array")
        steps = np.rint(samples / step).astype(int)
        reach = int(np.max(np.abs(steps)))
        counts = np.bincount(steps + reach, minlength=2 * reach + 1).astype(float)
        kernel = np.convolve(kernel, counts / counts.sum())

    return kernel / kernel.sum()


# ------------------------------------------------------------------
# statistical eye
# ------------------------------------------------------------------

class StatisticalEye:
    """BER of one data slicer around its sample, with noise, jitter and offset.

    The phase is in UI from the slicer's own sample (delay_ui after a launch) and the
    threshold in mV of differential input. For every phase x and threshold v,

        BER(x, v) = sum_j w_j mean_n Q(s_n (y_n(x + j dx) - v) / sigma)

    with w the timing kernel, y_n the noise-free samples over PRBS7 and sigma the noise.
    A slicer offset of 3 sigma moves the threshold, and the worse sign is taken.
    """

    def __init__(self, pulse_t, pulse_v, ui_s, delay_ui, noise_rms_mv, offset_sigma_mv,
                 rj_rms_ui=RJ_RMS_UI, dj_ui=DJ_UI, tracking_ui=None, tones_uipp=(),
                 offset_sigmas=OFFSET_SIGMAS, step_ui=PHASE_STEP_UI):
        t = np.asarray(pulse_t, dtype=float)
        v = np.asarray(pulse_v, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or t.size < 16:
            raise ValueError("pulse must be two 1-D arrays of equal length")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
            raise ValueError("pulse must be finite on increasing time")
        self.ui_s = _positive(ui_s, "ui_s")
        if not math.isfinite(delay_ui):
            raise ValueError("delay_ui must be finite")
        self.noise_v = _positive(noise_rms_mv, "noise_rms_mv") * 1e-3
        self.offset_v = (_positive(offset_sigma_mv, "offset_sigma_mv", allow_zero=True)
                         * _positive(offset_sigmas, "offset_sigmas", allow_zero=True) * 1e-3)
        self.rj_rms_ui = _positive(rj_rms_ui, "rj_rms_ui", allow_zero=True)
        self.dj_ui = _positive(dj_ui, "dj_ui", allow_zero=True)
        self.step_ui = _positive(step_ui, "step_ui")
        self.kernel = timing_kernel(self.step_ui, rj_rms_ui, dj_ui, tracking_ui, tones_uipp)
        self.reach = (self.kernel.size - 1) // 2
        self.delay_ui = float(delay_ui)

        # noise-free samples on the phase grid
        self.eye_steps = int(round(EYE_SPAN_UI / self.step_ui))
        self.rows = np.arange(-self.eye_steps - self.reach, self.eye_steps + self.reach + 1)
        offsets = self.rows * self.step_ui
        index = np.arange(math.floor(t[0] / self.ui_s - self.delay_ui + offsets[0]) - 1,
                          math.ceil(t[-1] / self.ui_s - self.delay_ui + offsets[-1]) + 2)
        instants = (index[None, :] + self.delay_ui + offsets[:, None]) * self.ui_s
        table = np.interp(instants, t, v, left=0.0, right=0.0)
        if not np.any(table):
            raise ValueError("pulse is zero at every cursor")
        self.samples, self.symbols = prbs7_samples(index, table)

    # ------------------------------------------------------------------ voltage
    def _voltage_ber(self, rows, thresholds_v):
        """mean_n Q(s_n (y_n - v) / sigma) at grid rows (indices into self.rows)."""
        samples = self.samples[rows]
        thresholds = np.asarray(thresholds_v, dtype=float)
        result = np.empty((samples.shape[0], thresholds.size))
        per_threshold = samples.size
        chunk = max(1, CHUNK // max(1, per_threshold))
        for start in range(0, thresholds.size, chunk):
            part = thresholds[start:start + chunk]
            margin = self.symbols[None, :, None] * (samples[:, :, None] - part[None, None, :])
            result[:, start:start + chunk] = q_function(margin / self.noise_v).mean(axis=1)
        return result

    def _steps(self, phases_ui):
        phases = np.atleast_1d(np.asarray(phases_ui, dtype=float))
        if not np.all(np.isfinite(phases)):
            raise ValueError("phases must be finite")
        steps = np.rint(phases / self.step_ui).astype(int)
        if np.any(np.abs(steps) > self.eye_steps):
            raise ValueError(f"phases must lie within +-{EYE_SPAN_UI} UI of the sample")
        return steps

    def ber_without_offset(self, phases_ui, thresholds_mv):
        """Timing-averaged BER on a grid of phases (rows) and thresholds (columns)."""
        steps = self._steps(phases_ui)
        thresholds = np.atleast_1d(np.asarray(thresholds_mv, dtype=float)) * 1e-3
        if not np.all(np.isfinite(thresholds)):
            raise ValueError("thresholds must be finite")
        low = int(steps.min()) - self.reach
        high = int(steps.max()) + self.reach
        rows = np.arange(low, high + 1) - self.rows[0]
        voltage = self._voltage_ber(rows, thresholds)
        result = np.empty((steps.size, thresholds.size))
        for position, step in enumerate(steps):
            first = step - self.reach - low
            result[position] = self.kernel @ voltage[first:first + self.kernel.size]
        return result

    def ber(self, phases_ui, thresholds_mv):
        """BER with the slicer offset at its worse sign, pointwise."""
        shift = self.offset_v * 1e3
        thresholds = np.atleast_1d(np.asarray(thresholds_mv, dtype=float))
        return np.maximum(self.ber_without_offset(phases_ui, thresholds + shift),
                          self.ber_without_offset(phases_ui, thresholds - shift))

    def log10_ber(self, phase_ui=0.0, threshold_mv=0.0):
        """log10 BER at one phase and threshold; the offset takes the sign that is worse there."""
        value = self.ber([phase_ui], [threshold_mv])[0, 0]
        return math.log10(max(value, BER_FLOOR))

    # ------------------------------------------------------------------ figures
    def bathtub(self, threshold_mv=0.0):
        """(phases in UI, BER) over the eye span at one threshold."""
        phases = np.arange(-self.eye_steps, self.eye_steps + 1) * self.step_ui
        return phases, self.ber(phases, [threshold_mv])[:, 0]

    def edges_ui(self, target=TARGET_BER, threshold_mv=0.0, phase_ui=None):
        """Early and late edges of a phase span whose BER stays at or below target.

        Without phase_ui the widest span is taken. It need not hold the sample, so a loop that
        holds the wrong phase shows as a span away from zero. With phase_ui the span is the one
        that holds that phase. A closed eye, or a phase outside every span, gives (0, 0).
        """
        phases, ber = self.bathtub(threshold_mv)
        if phase_ui is None:
            centre = _widest_run(ber, target)
        else:
            centre = int(self._steps([phase_ui])[0]) + self.eye_steps
        return _open_edges(phases, ber, target, centre)

    def width_ui(self, target=TARGET_BER, threshold_mv=0.0, phase_ui=None):
        early, late = self.edges_ui(target, threshold_mv, phase_ui)
        return late - early

    def centre_ui(self, target=TARGET_BER):
        """Middle of the widest open span at zero threshold, against the sample."""
        early, late = self.edges_ui(target)
        return 0.5 * (early + late)

    def height_mv(self, target=TARGET_BER, phase_ui=None):
        """Vertical opening at a phase, the eye's own centre when none is given."""
        if phase_ui is None:
            phase_ui = self.centre_ui(target)
        reach = np.max(np.abs(self.samples)) + 2 * self.offset_v + 10 * self.noise_v
        thresholds = np.arange(-reach, reach + THRESHOLD_STEP, THRESHOLD_STEP) * 1e3
        low, high = _search_edges(thresholds, lambda picked: self.ber([phase_ui], thresholds[picked])[0],
                                  target)
        return high - low


def _widest_run(ber, target):
    """Index in the middle of the longest run of points at or below target, or -1 for none."""
    inside = np.concatenate(([False], np.asarray(ber) <= target, [False])).astype(int)
    changes = np.flatnonzero(np.diff(inside))
    if changes.size == 0:
        return -1
    starts, ends = changes[0::2], changes[1::2]
    longest = int(np.argmax(ends - starts))
    return int((starts[longest] + ends[longest] - 1) // 2)


def _search_edges(axis, evaluate, target, stride=SCAN_STRIDE):
    """_open_edges around the lowest BER on axis, with ber from evaluate(indices) on part of it.

    Every stride-th point is evaluated first, then every point between the open run found
    there and its closed neighbours. The edges match those of the whole axis as long as the
    BER stays below target between the open points of the first pass.
    """
    ber = np.full(axis.size, np.nan)
    coarse = np.unique(np.append(np.arange(0, axis.size, stride), axis.size - 1))
    ber[coarse] = evaluate(coarse)
    best = int(np.argmin(ber[coarse]))

    # open run of the first pass and its closed neighbours
    if ber[coarse[best]] <= target:
        first = last = best
        while first > 0 and ber[coarse[first - 1]] <= target:
            first -= 1
        while last < coarse.size - 1 and ber[coarse[last + 1]] <= target:
            last += 1
        brackets = [(coarse[max(first - 1, 0)], coarse[first]),
                    (coarse[last], coarse[min(last + 1, coarse.size - 1)])]
    else:
        # an eye narrower than the stride is looked for beside the lowest point
        brackets = [(coarse[max(best - 1, 0)], coarse[min(best + 1, coarse.size - 1)])]

    # every point of the brackets
    fine = np.unique(np.concatenate([np.arange(low, high + 1) for low, high in brackets]))
    fine = fine[np.isnan(ber[fine])]
    if fine.size:
        ber[fine] = evaluate(fine)
    centre = int(np.nanargmin(ber))
    ber[np.isnan(ber)] = target
    return _open_edges(axis, ber, target, centre)


def _open_edges(axis, ber, target, centre):
    """Ends of the span of axis around index centre with ber <= target, interpolated in log10.

    A span that is closed at the centre, or a centre of -1, is returned as (0, 0).
    """
    if not (0 < target < 0.5):
        raise ValueError("target BER must lie between 0 and 0.5")
    level = math.log10(target)
    logs = np.log10(np.maximum(ber, BER_FLOOR))
    if centre < 0 or logs[centre] > level:
        return 0.0, 0.0
    edges = []
    for direction in (-1, 1):
        k = centre
        while 0 <= k + direction < axis.size and logs[k + direction] <= level:
            k += direction
        outer = k + direction
        if not 0 <= outer < axis.size:
            edges.append(float(axis[k]))
            continue
        fraction = (level - logs[k]) / (logs[outer] - logs[k])
        edges.append(float(axis[k] + fraction * (axis[outer] - axis[k])))
    return edges[0], edges[1]
