# ------------------------------------------------------------------
# test_channel.py  channel model, pulse response and netlist
# ------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from model import channel, transmitter

BAUD = 2e9
UI = 1 / BAUD


# ------------------------------------------------------------------
# Network
# ------------------------------------------------------------------

def test_insertion_loss_at_1ghz():
    assert channel.insertion_loss_db(1e9) == pytest.approx(14.0, abs=0.3)


def test_insertion_loss_shape():
    loss = channel.insertion_loss_db(np.array([0.5e9, 1e9, 2e9]))
    assert loss.shape == (3,)
    assert loss[0] < loss[1] < loss[2]
    assert loss[0] == pytest.approx(8.7, abs=0.5)


def test_network_ports_and_band():
    network = channel.channel_network()
    assert network.nports == 2
    assert network.f[0] == pytest.approx(10e6)
    assert network.f[-1] == pytest.approx(20e9)
    assert np.allclose(network.z0, 50.0)
    s = network.s
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])
    power = np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2
    assert np.all(power <= 1 + 1e-9)


def test_receive_pad_option():
    freq = np.array([3e9])
    with_pad = channel.channel_network(True, freq).s[0]
    without = channel.channel_network(False, freq).s[0]
    assert abs(with_pad[1, 1] - without[1, 1]) > 0.05
    assert channel.channel_network(False).nports == 2


def test_via_and_connector_reflect():
    network = channel.channel_network(False, np.linspace(0.5e9, 6e9, 200))
    assert np.max(np.abs(network.s[:, 0, 0])) > 0.3


def test_skin_effect_and_loss_tangent():
    r, l, g, c = channel.trace_rlgc(np.array([1e9, 4e9]))
    assert r[1] / r[0] == pytest.approx(2.0, rel=0.03)
    tangent = g / (2 * np.pi * np.array([1e9, 4e9]) * c)
    assert tangent[0] == pytest.approx(channel.TRACE_DF, rel=0.01)
    assert tangent[1] == pytest.approx(channel.TRACE_DF, rel=0.05)


def test_network_rejects_zero_frequency():
    with pytest.raises(ValueError):
        channel.channel_network(True, np.array([0.0, 1e9]))


# ------------------------------------------------------------------
# Response and pulse
# ------------------------------------------------------------------

def test_channel_response_is_half_s21():
    network = channel.channel_network(True, np.array([1e9]))
    response = channel.channel_response(np.array([1e9]))
    assert response[0] == pytest.approx(network.s[0, 1, 0] / 2, rel=1e-3)
    assert channel.channel_response(0.0) == 0
    with pytest.raises(ValueError):
        channel.channel_response(-1e9)


def test_pulse_area_and_delay():
    t, volts = channel.pulse_response(ui_count=64)
    assert t.size == 64 * 64
    assert t[1] - t[0] == pytest.approx(UI / 64)
    area = np.sum(volts) * (t[1] - t[0])
    expected = transmitter.SWING_PPD * UI * channel.dc_gain()
    assert area == pytest.approx(expected, rel=0.03)
    assert 7e-9 < t[np.argmax(volts)] < 9e-9


def test_preset_pulse():
    t, plain = channel.pulse_response()
    _, shaped = channel.pulse_response(preset="B")
    assert np.sum(shaped) / np.sum(plain) == pytest.approx(0.56, rel=0.01)
    main, samples = channel.cursors(t, shaped, BAUD, pre=2, post=2)
    assert samples[1] < 0 < samples[3] < samples[2]
    with pytest.raises(ValueError):
        channel.pulse_response(preset="nokit")


def test_half_speed_pulse_is_larger():
    _, full = channel.pulse_response(baud=2e9)
    _, half = channel.pulse_response(baud=1e9)
    assert np.max(half) > 1.3 * np.max(full)


# ------------------------------------------------------------------
# Cursor measurements
# ------------------------------------------------------------------

def _triangle(peak_time, height):
    t = np.arange(0, 20e-9, 5e-12)
    volts = height * np.clip(1 - np.abs(t - peak_time) / UI, 0, None)
    return t, volts


def test_cursors_known_answer():
    t, volts = _triangle(5e-9, 0.2)
    main, samples = channel.cursors(t, volts, BAUD, pre=1, post=1)
    assert main == pytest.approx(5e-9)
    assert samples == pytest.approx([0.0, 0.2, 0.0], abs=1e-9)
    _, shifted = channel.cursors(t, volts, BAUD, pre=1, post=1, main_time=4.75e-9)
    assert shifted == pytest.approx([0.0, 0.1, 0.1], abs=1e-9)


@pytest.mark.parametrize("change", ["length", "nan", "order", "negative", "window"])
def test_cursors_reject_bad_input(change):
    t, volts = _triangle(5e-9, 0.2)
    if change == "length":
        volts = volts[:-1]
    elif change == "nan":
        volts[10] = np.nan
    elif change == "order":
        t = t[::-1]
    elif change == "negative":
        volts = -volts
    with pytest.raises(ValueError):
        channel.cursors(t, volts, BAUD, pre=2, post=40 if change == "window" else 2)


def test_compare_cursors_picks_worst_in_both_orders():
    reference = np.array([0.0, 0.1, 1.0, 0.3, 0.1])
    early = reference + np.array([0.05, 0.0, 0.02, 0.0, 0.01])
    late = reference + np.array([0.01, 0.0, -0.02, 0.0, -0.05])
    assert channel.compare_cursors(reference, early) == pytest.approx((0.02, 0.05))
    assert channel.compare_cursors(reference, late) == pytest.approx((0.02, 0.05))


def test_compare_cursors_rejects_bad_input():
    with pytest.raises(ValueError):
        channel.compare_cursors([0, 0, 1.0], [0, 1.0])
    with pytest.raises(ValueError):
        channel.compare_cursors([0, 0, 0.0, 0.1], [0, 0, 0.0, 0.1])


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def test_read_wrdata_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, volts = channel.read_wrdata(path, 2)
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert volts[:, 1] == pytest.approx([2, 4, 6])


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-9 x 1e-9 4\n",
                                  "0 1 0 2\n1e-9 3 2e-9 4\n", "0 1\n1e-9 3\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "absent.txt", 1)


def test_run_ngspice_raises_on_bad_deck(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("* bad deck\nr1 a 0 1k\nxnone a 0 nokit\n.tran 1n 10n\n.end\n")
    with pytest.raises(RuntimeError):
        channel.run_ngspice(deck)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def test_fitted_trace_follows_rlgc():
    freq = np.array([0.1e9, 0.5e9, 1e9, 2e9])
    fitted = channel.fitted_trace_s21(freq)
    exact = channel._trace_network(freq).s[:, 1, 0]
    assert np.abs(20 * np.log10(np.abs(fitted / exact))) == pytest.approx(0, abs=0.05)
    assert np.abs(np.angle(fitted / exact, deg=True)) == pytest.approx(0, abs=2.0)


def test_netlist_contents():
    text = channel.spice_subcircuits()
    assert ".subckt channel_leg a b" in text
    assert ".subckt channel inp inn outp outn" in text
    for element in text.lower().split("\n"):
        assert not element.startswith(("o", "y", "p", "e", "g", "b", "h", "f"))
    assert "180f" not in text and "1.8e-13" not in text


def test_command_line_writes_netlist(tmp_path):
    path = tmp_path / "lane" / "channel.spice"
    subprocess.run([sys.executable, "-m", "model.channel", "--spice", str(path)],
                   check=True, capture_output=True)
    assert ".subckt channel inp inn outp outn" in path.read_text()


def test_ngspice_pulse_matches_fft(tmp_path):
    t_spice, v_spice = channel.simulate_pulse(tmp_path, ui_count=48)

    def transfer(freq):
        return channel.channel_network(True, freq).s[:, 1, 0] / 2

    t_fft, v_fft = channel.pulse_from_transfer(
        transfer, channel.dc_gain(), transmitter.SWING_PPD, ui_count=48)
    main, reference = channel.cursors(t_fft, v_fft, BAUD, pre=2, post=20)
    _, measured = channel.cursors(t_spice, v_spice, BAUD, pre=2, post=20, main_time=main)
    main_error, cursor_error = channel.compare_cursors(reference, measured)
    assert main_error < 0.03
    assert cursor_error < 0.02


def test_channel_floats_at_dc(tmp_path):
    # The receiver sets its own common mode through about 20 kohm, so every pin of the
    # channel must float at DC: 1 V through 1 Mohm into a pin must stay near 1 V.
    netlist = tmp_path / "channel.spice"
    channel.write_spice(netlist)
    deck = tmp_path / "float.cir"
    deck.write_text(f"""* channel common mode
.include {netlist}
xchannel inp inn outp outn channel
vbias bias 0 1
rp bias outp 1meg
rn bias inn 1meg
.control
op
print v(outp) v(inn) v(inp) v(outn)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines()
                  if line.startswith("v("))
    assert len(values) == 4, result.stdout[-2000:]
    for name, value in values.items():
        assert float(value) > 0.99, f"{name} pulled to {value} V at DC"


# ------------------------------------------------------------------
# receiver load
# ------------------------------------------------------------------

def test_load_of_the_model_pins_changes_nothing():
    freq = np.logspace(5, 10, 51)
    model_load = 1 / (1 / channel.PORT_IMPEDANCE + 2j * np.pi * freq * channel.RX_PAD_CAPACITANCE)
    assert np.allclose(channel.load_correction(freq, model_load), 1.0, atol=1e-12)


def test_resistive_load_scales_the_low_frequency_pins_as_a_divider():
    # at 100 kHz the legs are resistive: 50 ohm source, the trace's DC resistance, and the load
    series = channel.PORT_IMPEDANCE + channel.TRACE_R_DC * channel.TRACE_LENGTH
    freq = np.array([1e5])
    for load in (41.6, 58.3):
        expected = (load / (load + series)) / (channel.PORT_IMPEDANCE / (channel.PORT_IMPEDANCE + series))
        correction = channel.load_correction(freq, np.array([load + 0j]))
        assert abs(correction[0]) == pytest.approx(expected, rel=2e-3)
    low, high = (abs(channel.load_correction(freq, np.array([value + 0j]))[0]) for value in (41.6, 58.3))
    assert low < 1 < high


def test_garbled_load_raises():
    freq = np.logspace(5, 10, 11)
    with pytest.raises(ValueError):
        channel.loaded_response(freq, np.full(10, 50.0 + 0j))
    with pytest.raises(ValueError):
        channel.loaded_response(freq, np.full(11, np.nan + 0j))
    with pytest.raises(ValueError):
        channel.loaded_response(freq, np.full(11, -50.0 + 0j))
