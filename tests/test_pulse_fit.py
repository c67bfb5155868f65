# ------------------------------------------------------------------
# test_pulse_fit.py  pulse fit on synthetic linear systems
# ------------------------------------------------------------------
import numpy as np
import pytest

from benches import pulse_fit
from benches.pulse_fit import PulseFitError
from model import transmitter

UI = pulse_fit.UI
LAUNCH = 1e-9


def known_pulse(t):
    """Asymmetric pulse peaking 12.4 UI after launch, 0.3 V high, with a long tail."""
    x = t / UI - 12.4
    tail = np.where(x > 0, x ** 2 / (1 + x ** 2) * np.exp(-np.clip(x, 0, None) / 2), 0.0)
    return 0.3 * np.exp(-0.5 * (x / 0.7) ** 2) + 0.02 * tail


def synthetic_wave(bits, scale=1.0, offset=None, step=UI / 50):
    t = np.arange(0, LAUNCH + (bits.size + 2) * UI, step)
    pulse_t = np.arange(0, 40 * UI, UI / 256)
    v = pulse_fit.waveform(pulse_fit.from_pulse(pulse_t, scale * known_pulse(pulse_t)), bits, LAUNCH, t)
    if offset is not None:
        v += offset(t)
    return t, v


@pytest.fixture(scope="module")
def bits():
    return pulse_fit.prbs_bits()


def test_fit_recovers_known_pulse(bits):
    t, v = synthetic_wave(bits)
    fit = pulse_fit.fit_pulse(t, v, bits, LAUNCH, pulse_fit.fit_window())
    for row in fit.v:
        assert np.max(np.abs(row - known_pulse(fit.t))) < 1e-3
        assert fit.t[np.argmax(row)] == pytest.approx(12.4 * UI, abs=UI / 32)
    assert fit.residual_rms_mv < 0.5
    assert np.max(np.abs(fit.offset_v)) < 1e-3


def test_fit_scales_with_amplitude_and_sign(bits):
    t, v = synthetic_wave(bits, scale=2.0)
    fit = pulse_fit.fit_pulse(t, v, bits, LAUNCH, pulse_fit.fit_window())
    peak = known_pulse(fit.t).max()
    assert fit.v.max() == pytest.approx(2 * peak, rel=0.01)
    assert fit.v.min() > -0.1 * peak
    fit = pulse_fit.fit_pulse(t, -v, bits, LAUNCH, pulse_fit.fit_window())
    assert fit.v.min() == pytest.approx(-2 * peak, rel=0.01)


def test_offset_with_clock_phase_is_separated(bits):
    def notch(t):
        phase = np.mod((t - LAUNCH) / UI, 2.0)
        return -0.03 * np.exp(-0.5 * ((phase - 1.5) / 0.05) ** 2)
    t, v = synthetic_wave(bits, offset=notch)
    fit = pulse_fit.fit_pulse(t, v, bits, LAUNCH, pulse_fit.fit_window())
    assert np.max(np.abs(fit.v - known_pulse(fit.t))) < 2e-3
    assert fit.offset_v[1, 16] == pytest.approx(-0.03, abs=2e-3)
    assert fit.offset_v[0, 16] == pytest.approx(0.0, abs=2e-3)


def test_kick_on_odd_phase_only_is_fitted(bits):
    """A signal that shrinks by 20 % around the odd clock edge, as a kickback does."""
    t, v = synthetic_wave(bits)
    phase = np.mod((t - LAUNCH) / UI, 2.0)
    gain = 1 - 0.2 * np.exp(-0.5 * ((phase - 1.5) / 0.05) ** 2)
    fit = pulse_fit.fit_pulse(t, v * gain, bits, LAUNCH, pulse_fit.fit_window())
    assert fit.residual_rms_mv < 0.5
    odd_peak = np.interp(12.5 * UI, fit.t, fit.v[1])
    even_peak = np.interp(12.5 * UI, fit.t, fit.v[0])
    assert odd_peak == pytest.approx(0.8 * known_pulse(12.5 * UI), rel=0.01)
    assert even_peak == pytest.approx(known_pulse(12.5 * UI), rel=0.01)
    assert np.array_equal(fit.pulse(1.5)[1], fit.v[1])
    assert np.array_equal(fit.pulse(2.5)[1], fit.v[0])


def test_nonlinear_system_shows_residual(bits):
    t, v = synthetic_wave(bits)
    fit = pulse_fit.fit_pulse(t, 0.35 * np.tanh(v / 0.35), bits, LAUNCH, pulse_fit.fit_window())
    assert fit.residual_rms_mv > 2.0


def test_deterministic_eye_of_known_pulse(bits):
    pulse_t = np.arange(0, 40 * UI, UI / 256)
    pulse_v = known_pulse(pulse_t)
    start = LAUNCH + 100 * UI
    instants = pulse_fit.phase_instants(0.4, 1.4, start, start + 150 * UI)
    eye = pulse_fit.deterministic_eye(pulse_fit.from_pulse(pulse_t, pulse_v), bits, LAUNCH, instants)
    cursors = known_pulse((np.arange(40) + 0.4) * UI)
    main = cursors.max()
    isi = np.abs(cursors).sum() - main
    assert eye.height_mv <= 2 * main * 1e3 + 1e-6
    assert eye.height_mv >= 2 * (main - isi) * 1e3 - 1e-6
    assert 0.3 < eye.width_ui <= 1.0


def test_garbled_inputs_raise(bits):
    t, v = synthetic_wave(bits)
    window = pulse_fit.fit_window()
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(PulseFitError, match="finite"):
        pulse_fit.fit_pulse(t, bad, bits, LAUNCH, window)
    with pytest.raises(PulseFitError, match="equal length"):
        pulse_fit.fit_pulse(t, v[:-1], bits, LAUNCH, window)
    with pytest.raises(PulseFitError, match="0 and 1"):
        pulse_fit.fit_pulse(t, v, 2 * bits, LAUNCH, window)
    with pytest.raises(PulseFitError, match="history"):
        pulse_fit.fit_pulse(t, v, bits, LAUNCH, np.arange(10, 200))
    with pytest.raises(PulseFitError, match="past"):
        pulse_fit.fit_pulse(t, v, bits, LAUNCH, np.arange(60, bits.size + 5))
    with pytest.raises(PulseFitError, match="past the simulated"):
        pulse_fit.fit_pulse(t[: t.size // 2], v[: t.size // 2], bits, LAUNCH, window)


def test_constant_pattern_cannot_be_fitted():
    bits = np.ones(400, dtype=int)
    t, v = synthetic_wave(bits)
    with pytest.raises(PulseFitError, match="separate"):
        pulse_fit.fit_pulse(t, v, bits, LAUNCH, np.arange(60, 314))


def test_transmitter_scaling(tmp_path):
    path = tmp_path / "tx.spice"
    transmitter.write_tx_spice(path, transmitter.prbs7(40), "B")
    original = path.read_text()
    pulse_fit.scale_transmitter(path, 0.1)
    scaled = path.read_text()
    first = [line for line in original.splitlines() if line.startswith("+ ")][0].split()
    after = [line for line in scaled.splitlines() if line.startswith("+ ")][0].split()
    assert first[1] == after[1]
    assert float(after[4]) == pytest.approx(0.1 * float(first[4]))
    assert "ccplp padp outp 1e-07" in scaled


def test_code_levels():
    levels = pulse_fit.code_levels({"gdc": 6, "gdc2": 5, "dac": 40, "dac_range": 1})
    assert [levels[f"gdc{k}"] for k in range(4, -1, -1)] == [0, 0, 1, 1, 0]
    assert [levels[f"gdc2_{k}"] for k in range(2, -1, -1)] == [1, 0, 1]
    assert [levels[f"dac{k}"] for k in range(5, -1, -1)] == [1, 0, 1, 0, 0, 0]
    assert levels["range"] == 1 and levels["pd"] == 0
    with pytest.raises(PulseFitError, match="lack"):
        pulse_fit.code_levels({"gdc": 6, "gdc2": 5, "dlev_mv": 180.0})
    with pytest.raises(PulseFitError, match="out of range"):
        pulse_fit.code_levels({"gdc": 32, "gdc2": 5, "dac": 40, "dac_range": 0})


def test_offset_is_read_at_the_phase_of_its_parity():
    offsets = np.zeros((2, 32))
    offsets[1, 16] = -0.03
    offsets[1, 17] = -0.01
    fit = pulse_fit.PulseFit(np.arange(64) * UI / 32, np.zeros((2, 64)), offsets, 0.0, 0.0)
    assert fit.offset(1.5) == pytest.approx(-0.03)
    assert fit.offset(3.5 + 0.5 / 32) == pytest.approx(-0.02)
    assert fit.offset(0.5) == pytest.approx(0.0)
    assert fit.offset(1.0 - 1e-9) == pytest.approx(0.0, abs=1e-6)


def test_fitted_eye_with_stopped_clocks_reads_the_bench_phases(bits):
    pulse_t = np.arange(0, 40 * UI, UI / 256)
    fit = pulse_fit.from_pulse(pulse_t, known_pulse(pulse_t))
    wave = {"bits": bits}
    window = pulse_fit.fit_window()
    start = pulse_fit.TX_START_S + (window[0] + 20) * UI
    stop = pulse_fit.TX_START_S + window[-1] * UI
    instants = pulse_fit.phase_instants(0.4, 1.4, start, stop)
    expected = pulse_fit.deterministic_eye(fit, bits, pulse_fit.TX_START_S, instants)
    eye = pulse_fit.fitted_eye(fit, wave, 1.8, 0.4, 1.4, clocked=False)
    assert eye == expected
    assert eye.height_mv > 50 and eye.width_ui > 0.3


def test_fitted_eye_reads_the_clock_pins(bits):
    pulse_t = np.arange(0, 40 * UI, UI / 256)
    fit = pulse_fit.from_pulse(pulse_t, known_pulse(pulse_t))
    t = np.arange(0, pulse_fit.TX_START_S + bits.size * UI, 2e-12)
    phase = np.mod((t - pulse_fit.TX_START_S) / UI, 2.0)
    wave = {"bits": bits, "time": t,
            "v(clk)": np.where((phase > 0.4) & (phase < 1.4), 1.8, 0.0),
            "v(clkb)": np.where((phase > 1.4) | (phase < 0.4), 1.8, 0.0)}
    pins = pulse_fit.fitted_eye(fit, wave, 1.8, 0.0, 1.0, clocked=True)
    bench = pulse_fit.fitted_eye(fit, wave, 1.8, 0.4, 1.4, clocked=False)
    assert pins.height_mv == pytest.approx(bench.height_mv, abs=2.0)
    assert pins.width_ui == pytest.approx(bench.width_ui, abs=1 / 32)


def test_ngspice_run_reports_its_own_cpu_and_fails_loudly(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\ntran 1n 1u\nquit 0\n.endc\n.end\n")
    log, cpu_s = pulse_fit.run_ngspice(good)
    assert log.exists() and 0 <= cpu_s < 60
    bad = tmp_path / "bad.sp"
    bad.write_text("* broken\nv1 a 0 1\nx1 a b nosuch\n.control\ntran 1n 1u\nquit 0\n.endc\n.end\n")
    with pytest.raises(PulseFitError, match="failed"):
        pulse_fit.run_ngspice(bad)
    exit_code = tmp_path / "exit.sp"
    exit_code.write_text("* exit code\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n")
    with pytest.raises(PulseFitError, match="failed"):
        pulse_fit.run_ngspice(exit_code)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* empty\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PulseFitError, match="not on the path"):
        pulse_fit.run_ngspice(deck)


def test_deck_carries_the_preset(tmp_path):
    bits = transmitter.prbs7(40)
    codes = {"gdc": 6, "gdc2": 5, "dac": 40, "dac_range": 0}
    deck = pulse_fit.write_deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, codes, 1.8, bits,
                                0.5, 1.5, preset="A")
    assert "preset A" in deck.read_text().splitlines()[0]
    reference = tmp_path / "reference.spice"
    transmitter.write_tx_spice(reference, bits, "A", baud=pulse_fit.BAUD, start_ns=pulse_fit.TX_START_S * 1e9)
    body = (tmp_path / "tx.spice").read_text().splitlines()[3:]
    assert body and body == reference.read_text().splitlines()[3:]
