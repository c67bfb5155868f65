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


# ------------------------------------------------------------------
# Smooth source
# ------------------------------------------------------------------

def _table_pairs(text):
    body = text.split("v=pwl(time,")[1].split("\n+ )")[0]
    values = re.findall(r"([-\d.e]+)p, ([-\d.e+]+)", body)
    return np.array([(float(time) * 1e-12, float(value)) for time, value in values])


def test_rounded_corner_known_values():
    rising = np.array(transmitter.rounded_points([(0, 0), (1, 0), (2, 1), (3, 1)], 0.2, chords=4))
    assert rising[1:6].ravel() == pytest.approx([0.8, 0, 0.9, 0.0125, 1.0, 0.05, 1.1, 0.1125, 1.2, 0.2])
    assert rising[6:11].ravel() == pytest.approx([1.8, 0.8, 1.9, 0.8875, 2.0, 0.95, 2.1, 0.9875, 2.2, 1.0])
    assert rising[[0, -1]].ravel() == pytest.approx([0, 0, 3, 1])
    falling = np.array(transmitter.rounded_points([(0, 1), (1, 1), (2, 0), (3, 0)], 0.2, chords=4))
    assert falling[3] == pytest.approx([1.0, 0.95])
    assert falling[8] == pytest.approx([2.0, 0.05])


@pytest.mark.parametrize("points, half_width, chords", [
    ([(0, 0), (1, 0), (1.3, 1), (3, 1)], 0.2, 4),
    ([(0, 0), (2, 0), (1, 1), (3, 1)], 0.2, 4),
    ([(0, 0), (1, 0), (2, 1), (3, 1)], 0.0, 4),
    ([(0, 0), (1, 0), (2, 1), (3, 1)], 0.2, 0),
    ([(0, 0)], 0.2, 4),
])
def test_rounded_corner_rejects_bad_input(points, half_width, chords):
    with pytest.raises(ValueError):
        transmitter.rounded_points(points, half_width, chords)


def test_smooth_source_keeps_levels_and_edges(tmp_path):
    bits = transmitter.prbs7(127)
    text = transmitter.write_tx_spice(tmp_path / "tx.spice", bits, "B", smooth=True).read_text()
    assert "vsrcp" not in text and "esrcn srcn 0 srcp 0 -1" in text
    pairs = _table_pairs(text)
    assert np.all(np.diff(pairs[:, 0]) > 0)

    amplitude = transmitter.SWING_PPD / 2
    levels = transmitter.ffe_levels(bits, "B")
    centres = 1e-9 + (np.arange(bits.size) + 0.5) * UI
    assert np.interp(centres, pairs[:, 0], pairs[:, 1]) == pytest.approx(levels * amplitude, abs=1e-6)

    # first edge, 0 V to the first level
    edge = 1e-9
    fine = np.linspace(edge - UI / 2, edge + UI / 2, 20001)
    wave = np.interp(fine, pairs[:, 0], pairs[:, 1]) / (levels[0] * amplitude)
    rise = np.interp(0.8, wave, fine) - np.interp(0.2, wave, fine)
    assert rise == pytest.approx(transmitter.RISE_20_80, abs=0.01e-12)
    assert np.interp(0.5, wave, fine) == pytest.approx(edge, abs=0.01e-12)

    plain = _pwl_pairs(transmitter.write_tx_spice(tmp_path / "plain.spice", bits, "B").read_text(), "vsrcp")
    plain = np.array(plain)
    assert np.max(np.abs(np.interp(fine, plain[:, 0], plain[:, 1])
                         - np.interp(fine, pairs[:, 0], pairs[:, 1]))) < 0.05 * amplitude


def test_smooth_source_matches_pwl_in_ngspice(tmp_path):
    bits = np.array([0] * 20 + [1] * 20 + [0] * 8)
    outputs = {}
    for smooth in (False, True):
        name = "smooth" if smooth else "plain"
        transmitter.write_tx_spice(tmp_path / f"{name}.spice", bits, None, smooth=smooth)
        deck = tmp_path / f"{name}.cir"
        deck.write_text(f"""\
* transmitter into 50 ohm per leg
.include {name}.spice
xtx outp outn module_tx
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
tran 1p 26n 0 5p
linearize
wrdata {name}.txt v(outp) v(outn)
quit
.endc
.end
""")
        channel.run_ngspice(deck)
        t, volts = channel.read_wrdata(tmp_path / f"{name}.txt", 2)
        outputs[name] = (t, volts[:, 0] - volts[:, 1])

    t, plain = outputs["plain"]
    smooth = np.interp(t, *outputs["smooth"])
    assert np.max(np.abs(smooth - plain)) < 0.05 * transmitter.SWING_PPD
    low, high = np.interp(10e-9, t, smooth), np.interp(20e-9, t, smooth)
    assert high - low == pytest.approx(transmitter.SWING_PPD, rel=0.01)
    assert np.interp(25e-9, t, smooth) == pytest.approx(low, abs=1e-3)
    window = (t > 10.5e-9) & (t < 11.5e-9)
    assert _rise_time(t[window], smooth[window], low, high) == pytest.approx(
        _rise_time(t[window], plain[window], low, high), rel=0.02)
