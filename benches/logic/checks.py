# ------------------------------------------------------------------
# checks.py  figures of the logic bench from a training trace
# ------------------------------------------------------------------
import numpy as np

SCAN_STATE     = 6
SLOT_CYCLES    = 35
DISCARD_WORDS  = 3
SCAN_LEAD      = 1            # cycles from entering the scan state to the first scan slot
SCAN_STEPS     = 6
PRBS7_PERIOD   = 127
WORD_BITS      = 8
CODES          = 64
CODE_UI        = 2 / CODES    # the 64 codes span one clock period of 2 UI
FREQUENCY_UNIT = 2.0 ** -7    # code a cycle, KI_SHIFT of rx_loop_filter
LONGEST_LAG    = 12           # cycles searched for the loop latency
VOTED_SHARE    = 0.5          # of the code steps that the votes must account for at that lag


# ------------------------------------------------------------------
# scan slots
# ------------------------------------------------------------------

def runs(values):
    """(start, length) of every run of equal values."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("need a non-empty 1-D sequence")
    edges = np.flatnonzero(np.diff(values)) + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [values.size]])
    return list(zip(starts.tolist(), (ends - starts).tolist()))


def scan_searches(state, dac, slot_cycles=SLOT_CYCLES, steps=SCAN_STEPS, lead=SCAN_LEAD):
    """Scan slots of every threshold search, and the slots in which the DAC did not hold.

    Returns (searches, unsteady): searches holds one list of `steps` first cycles for
    each search, and unsteady the first cycles of slots whose DAC code changed within
    the slot. The first scan slot starts `lead` cycles after the scan state is entered,
    and scan and dLev slots alternate, each slot_cycles long. A slot's code is the one it
    ends with, and the codes must follow a binary search from the top bit down.
    """
    state = np.asarray(state)
    dac = np.asarray(dac)
    if state.shape != dac.shape or state.ndim != 1:
        raise ValueError("state and DAC traces must be 1-D and of equal length")
    searches = []
    unsteady = []
    for start, length in runs(state == SCAN_STATE):
        if state[start] != SCAN_STATE:
            continue
        slots = [start + lead + 2 * slot_cycles * step for step in range(steps)]
        trials = []
        for slot in slots:
            held = dac[slot:slot + slot_cycles]
            if held.size != slot_cycles:
                raise ValueError(f"the trace ends within the scan slot at cycle {slot}")
            if np.any(held != held[-1]):
                unsteady.append(slot)
            trials.append(int(held[-1]) & (CODES - 1))
        if not is_binary_search(trials):
            raise ValueError(f"scan codes {trials} from cycle {start} are no binary search")
        searches.append(slots)
    return searches, unsteady


def is_binary_search(trials):
    """True when each code sets the next lower bit, after keeping or clearing the one before."""
    top = CODES // 2
    if not trials or trials[0] != top:
        return False
    for step, (before, after) in enumerate(zip(trials, trials[1:])):
        bit, next_bit = top >> step, top >> (step + 1)
        if after not in (before | next_bit, (before & ~bit) | next_bit):
            return False
    return True


def kept_records(slot, latency_words, discard=DISCARD_WORDS, slot_cycles=SLOT_CYCLES):
    """Indices of the words a slot keeps, in the order the model took them.

    The DAC takes the slot's code at the edge that starts cycle `slot`. The logic captures
    the word taken in cycle r at the edge that starts cycle r + latency_words and discards
    the first `discard` words it captures after the change.
    """
    first = slot + 1 + discard - latency_words
    return np.arange(first, slot + slot_cycles + 1 - latency_words)


# ------------------------------------------------------------------
# samples
# ------------------------------------------------------------------

def unpack(words):
    """Data (n, 8) and error (n, 4) bits of words holding dout | eout << 8."""
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 1:
        raise ValueError("words must be 1-D")
    data = (words[:, None] >> np.arange(WORD_BITS)) & 1
    error = (words[:, None] >> (WORD_BITS + np.arange(WORD_BITS // 2))) & 1
    return data, error


def slot_passes(words):
    """True when every even sample decided 1 has its error bit set."""
    data, error = unpack(words)
    ones = data[:, 0::2] == 1
    return bool(np.all(error[ones] == 1))


def replay_search(words, slots, trials, latency_words, discard=DISCARD_WORDS):
    """Eye code that a binary search finds from these slots' words, keeping all after `discard`."""
    words = np.asarray(words)
    found = 0
    for slot, trial in zip(slots, trials):
        kept = kept_records(slot, latency_words, discard)
        if kept[0] < 0 or kept[-1] >= words.size:
            raise ValueError(f"slot at cycle {slot} runs off the recorded words")
        if slot_passes(words[kept]):
            found = max(found, int(trial))
    return found


def positions_seen(bits, records):
    """Distinct PRBS7 positions among the even samples of some words."""
    chosen = np.asarray(bits)[records]
    return np.unique(chosen % PRBS7_PERIOD).size


# ------------------------------------------------------------------
# loop
# ------------------------------------------------------------------

def votes(words):
    """Mueller-Muller vote of every word, +1 early, -1 late, 0 none."""
    data, error = unpack(words)
    symbols = 2 * data - 1
    following = symbols[:, 1::2]
    previous = np.concatenate([symbols[:, 7:8], symbols[:, 1:7:2]], axis=1)
    previous[1:, 0] = symbols[:-1, 7]

    # the first word has no bit before it, so its first vote is left out
    previous[0, 0] = following[0, 0]
    weight = (2 * error - 1) * (previous - following) * (data[:, 0::2] == 1)
    return np.sign(weight.sum(axis=1))


def code_steps_per_vote(codes, words):
    """Interpolator steps taken per vote over a window, about 1 for Kp of 1 code and 1/2 for 1/2."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.size < 2 or codes.size != np.asarray(words).size:
        raise ValueError("need codes and words of one window, two or more cycles")
    steps = (np.diff(codes) + CODES // 2) % CODES - CODES // 2
    count = np.count_nonzero(votes(words))
    if count == 0:
        raise ValueError("no votes in the window")
    return float(np.abs(steps).sum() / count)


def vote_rate(words):
    """Share of words whose Mueller-Muller vote is not zero."""
    words = np.asarray(words)
    if words.size == 0:
        raise ValueError("no words")
    return float(np.count_nonzero(votes(words)) / words.size)


def slew_ui_per_s(steps_per_vote, votes_per_cycle, clock_hz):
    """Phase slew of the proportional path with every vote taken the same way."""
    figures = np.array([steps_per_vote, votes_per_cycle, clock_hz], dtype=float)
    if not np.all(np.isfinite(figures)) or np.any(figures <= 0):
        raise ValueError(f"slew needs positive figures, got {figures.tolist()}")
    return float(steps_per_vote * CODE_UI * votes_per_cycle * clock_hz)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values.max() - values.min())


def loop_latency_cycles(codes, words, longest=LONGEST_LAG):
    """Cycles from the cycle a word is taken to the first cycle sampled with the code its vote moved.

    Each vote is set against the code step at every lag up to longest, and the lag whose
    steps follow the votes best is the latency. The frequency register steps the code too,
    but the votes must account for VOTED_SHARE of the steps at that lag.
    """
    codes = np.asarray(codes, dtype=np.int64)
    words = np.asarray(words)
    if codes.ndim != 1 or codes.shape != words.shape or codes.size <= longest + 1:
        raise ValueError(f"need codes and words of one window, more than {longest + 1} cycles")
    decided = votes(words)
    steps = (np.diff(codes) + CODES // 2) % CODES - CODES // 2
    if not np.any(decided) or not np.any(steps):
        raise ValueError("no votes or no code steps in the window")
    scores = np.array([np.sum(decided[:codes.size - lag] * steps[lag - 1:]) for lag in range(1, longest + 1)])
    best = int(np.argmax(scores))
    if scores[best] < VOTED_SHARE * np.abs(steps).sum():
        raise ValueError(f"the votes account for {scores[best]:.0f} of {np.abs(steps).sum()} code steps "
                         f"at best, so the code steps do not follow them")
    return best + 1


# ------------------------------------------------------------------
# frequency register
# ------------------------------------------------------------------

def signed_register(values):
    """16-bit register reads as two's-complement values."""
    values = np.asarray(values, dtype=np.int64)
    if values.size == 0 or np.any((values < 0) | (values > 0xFFFF)):
        raise ValueError("register reads must be 16-bit values")
    return np.where(values & 0x8000, values - 0x10000, values)


def offset_frequency(ppm, cycle_ui=WORD_BITS):
    """Frequency register that tracks a transmitter ppm fast, in the register's units."""
    # The eye moves ppm x 1e-6 x 8 UI earlier each cycle of clk_div (2.4e-3 UI at 300 ppm),
    # which is -0.077 code of 1/32 UI, and the register counts 2^-7 code a cycle, so -9.8.
    if not (np.isfinite(ppm) and np.isfinite(cycle_ui) and cycle_ui > 0):
        raise ValueError("ppm and cycle_ui must be finite, cycle_ui positive")
    return float(-ppm * 1e-6 * cycle_ui / CODE_UI / FREQUENCY_UNIT)


def within_share(value, expected, share):
    """True when value lies within share of expected, on either side."""
    if not all(np.isfinite([value, expected, share])) or expected == 0 or share <= 0:
        raise ValueError("need finite figures, a non-zero expected value and a positive share")
    return bool(abs(value - expected) <= share * abs(expected))
