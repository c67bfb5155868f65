# ------------------------------------------------------------------
# test_deser_bench.py  deserialiser bench measurements
# ------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char" / "deser"))
import deser_bench as bench  # noqa: E402

VDD = 1.8


def word_rows(bits, width):
    return np.asarray(bits).reshape(-1, width)


# ------------------------------------------------------------------ pattern
def test_prbs7_period_and_balance():
    bits = bench.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not np.array_equal(bench.prbs7(127, seed=0x35), bits[:127])
    with pytest.raises(ValueError):
        bench.prbs7(8, seed=0)


# ------------------------------------------------------------------ sampling
def test_sample_words_assemble_bit_k_as_weight_k():
    t = np.array([0.0, 1e-9])
    waves = [np.full(2, VDD), np.zeros(2), np.full(2, VDD)]
    assert bench.sample_words(t, waves, [0.5e-9], VDD).tolist() == [0b101]


def test_sample_words_raise_on_a_switching_output():
    t = np.array([0.0, 1e-9])
    waves = [np.array([0.0, VDD])]
    with pytest.raises(ValueError):
        bench.sample_words(t, waves, [0.5e-9], VDD)
    with pytest.raises(ValueError):
        bench.sample_words(t, [], [0.5e-9], VDD)


# ------------------------------------------------------------------ margins
def test_window_margins_pick_the_worst_side_in_either_order():
    changes = [0.0, 1.0, 2.0]
    assert bench.window_margins(changes, [0.3, 1.8]) == pytest.approx((0.3, 0.2))
    assert bench.window_margins(changes, [0.8, 1.1]) == pytest.approx((0.1, 0.2))
    with pytest.raises(ValueError):
        bench.window_margins([], [0.5])
    with pytest.raises(ValueError):
        bench.window_margins([1.0], [0.5])


# ------------------------------------------------------------------ word check
def test_check_words_accepts_the_stated_order():
    data = bench.prbs7(160)
    errors = bench.prbs7(80, seed=0x35)
    lag = 6
    received = data[lag:lag + 128]
    received_errors = errors[lag // 2:lag // 2 + 64]
    count, data_errors, error_bit_errors, found = bench.check_words(
        data, errors, word_rows(received, 8), word_rows(received_errors, 4))
    assert (count, data_errors, error_bit_errors, found) == (128, 0, 0, lag)


def test_check_words_catches_reversed_words_and_odd_alignment():
    data = bench.prbs7(160)
    errors = bench.prbs7(80, seed=0x35)
    reversed_words = word_rows(data[6:134], 8)[:, ::-1]
    _, data_errors, _, _ = bench.check_words(data, errors, reversed_words, word_rows(errors[3:67], 4))
    assert data_errors > 10

    _, _, error_bit_errors, lag = bench.check_words(
        data, errors, word_rows(data[7:135], 8), word_rows(errors[3:67], 4))
    assert lag % 2 == 1 and error_bit_errors == 64

    shifted_errors = word_rows(errors[4:68], 4)
    _, _, error_bit_errors, _ = bench.check_words(data, errors, word_rows(data[6:134], 8), shifted_errors)
    assert error_bit_errors > 10


def test_check_words_rejects_garbled_words():
    data = bench.prbs7(160)
    with pytest.raises(ValueError):
        bench.check_words(data, data[:80], word_rows(data[:128], 8)[:, :7], word_rows(data[:64], 4))


# ------------------------------------------------------------------ latency and power
def test_latency_cycles_from_sample_to_launch():
    strobes = [13.1e-9, 17.1e-9, 21.1e-9]
    falls = [11.1e-9, 15.1e-9, 19.1e-9]
    first, last = bench.latency_cycles(strobes, falls, 0.06e-9, 8, 2e-9, 1e-9)
    assert first == pytest.approx(5.16)
    assert last == pytest.approx(1.66)
    with pytest.raises(ValueError):
        bench.latency_cycles(strobes, falls, 0.06e-9, 7, 2e-9, 1e-9)
    with pytest.raises(ValueError):
        bench.latency_cycles(strobes, [], 0.06e-9, 8, 2e-9, 1e-9)


def test_average_power_signs_and_window():
    t = np.linspace(0, 10e-9, 101)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert bench.average_power(t, current, VDD, 0, 4.5e-9) == pytest.approx(1.8e-3, rel=1e-3)
    assert bench.average_power(t, current, VDD, 5.5e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-3)
    with pytest.raises(ValueError):
        bench.average_power(t, current, VDD, 5e-9, 11e-9)
