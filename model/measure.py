# ------------------------------------------------------------------
# measure.py  lane figures from simulator output
# ------------------------------------------------------------------
import math
import pathlib
from typing import NamedTuple

import numpy as np

EYE_STEPS_PER_UI = 64


class Eye(NamedTuple):
    height_mv: float
    width_ui: float
    width_at_threshold_ui: float
    even_late_ui: float = 0.0     # even sample after the centre of its open span at zero


# ------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------

def _vector(values, label, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{label}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: contains NaN or infinity")
    return array


def _bits(values, label, minimum=1):
    array = _vector(values, label, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{label}: bits must be 0 or 1")
    return array.astype(np.int8)


def _waveform(t, v, label="waveform"):
    t = _vector(t, f"{label} time", 2)
    v = _vector(v, f"{label} values", 2)
    if t.size != v.size:
        raise ValueError(f"{label}: {t.size} time points but {v.size} values")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"{label}: time is not strictly increasing")
    return t, v


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------

def _header_layout(header):
    """Map each vector of a wrdata header to its columns."""
    scale = header[0]
    scale_columns = [0]
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name == scale:
            scale_columns.append(column)
            column += 1
        elif column + 1 < len(header) and header[column + 1] == name:
            # complex vectors are written as a real and an imaginary column under one name
            vectors[name] = (column, column + 1)
            column += 2
        else:
            vectors[name] = (column,)
            column += 1
    return scale, scale_columns, vectors


def _plain_layout(names, table):
    width = table.shape[1]
    looks_paired = width % 2 == 0 and all(
        np.array_equal(table[:, column], table[:, 0]) for column in range(2, width, 2))
    if width == len(names) + 1 and looks_paired and width > 2:
        raise ValueError(f"{width} columns look like {width // 2} time/value pairs, "
                         f"not {len(names)} vectors on one scale")
    if width == 2 * len(names):
        scale_columns = list(range(0, width, 2))
        vectors = {name: (column + 1,) for name, column in zip(names, scale_columns)}
    elif width == len(names) + 1:
        scale_columns = [0]
        vectors = {name: (column,) for column, name in enumerate(names, start=1)}
    else:
        raise ValueError(f"{width} columns do not fit {len(names)} real vectors without a header")
    return "time", scale_columns, vectors


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {scale name: array, vector name: array}.

    Names are matched without regard to case. Files without a header (no wr_vecnames)
    must hold real vectors in the order of names. Complex vectors come back complex.
    """
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names, not one string")
    names = [str(name).strip().lower() for name in names]
    if not names:
        raise ValueError("no vector names given")
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, tokens) for number, tokens in enumerate(lines, start=1) if tokens]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = None
    if not _is_number(lines[0][1][0]):
        header = [token.lower() for token in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    width = len(header) if header else len(lines[0][1])
    table = np.empty((len(lines), width))
    for row, (number, tokens) in enumerate(lines):
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            table[row] = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: contains NaN or infinity")

    if header:
        scale, scale_columns, vectors = _header_layout(header)
    else:
        scale, scale_columns, vectors = _plain_layout(names, table)
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], table[:, scale_columns[0]]):
            raise ValueError(f"{path}: scale columns differ, file is not one analysis")

    result = {scale: table[:, scale_columns[0]].copy()}
    for name in names:
        if name == scale:
            continue
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name!r} (found {', '.join(vectors)})")
        columns = vectors[name]
        if len(columns) == 2:
            result[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            result[name] = table[:, columns[0]].copy()
    return result


# ------------------------------------------------------------------
# ngspice binary output
# ------------------------------------------------------------------

def read_raw(path, error=ValueError):
    """Vectors of an ngspice binary raw file of real data, by lower-case name; error is raised
    on a missing, garbled or truncated file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"no ngspice output at {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise error(f"{path} is not a binary raw file")
    fields, names, in_variables = {}, [], False
    for line in blob[:marker].decode("ascii", errors="replace").splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as problem:
        raise error(f"{path} has a garbled header") from problem
    if "complex" in fields.get("flags", "") or len(names) != count or points < 2:
        raise error(f"{path} has a garbled header")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise error(f"{path} holds {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise error(f"{path} holds non-finite values or a time axis out of order")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------
# bits
# ------------------------------------------------------------------

def compare_bits(sent, received, max_lag=256, min_bits=64):
    """Align received with sent and count errors.

    Returns (bits_compared, bit_errors, lag) where received[k] is compared with
    sent[k + lag]. Inverted data is not accepted as aligned. Every lag that overlaps
    by at least min_bits is tried. The lag with the most agreements less disagreements
    wins, and the smallest |lag| breaks a tie, so a short overlap cannot win by
    missing an error.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if max_lag < 0 or min_bits < 8:
        raise ValueError("max_lag must be >= 0 and min_bits >= 8")

    best = None
    for lag in range(-max_lag, max_lag + 1):
        start = max(0, -lag)
        stop = min(received.size, sent.size - lag)
        count = stop - start
        if count < min_bits:
            continue
        errors = int(np.count_nonzero(received[start:stop] != sent[start + lag:stop + lag]))
        key = (2 * errors - count, abs(lag))
        if best is None or key < best[0]:
            best = (key, count, errors, lag)
    if best is None:
        raise ValueError(f"too few bits to align: {received.size} received, {sent.size} sent, "
                         f"{min_bits} must overlap")
    _, count, errors, lag = best
    return count, errors, lag


def words_to_bits(dout_words, eout_words):
    """Serialise deserialiser words.

    Each word is an integer (bit k is dout[k]) or a row of bits (column k is dout[k]);
    dout[0] is the earliest bit. Returns (data, errors) where errors[k] belongs to data[2k].
    """
    data = _word_bits(dout_words, 8, "dout")
    errors = _word_bits(eout_words, 4, "eout")
    if data.shape[0] != errors.shape[0]:
        raise ValueError(f"{data.shape[0]} dout words but {errors.shape[0]} eout words")
    return data.reshape(-1), errors.reshape(-1)


def _word_bits(words, width, label):
    array = np.asarray(words)
    if array.ndim == 2:
        if array.shape[1] != width:
            raise ValueError(f"{label}: rows of {array.shape[1]} bits, expected {width}")
        return _bits(array.reshape(-1), label).reshape(-1, width)
    values = _vector(array, label)
    if not np.all((values == np.round(values)) & (values >= 0) & (values < 2 ** width)):
        raise ValueError(f"{label}: words must be integers from 0 to {2 ** width - 1}")
    values = values.astype(np.int64)
    return ((values[:, None] >> np.arange(width)) & 1).astype(np.int8)


def mm_votes(data_bits, error_bits):
    """Mueller-Muller votes on even bits whose decision is 1.

    vote = e[2k] * (d[2k-1] - d[2k+1]) with d and e as +-1 and errors[k] the error bit
    of data[2k]. A positive vote is counted as early: the postcursor exceeds the precursor,
    so the sample lies ahead of the pulse peak and the phase must move later.
    Returns (early, late).
    """
    data = _bits(data_bits, "data bits", 3)
    errors = _bits(error_bits, "error bits")
    if errors.size != (data.size + 1) // 2:
        raise ValueError(f"{errors.size} error bits for {data.size} data bits, "
                         f"expected {(data.size + 1) // 2}")
    d = 2 * data.astype(int) - 1
    e = 2 * errors.astype(int) - 1

    k = np.arange(1, errors.size)
    k = k[2 * k + 1 < data.size]
    k = k[d[2 * k] == 1]
    votes = e[k] * (d[2 * k - 1] - d[2 * k + 1])
    return int(np.count_nonzero(votes > 0)), int(np.count_nonzero(votes < 0))


def error_high_percent(data_bits, error_bits):
    """Share of the even bits decided 1 whose error bit is high, in percent.

    errors[k] belongs to data[2k]. The error slicer compares the sample with dLev, so on a
    trained lane about half of the samples of a 1 lie above it.
    """
    data = _bits(data_bits, "data bits", 2)
    errors = _bits(error_bits, "error bits")
    if errors.size != (data.size + 1) // 2:
        raise ValueError(f"{errors.size} error bits for {data.size} data bits, "
                         f"expected {(data.size + 1) // 2}")
    ones = data[0::2] == 1
    if not np.any(ones):
        raise ValueError("no even bit was decided 1")
    return float(100.0 * np.count_nonzero(errors[ones]) / np.count_nonzero(ones))


# ------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------

def sample(t, v, times):
    """Linear interpolation of v(t) at the given instants, which must lie inside t."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sample times are empty or not finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min():.4g} to {times.max():.4g} s leave "
                         f"the waveform {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def _open_bounds(is_open, centre=EYE_STEPS_PER_UI // 2):
    """First and last open step of the span around the sample, or None when it is closed."""
    if not is_open[centre]:
        return None
    low = centre
    while low > 0 and is_open[low - 1]:
        low -= 1
    high = centre
    while high < is_open.size - 1 and is_open[high + 1]:
        high += 1
    return low, high


def _open_span(is_open):
    bounds = _open_bounds(is_open)
    return 0.0 if bounds is None else (bounds[1] - bounds[0] + 1) / EYE_STEPS_PER_UI


def _late_ui(t, v, ui_s, times, expected):
    """How far the samples lie after the middle of their open span at zero, in UI.

    The span is searched over +-1 UI, so that an eye wider than the height window is not
    clipped on one side.
    """
    offsets = np.arange(-EYE_STEPS_PER_UI, EYE_STEPS_PER_UI + 1) / EYE_STEPS_PER_UI
    values = sample(t, v, times[None, :] + offsets[:, None] * ui_s)
    is_open = (values[:, expected == 1].min(axis=1) > 0) & (values[:, expected == 0].max(axis=1) < 0)
    bounds = _open_bounds(is_open, EYE_STEPS_PER_UI)
    if bounds is None:
        return math.nan
    return (EYE_STEPS_PER_UI - (bounds[0] + bounds[1]) / 2) / EYE_STEPS_PER_UI


def eye(t, v, ui_s, sample_times, bits, threshold_mv=30.0):
    """Eye at the slicer inputs, the worse of the even and odd slicer.

    v is the differential voltage, sample_times the slicer clock edges with the even
    slicer first, bits the expected decisions. Height is taken at the sample instants.
    Widths are the open span around them in 1/64 UI steps over -0.5 to +0.5 UI, at zero
    and at +-threshold_mv. even_late_ui is how far the even samples lie after the middle of
    their open span at zero (NaN when that eye is closed at the sample).
    """
    t, v = _waveform(t, v)
    times = _vector(sample_times, "sample times", 4)
    bits = _bits(bits, "bits", 4)
    if times.size != bits.size:
        raise ValueError(f"{times.size} sample times but {bits.size} bits")
    if not (ui_s > 0 and math.isfinite(ui_s)):
        raise ValueError("ui_s must be positive")
    if not (threshold_mv >= 0 and math.isfinite(threshold_mv)):
        raise ValueError("threshold_mv must be zero or positive")

    offsets = np.arange(-EYE_STEPS_PER_UI // 2, EYE_STEPS_PER_UI // 2) / EYE_STEPS_PER_UI
    values = sample(t, v, times[None, :] + offsets[:, None] * ui_s)
    threshold = threshold_mv * 1e-3
    centre = EYE_STEPS_PER_UI // 2

    heights, widths, widths_threshold, late = [], [], [], []
    for parity, slicer in ((0, "even"), (1, "odd")):
        group = values[:, parity::2]
        expected = bits[parity::2]
        if not (np.any(expected == 1) and np.any(expected == 0)):
            raise ValueError(f"{slicer} slicer: needs both ones and zeros")
        lowest_one = group[:, expected == 1].min(axis=1)
        highest_zero = group[:, expected == 0].max(axis=1)
        heights.append((lowest_one[centre] - highest_zero[centre]) * 1e3)
        is_open = (lowest_one > 0) & (highest_zero < 0)
        widths.append(_open_span(is_open))
        widths_threshold.append(_open_span((lowest_one > threshold) & (highest_zero < -threshold)))
        if parity == 0:
            late.append(_late_ui(t, v, ui_s, times[parity::2], expected))
    return Eye(min(heights), min(widths), min(widths_threshold), late[0])


def energy_per_bit(t, supply_current, vdd, t_start, t_stop, baud):
    """Average supply power over [t_start, t_stop] divided by the bit rate, in pJ/bit.

    supply_current is the ngspice branch current of the supply source, i(vdd), which is
    positive into the + terminal, so a source that delivers power reads negative.
    vdd is a number or a waveform on the same time points.
    """
    t, current = _waveform(t, supply_current, "supply current")
    if np.ndim(vdd) == 0:
        volts = np.full_like(t, float(vdd))
    else:
        volts = _vector(vdd, "vdd")
        if volts.size != t.size:
            raise ValueError(f"vdd has {volts.size} points, the current {t.size}")
    if not np.all(np.isfinite(volts)) or np.any(volts <= 0):
        raise ValueError("vdd must be positive")
    if not (baud > 0 and math.isfinite(baud)):
        raise ValueError("baud must be positive")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is empty or outside "
                         f"{t[0]:.4g} to {t[-1]:.4g} s")

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    power = -np.interp(grid, t, volts) * np.interp(grid, t, current)
    mean_power = np.trapezoid(power, grid) / (t_stop - t_start)
    if mean_power <= 0:
        raise ValueError("supply absorbs power on average: pass i(vdd) of the supply source "
                         "as ngspice writes it")
    return mean_power / baud * 1e12
