# ------------------------------------------------------------------
# test_transmitter.py  bench transmitter, PRBS7 and PWL subcircuit
# ------------------------------------------------------------------

import re
import subprocess
import sys

import numpy as np
import pytest

from model import channel, transmitter

BAUD = 2e9
UI = 1 / BAUD


# ------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------

def test_prbs7_recurrence_and_period():
    bits = transmitter.prbs7(300)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.sum(bits[:127]) == 64
    assert list(bits[:8]) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_seed_changes_phase():
    plain = transmitter.prbs7(254)
    other = transmitter.prbs7(127, seed=0x01)
    assert not np.array_equal(plain[:127], other)
    assert any(np.array_equal(plain[shift:shift + 127], other) for shift in range(127))


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (-1, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        transmitter.prbs7(count, seed)


# ------------------------------------------------------------------
# FFE
# ------------------------------------------------------------------

def test_ffe_levels_single_one():
    bits = np.zeros(12, dtype=int)
    bits[6] = 1
    levels = transmitter.ffe_levels(bits, "B")
    # symbols are -1 except one +1, so each level is -sum(c) + 2 c(k)
    assert levels[4:8] == pytest.approx([-0.52, -0.84, 0.96, -0.72])
    assert levels[0] == pytest.approx(-0.56)


def test_ffe_levels_without_preset():
    bits = np.array([1, 0, 0, 1])
    assert transmitter.ffe_levels(bits, None) == pytest.approx([1, -1, -1, 1])


def test_ffe_boost_at_nyquist():
    alternating = transmitter.ffe_levels(np.tile([1, 0], 8), "A")
    steady = transmitter.ffe_levels(np.ones(8, dtype=int), "A")
    boost = 20 * np.log10(np.max(np.abs(alternating)) / np.max(np.abs(steady)))
    assert boost == pytest.approx(5.7, abs=0.05)


@pytest.mark.parametrize("bits, preset", [([0, 2, 1], None), ([], None), ([0, 1], "C")])
def test_ffe_rejects_bad_input(bits, preset):
    with pytest.raises(ValueError):
        transmitter.ffe_levels(bits, preset)


# ------------------------------------------------------------------
# PWL subcircuit
# ------------------------------------------------------------------

def _pwl_pairs(text, source):
    body = text.split(f"{source} ")[1].split("pwl(")[1].split("\n+ )")[0]
    values = re.findall(r"(\S+)p (\S+)", body)
    return [(float(time) * 1e-12, float(value)) for time, value in values]


def test_pwl_has_one_pair_per_edge(tmp_path):
    bits = transmitter.prbs7(127)
    path = transmitter.write_tx_spice(tmp_path / "tx.spice", bits, "B")
    text = path.read_text()
    assert ".subckt module_tx outp outn" in text
    levels = transmitter.ffe_levels(bits, "B")
    edges = 1 + np.count_nonzero(np.diff(levels))
    pairs = _pwl_pairs(text, "vsrcp")
    assert len(pairs) == 1 + 2 * edges
    times = [time for time, _ in pairs]
    assert np.all(np.diff(times) > 0)
    ramp = pairs[2][0] - pairs[1][0]
    assert ramp * 0.6 == pytest.approx(transmitter.RISE_20_80, rel=1e-3)
    assert pairs[2][1] == pytest.approx(levels[0] * transmitter.SWING_PPD / 2)


def test_pwl_rejects_early_start(tmp_path):
    with pytest.raises(ValueError):
        transmitter.write_tx_spice(tmp_path / "tx.spice", [0, 1], None, start_ns=0.05)


def test_command_line_writes_transmitter(tmp_path):
    path = tmp_path / "module_tx.spice"
    subprocess.run([sys.executable, "-m", "model.transmitter", "--spice", str(path),
                    "--preset", "A", "--bits", "64"], check=True, capture_output=True)
    assert "preset A" in path.read_text()


def _rise_time(t, volts, low, high):
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    return np.interp(upper, volts, t) - np.interp(lower, volts, t)


def test_swing_and_edges_in_ngspice(tmp_path):
    bits = np.array([0] * 20 + [1] * 20 + [0] * 8)
    transmitter.write_tx_spice(tmp_path / "module_tx.spice", bits, None)
    deck = tmp_path / "swing.cir"
    deck.write_text("""\
* transmitter swing into 50 ohm per leg
.include module_tx.spice
xtx outp outn module_tx
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
tran 1p 22n 0 5p
linearize
wrdata swing.txt v(outp) v(outn)
quit
.endc
.end
""")
    channel.run_ngspice(deck)
    t, volts = channel.read_wrdata(tmp_path / "swing.txt", 2)
    differential = volts[:, 0] - volts[:, 1]
    low = np.interp(10e-9, t, differential)
    high = np.interp(20e-9, t, differential)
    assert high - low == pytest.approx(transmitter.SWING_PPD, rel=0.01)
    window = (t > 10.5e-9) & (t < 11.5e-9)
    rise = _rise_time(t[window], differential[window], low, high)
    assert rise == pytest.approx(transmitter.RISE_20_80, rel=0.1)


def test_prbs_through_channel_matches_superposition(tmp_path):
    bits = transmitter.prbs7(400)
    start = 1e-9
    transmitter.write_tx_spice(tmp_path / "module_tx.spice", bits, "B", start_ns=start * 1e9)
    channel.write_spice(tmp_path / "channel.spice")
    deck = tmp_path / "prbs.cir"
    deck.write_text("""\
* PRBS7 through the channel
.include module_tx.spice
.include channel.spice
xtx txp txn module_tx
xchannel txp txn outp outn channel
crxp outp 0 180f
crxn outn 0 180f
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
tran 5p 201n 0 20p
linearize
wrdata prbs.txt v(outp) v(outn)
quit
.endc
.end
""")
    channel.run_ngspice(deck)
    t_spice, volts = channel.read_wrdata(tmp_path / "prbs.txt", 2)

    t, pulse = channel.pulse_response(ui_count=410, samples_per_ui=32)
    step = t[1] - t[0]
    expected = np.zeros_like(t)
    for index, level in enumerate(transmitter.ffe_levels(bits, "B")):
        shift = int(round((start + index * UI) / step))
        expected[shift:] += level * pulse[:t.size - shift]

    window = (t > 12e-9) & (t < 200e-9)
    simulated = np.interp(t[window], t_spice, volts[:, 0] - volts[:, 1])
    error = np.max(np.abs(simulated - expected[window]))
    assert error < 0.02 * np.max(np.abs(expected))
