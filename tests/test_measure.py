# ------------------------------------------------------------------
# test_measure.py  tests of the lane measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

from model import measure
from model.transmitter import prbs7

UI = 500e-12


# ------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------

# column layouts as ngspice 45 writes them
SINGLE_SCALE = """\
 time            v(a)            v(b)            i(vdd)
 0.00000000e+00  0.00000000e+00  1.00000000e-01 -1.80000000e-03
 1.00000000e-13  2.00000000e-01  3.00000000e-01 -1.90000000e-03
 2.00000000e-13  4.00000000e-01  5.00000000e-01 -2.00000000e-03
"""

PAIRS = """\
 time            v(a)            time            v(b)
 0.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e+00
 1.00000000e-13  2.00000000e+00  1.00000000e-13 -2.00000000e+00
"""

AC_PAIRS = """\
 frequency       v(a)            v(a)            frequency       v(b)            v(b)
 1.00000000e+06  1.00000000e+00  0.00000000e+00  1.00000000e+06  9.99960523e-01 -6.28293727e-03
 3.16227766e+06  1.00000000e+00  0.00000000e+00  3.16227766e+06  9.99605372e-01 -1.98613356e-02
"""

NO_HEADER_PAIRS = """\
 0.00000000e+00  5.00000000e-01  0.00000000e+00  7.00000000e-01
 1.00000000e-13  6.00000000e-01  1.00000000e-13  8.00000000e-01
"""


def write(tmp_path, text, name="out.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_wrdata_single_scale(tmp_path):
    data = measure.read_wrdata(write(tmp_path, SINGLE_SCALE), ["V(b)", "i(vdd)"])
    assert np.allclose(data["time"], [0, 1e-13, 2e-13])
    assert np.allclose(data["v(b)"], [0.1, 0.3, 0.5])
    assert np.allclose(data["i(vdd)"], [-1.8e-3, -1.9e-3, -2.0e-3])
    assert "v(a)" not in data


def test_wrdata_pairs_and_order(tmp_path):
    data = measure.read_wrdata(write(tmp_path, PAIRS), ["v(b)", "v(a)"])
    assert np.allclose(data["v(a)"], [1, 2])
    assert np.allclose(data["v(b)"], [-1, -2])


def test_wrdata_without_header_follows_names(tmp_path):
    data = measure.read_wrdata(write(tmp_path, NO_HEADER_PAIRS), ["v(x)", "v(y)"])
    assert np.allclose(data["v(x)"], [0.5, 0.6])
    assert np.allclose(data["v(y)"], [0.7, 0.8])


def test_wrdata_complex(tmp_path):
    data = measure.read_wrdata(write(tmp_path, AC_PAIRS), ["v(b)"])
    assert np.allclose(data["frequency"], [1e6, 3.16227766e6])
    assert np.iscomplexobj(data["v(b)"])
    assert data["v(b)"][1] == pytest.approx(0.999605372 - 0.0198613356j)


@pytest.mark.parametrize("text, names", [
    (SINGLE_SCALE, ["v(c)"]),
    (SINGLE_SCALE.replace("4.00000000e-01", "nan"), ["v(a)"]),
    (SINGLE_SCALE.replace(" -2.00000000e-03", ""), ["v(a)"]),
    (SINGLE_SCALE.replace("3.00000000e-01", "3.0000e-0x"), ["v(a)"]),
    (PAIRS.replace("1.00000000e-13 -2", "2.00000000e-13 -2"), ["v(a)"]),
    (NO_HEADER_PAIRS, ["v(x)", "v(y)", "v(z)"]),
    (NO_HEADER_PAIRS, ["v(x)"]),
    (SINGLE_SCALE.splitlines()[0] + "\n", ["v(a)"]),
    ("", ["v(a)"]),
])
def test_wrdata_bad_input_raises(tmp_path, text, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text), names)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# ------------------------------------------------------------------
# compare_bits
# ------------------------------------------------------------------

def test_compare_bits_finds_lag_and_errors():
    sent = prbs7(600)
    received = sent[37:337].copy()
    received[[10, 100, 250]] ^= 1
    assert measure.compare_bits(sent, received) == (300, 3, 37)


def test_compare_bits_leading_garbage():
    sent = prbs7(400)
    received = np.concatenate(([1, 1, 1, 1, 1], sent[:300]))
    assert measure.compare_bits(sent, received) == (300, 0, -5)


def test_compare_bits_refuses_inverted_data():
    sent = prbs7(600)
    received = 1 - sent[20:320]
    compared, errors, _ = measure.compare_bits(sent, received)
    assert errors > compared // 3


@pytest.mark.parametrize("sent, received", [
    (prbs7(600), prbs7(40)),
    (prbs7(600), []),
    (prbs7(600), np.full(200, 2)),
    (np.full(600, np.nan), prbs7(200)),
])
def test_compare_bits_bad_input_raises(sent, received):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received)


# ------------------------------------------------------------------
# sample and words_to_bits
# ------------------------------------------------------------------

def test_sample_interpolates():
    assert np.allclose(measure.sample([0, 1, 2], [0, 10, 30], [0.5, 1.5, 2.0]), [5, 20, 30])


@pytest.mark.parametrize("t, v, times", [
    ([0, 1, 2], [0, 10, 30], [2.5]),
    ([0, 1, 2], [0, 10, 30], [-0.1]),
    ([0, 2, 1], [0, 10, 30], [0.5]),
    ([0, 1, 2], [0, np.nan, 30], [0.5]),
    ([0, 1, 2], [0, 10], [0.5]),
])
def test_sample_bad_input_raises(t, v, times):
    with pytest.raises(ValueError):
        measure.sample(t, v, times)


def test_words_to_bits_order():
    data, errors = measure.words_to_bits([0b00000001, 0b10000000], [0b0010, 0b1000])
    assert list(data) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert list(errors) == [0, 1, 0, 0, 0, 0, 0, 1]


def test_words_to_bits_rows_match_integers():
    rows = [[0, 1, 1, 0, 0, 0, 0, 1]]
    data, errors = measure.words_to_bits(rows, [[1, 0, 0, 1]])
    assert list(data) == rows[0]
    assert list(errors) == [1, 0, 0, 1]
    data_int, errors_int = measure.words_to_bits([0b10000110], [0b1001])
    assert list(data_int) == list(data) and list(errors_int) == list(errors)


@pytest.mark.parametrize("dout, eout", [
    ([1, 2], [0]),
    ([256], [0]),
    ([1.5], [0]),
    ([1], [16]),
    ([[0, 1, 0]], [[0, 0, 0, 0]]),
    ([[0, 1, 0, 0, 0, 0, 0, 2]], [[0, 0, 0, 0]]),
])
def test_words_to_bits_bad_input_raises(dout, eout):
    with pytest.raises(ValueError):
        measure.words_to_bits(dout, eout)


# ------------------------------------------------------------------
# eye
# ------------------------------------------------------------------

def linear_eye(bits, even_mv, odd_mv, offset_mv=10, margin_ui=2):
    """Levels of +-even_mv and +-odd_mv plus offset_mv at the bit centres, joined by lines."""
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    levels *= np.where(np.arange(levels.size) % 2 == 0, even_mv, odd_mv)
    levels = (levels + offset_mv) * 1e-3
    centres = (np.arange(levels.size) + margin_ui) * UI
    t = np.concatenate(([0.0], centres, [centres[-1] + margin_ui * UI]))
    v = np.concatenate(([levels[0]], levels, [levels[-1]]))
    return t, v, centres


def test_eye_known_answer():
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100)
    height, width, width_threshold, _ = measure.eye(t, v, UI, centres, bits)
    assert height == pytest.approx(200, abs=1e-6)
    # zeros limit both widths: -90 + 200 |x| mV against 0 and -30 mV
    assert width == pytest.approx(57 / 64)
    assert width_threshold == pytest.approx(39 / 64)


@pytest.mark.parametrize("even_mv, odd_mv", [(100, 64), (64, 100)])
def test_eye_reports_worse_slicer(even_mv, odd_mv):
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, even_mv, odd_mv)
    height, width, width_threshold, _ = measure.eye(t, v, UI, centres, bits)
    assert height == pytest.approx(128, abs=1e-6)
    # the smaller slicer's zeros, -54 + 164 |x| mV
    assert width == pytest.approx(43 / 64)
    assert width_threshold == pytest.approx(19 / 64)


def test_eye_sampled_on_the_edges_is_closed():
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100)
    height, width, width_threshold, _ = measure.eye(t, v, UI, centres + UI / 2, bits)
    assert height == pytest.approx(0, abs=1e-6)
    assert width == 0 and width_threshold == 0


@pytest.mark.parametrize("shift_ui", [0.125, -0.125, 0.0])
def test_eye_late_sample_known_answer(shift_ui):
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100, offset_mv=0, margin_ui=3)
    result = measure.eye(t, v, UI, centres + shift_ui * UI, bits)
    assert result.even_late_ui == pytest.approx(shift_ui, abs=1 / 128)


def test_eye_late_sample_closed_is_nan():
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100)
    assert np.isnan(measure.eye(t, v, UI, centres, 1 - bits).even_late_ui)


def test_eye_wrong_bits_give_negative_height():
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100)
    height, width, _, _ = measure.eye(t, v, UI, centres, 1 - bits)
    assert height == pytest.approx(-200, abs=1e-6)
    assert width == 0


@pytest.mark.parametrize("change", ["odd_all_ones", "short_bits", "outside", "nan", "ui"])
def test_eye_bad_input_raises(change):
    bits = prbs7(254)
    t, v, centres = linear_eye(bits, 100, 100)
    ui = UI
    if change == "odd_all_ones":
        bits = bits.copy()
        bits[1::2] = 1
    elif change == "short_bits":
        bits = bits[:-1]
    elif change == "outside":
        centres = centres + 2 * UI
    elif change == "nan":
        v = v.copy()
        v[5] = np.nan
    elif change == "ui":
        ui = 0.0
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, centres, bits)


# ------------------------------------------------------------------
# energy_per_bit
# ------------------------------------------------------------------

def test_energy_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -10e-3, -20e-3)
    # 1.8 V x 20 mA at 2 Gb/s
    assert measure.energy_per_bit(t, current, 1.8, 60e-9, 100e-9, 2e9) == pytest.approx(18.0)
    assert measure.energy_per_bit(t, current, 1.8, 10e-9, 40e-9, 2e9) == pytest.approx(9.0)
    whole = measure.energy_per_bit(t, current, 1.8, 0.0, 100e-9, 2e9)
    assert whole == pytest.approx(13.5, rel=2e-3)


def test_energy_supply_waveform():
    t = np.linspace(0, 10e-9, 101)
    volts = np.full(t.size, 1.71)
    assert measure.energy_per_bit(t, np.full(t.size, -10e-3), volts, 0, 10e-9, 1e9) \
        == pytest.approx(17.1)


@pytest.mark.parametrize("current, vdd, window", [
    (10e-3, 1.8, (0, 10e-9)),
    (-10e-3, 1.8, (5e-9, 5e-9)),
    (-10e-3, 1.8, (0, 20e-9)),
    (-10e-3, -1.8, (0, 10e-9)),
    (np.nan, 1.8, (0, 10e-9)),
])
def test_energy_bad_input_raises(current, vdd, window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, np.full(t.size, current), vdd, *window, 2e9)


# ------------------------------------------------------------------
# mm_votes
# ------------------------------------------------------------------

def test_mm_votes_by_hand():
    # d[2] = 1 between d[1] = 1 and d[3] = 0: above dLev is early
    assert measure.mm_votes([1, 1, 1, 0, 1], [0, 1, 0]) == (1, 0)
    assert measure.mm_votes([1, 1, 1, 0, 1], [1, 0, 1]) == (0, 1)
    # d[2] = 0 gives no vote
    assert measure.mm_votes([1, 1, 0, 0, 1], [1, 1, 1]) == (0, 0)


def pulse_samples(bits, offset_ui):
    """Samples of a symmetric pulse train, peak at 10 UI, taken offset_ui after the peaks."""
    cursors = np.arange(-6, 7)
    heights = 0.2 * np.exp(-0.5 * ((cursors + offset_ui) / 0.6) ** 2)
    symbols = 2.0 * bits - 1
    return sum(height * np.roll(symbols, cursor) for cursor, height in zip(cursors, heights))


@pytest.mark.parametrize("offset_ui, later", [(0.2, True), (-0.2, False)])
def test_mm_votes_sign_on_pulse(offset_ui, later):
    bits = prbs7(1016)
    values = pulse_samples(bits, offset_ui)
    data = (values > 0).astype(int)
    dlev = np.median(values[data == 1])
    errors = (values[0::2] > dlev).astype(int)
    early, late = measure.mm_votes(data, errors)
    assert early + late > 100
    if later:
        assert late > 3 * early
    else:
        assert early > 3 * late


@pytest.mark.parametrize("data, errors", [
    ([1, 1, 1, 0, 1], [0, 1]),
    ([1, 1, 1, 0, 1], [0, 1, 0, 1]),
    ([1, 1, 2, 0, 1], [0, 1, 0]),
    ([1, 1], [0]),
])
def test_mm_votes_bad_input_raises(data, errors):
    with pytest.raises(ValueError):
        measure.mm_votes(data, errors)


# ------------------------------------------------------------------
# error_high_percent
# ------------------------------------------------------------------

def test_error_high_share_counts_even_ones_only():
    # even bits 1, 0, 1, 1 with error bits 1, 1, 0, 0: one of the three ones is high
    data = [1, 0, 0, 1, 1, 1, 1, 0]
    assert measure.error_high_percent(data, [1, 1, 0, 0]) == pytest.approx(100 / 3)
    assert measure.error_high_percent(data, [0, 1, 1, 1]) == pytest.approx(200 / 3)


def test_error_high_share_garbled_or_without_ones_raises():
    with pytest.raises(ValueError):
        measure.error_high_percent([1, 0, 1, 0], [1, 0, 1])
    with pytest.raises(ValueError):
        measure.error_high_percent([0, 1, 0, 1], [1, 1])
    with pytest.raises(ValueError):
        measure.error_high_percent([1, 0, 2, 0], [1, 0])
