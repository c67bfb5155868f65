# ------------------------------------------------------------------
# sample.py  word-level sample model of the lane
# ------------------------------------------------------------------
"""Samples that reach the logic, one deserialiser word per clk_div cycle.

A sample taken at receiver time t (in UI) sees the transmitter's bit stream at
position x = t (1 + 1e-6 ppm) - J(t), where J is the sinusoidal, random and dual-Dirac jitter in
UI. With the pulse at the slicer p(tau), tau in UI after a bit's launch,

    y(x) = sum_m s[floor(x) - m] p(m + frac(x))

and a slicer decides y + offset + noise > threshold. Word w holds the samples of
clock periods 4w to 4w + 3: dout[2k] from the even slicer at 8w + 2k + phase,
dout[2k + 1] from the odd slicer one UI later and eout[k] from the error slicer
at the even phase.
"""
import functools
import math
from dataclasses import dataclass, field

import numpy as np

from model import parameters as lane_parameters, pi_code, search
from model.transmitter import prbs7

GRID           = 64           # pulse points per UI from the channel model
FINE_SHIFT     = 8
FINE           = 1 << FINE_SHIFT  # phase rows per UI in the cursor tables
LEAD_UI        = 127 * 8      # added to positions so that they stay positive
SETTLED_TAUS   = 40           # ladder taken as settled after this many time constants
WORD_BITS      = 8
PERIODS        = 4            # clock periods (2 UI each) in a word
PRBS7_PERIOD   = 127
CURSOR_FLOOR   = 1e-3         # cursors below this share of the peak are dropped
NOISE_BLOCK    = 4096         # words of noise drawn at once
PATTERNS       = ("prbs7", "zeros", "none")
FAULTS         = (None, "data_stuck_zero", "error_stuck_one")

# even slicer to dout[2k], odd to dout[2k + 1], error to eout[k]
DOUT_WEIGHTS   = np.array([1 << (2 * k) for k in range(PERIODS)] + [1 << (2 * k + 1) for k in range(PERIODS)])
EOUT_WEIGHTS   = np.array([1 << k for k in range(PERIODS)])
LATTICE        = np.tile(2.0 * np.arange(PERIODS), 3)


# ------------------------------------------------------------------
# stimulus and codes
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    pattern: str = "prbs7"
    inverted: bool = False
    tones: tuple = ()               # (UIpp, Hz) pairs
    ppm: float = 0.0                # transmitter faster when positive
    random_jitter_ui: float = 0.0   # rms
    dual_dirac_ui: float = 0.0      # distance between the two impulses
    noise: bool = True
    seed: int = 1
    offset_sign: int = 0            # 0 draws the sign, +1 or -1 forces it
    offsets_mv: tuple | None = None # even, odd and error slicer, in place of a draw
    fault: str | None = None

    def check(self):
        if self.pattern not in PATTERNS:
            raise ValueError(f"unknown pattern {self.pattern!r}")
        if self.fault not in FAULTS:
            raise ValueError(f"unknown fault {self.fault!r}")
        if self.offset_sign not in (-1, 0, 1):
            raise ValueError("offset_sign must be -1, 0 or 1")
        if self.offsets_mv is not None and (len(self.offsets_mv) != 3
                                            or not all(math.isfinite(v) for v in self.offsets_mv)):
            raise ValueError("offsets_mv must hold three finite offsets")
        for tone in self.tones:
            if len(tone) != 2 or not all(math.isfinite(v) and v >= 0 for v in tone):
                raise ValueError(f"jitter tone {tone!r} must be (UIpp, Hz), both >= 0")
        if not (math.isfinite(self.ppm) and abs(self.ppm) < 1e4):
            raise ValueError("ppm must be finite and below 1e4")
        if not (math.isfinite(self.random_jitter_ui) and self.random_jitter_ui >= 0):
            raise ValueError("random_jitter_ui must be finite and not negative")
        if not (math.isfinite(self.dual_dirac_ui) and 0 <= self.dual_dirac_ui < 1):
            raise ValueError("dual_dirac_ui must be finite, not negative and below 1 UI")
        return self


@dataclass(frozen=True)
class Codes:
    gdc: int = 0
    gdc2: int = 0
    dac: int = 0
    dac_range: int = 0
    pi: int = 0
    pd: int = 1
    half: int = 0


@functools.lru_cache(maxsize=1)
def _line_table():
    table = {}
    for code in range(pi_code.CODES):
        sel, si, sq = pi_code.code_to_lines(code)
        word = sum(bit << k for k, bit in enumerate(sel))
        table[(word, si, sq)] = code
    return table


def lines_to_code(sel_word, si, sq):
    """Interpolator code of a 16-bit sel word and the sign lines; raises on a pattern no code gives."""
    try:
        return _line_table()[(int(sel_word), int(si), int(sq))]
    except KeyError:
        raise ValueError(f"no interpolator code gives sel={int(sel_word):#06x} si={si} sq={sq}") from None


@functools.lru_cache(maxsize=4)
def channel_pulse(baud, preset):
    # imported here because scikit-rf takes seconds to load in every simulator process
    from model import channel
    return channel.pulse_response(baud=baud, samples_per_ui=GRID, preset=preset)


# ------------------------------------------------------------------
# pulse tables
# ------------------------------------------------------------------

@dataclass
class PairTable:
    cursors: np.ndarray      # (FINE, count) mV, row r is the phase r / FINE UI
    first: int               # cursor index of column 0
    centre_ui: float         # eye centre, UI after a bit's launch
    eye_mv: float            # peak-distortion inner eye at the centre
    main_mv: float
    window: np.ndarray = None  # symbols under each cursor, by bit index modulo the pattern


def pair_table(pulse_t, pulse_v, response, baud):
    freq, h = response
    volts = search.slicer_pulse(pulse_t, pulse_v, freq, h, baud) * 1e3
    count = volts.size // GRID
    fine = np.interp(np.arange(count * FINE) / FINE, np.arange(volts.size) / GRID, volts)
    grid = fine.reshape(count, FINE).T

    # eye centre by peak distortion on the phase grid
    main_index = np.argmax(grid, axis=1)
    main = grid[np.arange(FINE), main_index]
    heights = 2 * (main - (np.abs(grid).sum(axis=1) - np.abs(main)))
    best = int(np.argmax(heights))

    keep = np.flatnonzero(np.max(np.abs(grid), axis=0) > CURSOR_FLOOR * np.max(np.abs(grid)))
    first, last = int(keep[0]), int(keep[-1]) + 1
    return PairTable(
        cursors=np.ascontiguousarray(grid[:, first:last]),
        first=first,
        centre_ui=main_index[best] + best / FINE,
        eye_mv=float(heights[best]),
        main_mv=float(main[best]),
    )


# ------------------------------------------------------------------
# sample model
# ------------------------------------------------------------------

@dataclass
class Record:
    """Raw samples of every word in the order taken; rows of 12 are even, odd and error slicer."""
    position: list = field(default_factory=list)    # sample positions x in UI
    level: list = field(default_factory=list)       # slicer inputs, mV
    threshold: list = field(default_factory=list)   # error slicer threshold seen, mV
    target: list = field(default_factory=list)      # (settled threshold mV, 1/2 LSB mV)
    centre: list = field(default_factory=list)      # eye centre of the code pair, UI
    word: list = field(default_factory=list)        # dout | eout << 8 as the logic receives it

    def arrays(self):
        """Columns as arrays: bit index and phase error of every sample, settled flag of every word."""
        position = np.array(self.position).reshape(-1, 3, PERIODS)
        centre = np.array(self.centre)[:, None, None]
        target = np.array(self.target).reshape(-1, 2)
        threshold = np.array(self.threshold).reshape(-1, PERIODS)
        return {
            "position": position,
            "bit": np.floor(position - centre + 0.5).astype(np.int64),
            "phase_error": (position - centre + 0.5) % 1.0 - 0.5,
            "level": np.array(self.level).reshape(-1, 3, PERIODS),
            "threshold": threshold,
            "settled": np.all(np.abs(threshold - target[:, :1]) <= target[:, 1:], axis=1),
            "word": np.array(self.word, dtype=np.int64),
        }


class SampleModel:
    def __init__(self, parameters, preset, stimulus=Stimulus(), record=True, pulse=None):
        if not isinstance(parameters, lane_parameters.LaneParameters):
            raise TypeError("parameters must be a LaneParameters")
        self.parameters = parameters.check()
        self.stimulus = stimulus.check()
        self.preset = preset
        self.record = Record() if record else None

        self.ui_s = parameters.ui_s
        self.cycle_ui = 2 * PERIODS
        self.pulse_t, self.pulse_v = pulse if pulse is not None else channel_pulse(parameters.baud, preset)
        self.tables = {}

        # deserialiser runs on the interpolated clock, so its latency is whole cycles
        latency_ui = parameters.deser_latency_ns * 1e-9 / self.ui_s
        self.latency_words = max(1, math.ceil((1.0 + latency_ui) / self.cycle_ui))
        self.queue = [(0, 0)] * self.latency_words

        # threshold ladder
        thresholds = np.asarray(parameters.threshold_mv, dtype=float)
        self.thresholds = thresholds
        lsb = np.abs(thresholds[:, -1] - thresholds[:, 0]) / (thresholds.shape[1] - 1)
        self.half_lsb = 0.5 * lsb
        settle_ui = parameters.ladder_settle_ns * 1e-9 / self.ui_s
        self.ladder_tau_ui = settle_ui / math.log(2 * (thresholds.shape[1] - 1)) if settle_ui > 0 else 0.0
        self.ladder = None            # (start mV, target mV, start time UI, range)

        # Long runs of zeros reach the slicers as no signal, because the module's
        # coupling capacitors (16 kHz) settle long before training starts.
        if stimulus.pattern == "prbs7":
            bits = prbs7(PRBS7_PERIOD)
            if stimulus.inverted:
                bits = 1 - bits
            self.symbols = 2.0 * bits - 1.0
        else:
            self.symbols = None

        # offsets, drawn once
        rng = np.random.default_rng(stimulus.seed)
        sigma = np.array([parameters.offset_sigma_mv, parameters.offset_sigma_mv,
                          parameters.error_offset_sigma_mv])
        offsets = rng.normal(0.0, 1.0, 3) * sigma
        if stimulus.offset_sign:
            offsets = stimulus.offset_sign * np.abs(offsets)
        if stimulus.offsets_mv is not None:
            offsets = np.array(stimulus.offsets_mv, dtype=float)
        self.offsets_mv = offsets + parameters.kickback_offset_mv
        self.offset_row = np.repeat(self.offsets_mv, PERIODS)
        self.rng = np.random.default_rng(stimulus.seed + 1)
        # a generator of its own, so that runs without dual-Dirac jitter draw as before
        self.dirac_rng = np.random.default_rng(stimulus.seed + 2)
        self.noise = None
        self.noise_index = NOISE_BLOCK

        # wake and hold
        cycle_us = self.cycle_ui * self.ui_s * 1e6
        wake = parameters.wake_us or {}
        self.wake_cycles = {name: math.ceil(wake.get(name, 0.0) / cycle_us) for name in ("ctle", "slicer")}
        self.pd = None
        self.released = -10 ** 9
        self.held = np.zeros(3, dtype=bool)

        self.tones = tuple(stimulus.tones)
        self.tone_start = [0.0] * len(self.tones)

        # phases, unwrapped so that the interpolator never jumps back
        self.code = None
        self.phase_ui = 0.0
        self.cycle = 0

    # --------------------------------------------------------------
    def table(self, pair):
        if pair not in self.tables:
            try:
                response = self.parameters.responses[pair]
            except KeyError:
                raise ValueError(f"no front-end response for code pair {pair}") from None
            self.tables[pair] = pair_table(self.pulse_t, self.pulse_v, response, self.parameters.baud)
        return self.tables[pair]

    def slicer_phases(self, code):
        """Even, odd and error sampling phases in UI, unwrapped against the previous code."""
        phases = self.parameters.phases_ui
        even = float(phases["even"][code])
        if self.code is None:
            self.phase_ui = even
        else:
            step = even - float(phases["even"][self.code])
            self.phase_ui += (step + 1.0) % 2.0 - 1.0
        self.code = code
        odd = self.phase_ui + (float(phases["odd"][code]) - even) % 2.0
        error = self.phase_ui + (float(phases["error"][code]) - even + 1.0) % 2.0 - 1.0
        return self.phase_ui, odd, error

    def start_tones(self, tones):
        """Add sinusoidal jitter from this cycle on, each tone starting at zero phase."""
        self.tones = tuple(tones) + self.tones
        self.tone_start = [self.cycle * self.cycle_ui] * len(tones) + self.tone_start

    def jitter_ui(self, t_ui):
        total = 0.0
        for (uipp, hz), start in zip(self.tones, self.tone_start):
            total = total + 0.5 * uipp * np.sin((2 * np.pi * hz * self.ui_s) * (t_ui - start))
        return total

    def draw_noise(self):
        if self.noise_index >= NOISE_BLOCK:
            rj = self.rng.normal(0.0, 1.0, (NOISE_BLOCK, 3 * PERIODS))
            mv = self.rng.normal(0.0, 1.0, (NOISE_BLOCK, 3 * PERIODS))
            rj = rj * self.stimulus.random_jitter_ui
            if self.stimulus.dual_dirac_ui > 0:
                sides = self.dirac_rng.integers(0, 2, rj.shape) * 2 - 1
                rj = rj + 0.5 * self.stimulus.dual_dirac_ui * sides
            self.noise = (rj,
                          mv * (self.parameters.noise_rms_mv if self.stimulus.noise else 0.0))
            self.noise_index = 0
        index = self.noise_index
        self.noise_index += 1
        return self.noise[0][index], self.noise[1][index]

    def threshold_at(self, codes, t_ui):
        """Effective threshold in mV at each time, with the ladder settling after a code change."""
        target = self.thresholds[codes.dac_range, codes.dac]
        now = self.cycle * self.cycle_ui
        if self.ladder is None:
            self.ladder = (target, target, now, codes.dac_range)
        elif target != self.ladder[1] or codes.dac_range != self.ladder[3]:
            start, old, since, _ = self.ladder
            self.ladder = (self._ladder_value(start, old, now - since), target, now, codes.dac_range)
        start, target, since, dac_range = self.ladder
        if now - since > SETTLED_TAUS * self.ladder_tau_ui:
            return np.full(PERIODS, target), self.half_lsb[dac_range]
        return self._ladder_value(start, target, t_ui - since), self.half_lsb[dac_range]

    def _ladder_value(self, start, target, elapsed):
        if self.ladder_tau_ui == 0:
            return np.full(np.shape(elapsed), target)
        return target + (start - target) * np.exp(-np.maximum(elapsed, 0.0) / self.ladder_tau_ui)

    # --------------------------------------------------------------
    def step(self, codes):
        """Take the codes set at this clk_div edge; return (dout, eout) captured at the next one."""
        pd = bool(codes.pd)
        if self.pd and not pd:
            self.released = self.cycle
        self.pd = pd
        since = self.cycle - self.released
        slicers_run = not pd and since >= self.wake_cycles["slicer"]
        ctle_runs = not pd and since >= self.wake_cycles["ctle"]

        # a front end set for the other rate passes no usable signal
        if bool(codes.half) != self.parameters.half:
            ctle_runs = False

        code = int(codes.pi)
        even, odd, error = self.slicer_phases(code)
        start = self.cycle * self.cycle_ui
        t_ui = LATTICE + np.array([start + even] * PERIODS + [start + odd] * PERIODS
                                  + [start + error] * PERIODS)
        rj, noise = self.draw_noise()

        # positions in the transmitted stream
        x = t_ui * (1.0 + 1e-6 * self.stimulus.ppm) - rj
        if self.tones:
            x -= self.jitter_ui(t_ui)
        table = self.table((int(codes.gdc), int(codes.gdc2)))
        if self.symbols is None or not ctle_runs:
            y = np.zeros(x.size)
        else:
            y = self._levels(table, x)

        # decisions
        threshold, half_lsb = self.threshold_at(codes, t_ui[2 * PERIODS:])
        level = y + noise + self.offset_row
        decisions = level > 0
        decisions[2 * PERIODS:] = level[2 * PERIODS:] > threshold
        if slicers_run:
            self.held = decisions[[PERIODS - 1, 2 * PERIODS - 1, 3 * PERIODS - 1]].copy()
        else:
            decisions = np.repeat(self.held, PERIODS)

        word = decisions.astype(np.int64)
        dout = int(word[:2 * PERIODS] @ DOUT_WEIGHTS)
        eout = int(word[2 * PERIODS:] @ EOUT_WEIGHTS)
        if self.stimulus.fault == "data_stuck_zero":
            dout = 0
        elif self.stimulus.fault == "error_stuck_one":
            eout = (1 << PERIODS) - 1

        if self.record is not None:
            record = self.record
            record.position.append(x)
            record.level.append(y)
            record.threshold.append(threshold)
            record.target.append((self.thresholds[codes.dac_range, codes.dac], half_lsb))
            record.centre.append(table.centre_ui)
            record.word.append(dout | eout << WORD_BITS)
        self.queue.append((dout, eout))
        self.cycle += 1
        return self.queue.pop(0)

    # --------------------------------------------------------------
    def expected_eye(self, pair, offset_ui, dac_range):
        """Inner eye in DAC codes of dac_range at a code pair, sampled offset_ui after the eye centre.

        Noise and jitter are left out, the error slicer's offset is included.
        """
        if self.symbols is None:
            return 0
        table = self.table(pair)
        x = table.centre_ui + offset_ui + np.arange(PRBS7_PERIOD) + 2.0 * PRBS7_PERIOD
        y = self._levels(table, x)
        bits = np.floor(x - table.centre_ui + 0.5).astype(int) % PRBS7_PERIOD
        inner = y[self.symbols[bits] > 0].min() + self.offsets_mv[2]
        codes = np.flatnonzero(self.thresholds[dac_range] < inner)
        return int(codes[-1]) if codes.size else 0

    def _levels(self, table, x):
        if table.window is None:
            span = table.cursors.shape[1]
            start = np.arange(PRBS7_PERIOD)[:, None] - table.first - np.arange(span)
            table.window = self.symbols[start % PRBS7_PERIOD]
        position = ((x + LEAD_UI) * FINE).astype(np.int64)
        rows = table.cursors[position & (FINE - 1)]
        return np.einsum("ij,ij->i", rows, table.window[(position >> FINE_SHIFT) % PRBS7_PERIOD])
