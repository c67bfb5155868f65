# ------------------------------------------------------------------
# channel.py  host channel model, pulse response and netlist
# ------------------------------------------------------------------

import argparse
import functools
import re
import subprocess
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import least_squares
from skrf.media import DefinedGammaZ0, DistributedCircuit

from model import transmitter

# ------------------------------------------------------------------
# Physical description, one leg
# ------------------------------------------------------------------

SPEED_OF_LIGHT         = 299_792_458.0     # m/s
PORT_IMPEDANCE         = 50.0              # ohm
RX_PAD_CAPACITANCE     = 180e-15           # F, pad and ESD

# connector: edge finger, contact spring, body, host land
CONNECTOR_FINGER_CAP   = 0.12e-12          # F
CONNECTOR_INDUCTANCE   = 0.35e-9           # H
CONNECTOR_LENGTH       = 6.0e-3            # m
CONNECTOR_Z0           = 62.0              # ohm
CONNECTOR_DK           = 2.6
CONNECTOR_LAND_CAP     = 0.15e-12          # F, land and via top pad

# via: barrel down to the trace layer, stub on to the bottom layer
VIA_BARREL_LENGTH      = 1.0e-3            # m
VIA_STUB_LENGTH        = 3.0e-3            # m
VIA_Z0                 = 38.0              # ohm
VIA_DK                 = 4.0
VIA_PAD_CAP            = 50e-15            # F, inner pad at the trace layer

# trace: stripline, loss figures at REFERENCE_FREQUENCY
TRACE_LENGTH           = 1.15              # m
TRACE_Z0               = 50.0              # ohm
TRACE_DK               = 4.0
TRACE_DF               = 0.025
TRACE_R_DC             = 10.0              # ohm/m
TRACE_R_SKIN           = 88.0              # ohm/m
REFERENCE_FREQUENCY    = 1e9               # Hz

# Djordjevic-Sarkar band of the laminate
DIELECTRIC_LOW         = 1e3               # Hz
DIELECTRIC_HIGH        = 1e12              # Hz

NETWORK_FREQUENCY      = np.linspace(10e6, 20e9, 2000)

# ------------------------------------------------------------------
# Trace RLGC
# ------------------------------------------------------------------


def _dielectric_constants():
    span = np.log(DIELECTRIC_HIGH / DIELECTRIC_LOW)
    shape = np.log((DIELECTRIC_HIGH + 1j * REFERENCE_FREQUENCY)
                   / (DIELECTRIC_LOW + 1j * REFERENCE_FREQUENCY)) / span
    delta = -TRACE_DF * TRACE_DK / shape.imag
    high = TRACE_DK - delta * shape.real
    return high, delta


def permittivity(freq_hz):
    """Complex relative permittivity of the trace laminate."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    high, delta = _dielectric_constants()
    span = np.log(DIELECTRIC_HIGH / DIELECTRIC_LOW)
    shape = np.log((DIELECTRIC_HIGH + 1j * freq_hz)
                   / (DIELECTRIC_LOW + 1j * freq_hz)) / span
    return high + delta * shape


def _skin_corner():
    # Re sqrt(1 + jx) = ratio solved for x
    ratio = TRACE_R_SKIN / TRACE_R_DC
    x = np.sqrt((2 * ratio**2 - 1) ** 2 - 1)
    return REFERENCE_FREQUENCY / x


def internal_impedance(freq_hz):
    """Conductor impedance per metre, R_dc sqrt(1 + jf/f_skin)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    return TRACE_R_DC * np.sqrt(1 + 1j * freq_hz / _skin_corner())


def _external_lc():
    inductance = TRACE_Z0 * np.sqrt(TRACE_DK) / SPEED_OF_LIGHT
    capacitance = np.sqrt(TRACE_DK) / (SPEED_OF_LIGHT * TRACE_Z0)
    return inductance, capacitance


def trace_rlgc(freq_hz):
    """Per-metre R, L, G, C of the trace at freq_hz (> 0)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    omega = 2 * np.pi * freq_hz
    inductance, capacitance = _external_lc()
    internal = internal_impedance(freq_hz)
    eps = permittivity(freq_hz) / TRACE_DK
    r = internal.real
    l = inductance + internal.imag / omega
    g = -omega * capacitance * eps.imag
    c = capacitance * eps.real
    return r, l, g, c


# ------------------------------------------------------------------
# scikit-rf network
# ------------------------------------------------------------------


def _line_media(frequency, z0, dk):
    gamma = 1j * frequency.w * np.sqrt(dk) / SPEED_OF_LIGHT
    return DefinedGammaZ0(frequency, z0_port=PORT_IMPEDANCE, z0=z0, gamma=gamma)


def _leg(freq_hz, rx_pad=True, tx_pad=True, coupling=False):
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    if np.any(freq_hz <= 0):
        raise ValueError("network frequencies must be positive")
    frequency = rf.Frequency.from_f(freq_hz, unit="Hz")
    lumped = DefinedGammaZ0(frequency, z0_port=PORT_IMPEDANCE, z0=PORT_IMPEDANCE)
    connector = _line_media(frequency, CONNECTOR_Z0, CONNECTOR_DK)
    via = _line_media(frequency, VIA_Z0, VIA_DK)
    r, l, g, c = trace_rlgc(freq_hz)
    trace = DistributedCircuit(frequency, z0_port=PORT_IMPEDANCE, R=r, L=l, G=g, C=c)

    parts = []
    if tx_pad:
        parts.append(lumped.shunt_capacitor(transmitter.PAD_CAPACITANCE))
    if coupling:
        parts.append(lumped.capacitor(transmitter.COUPLING_CAPACITANCE))

    parts += [
        lumped.shunt_capacitor(CONNECTOR_FINGER_CAP),
        lumped.inductor(CONNECTOR_INDUCTANCE),
        connector.line(CONNECTOR_LENGTH, "m"),
        lumped.shunt_capacitor(CONNECTOR_LAND_CAP),
        via.line(VIA_BARREL_LENGTH, "m"),
        via.shunt_delay_open(VIA_STUB_LENGTH, "m"),
        lumped.shunt_capacitor(VIA_PAD_CAP),
        trace.line(TRACE_LENGTH, "m"),
    ]

    if rx_pad:
        parts.append(lumped.shunt_capacitor(RX_PAD_CAPACITANCE))
    return rf.network.cascade_list(parts)


def channel_network(rx_pad=True, freq_hz=None):
    """One leg as a 50 ohm 2-port, transmit pad included."""
    if freq_hz is None:
        freq_hz = NETWORK_FREQUENCY
    network = _leg(freq_hz, rx_pad=rx_pad)
    network.name = "channel" if rx_pad else "channel_no_rx_pad"
    return network


def insertion_loss_db(freq_hz):
    """Insertion loss between 50 ohm ports with both pads."""
    scalar = np.ndim(freq_hz) == 0
    s21 = _leg(freq_hz).s[:, 1, 0]
    loss = -20 * np.log10(np.abs(s21))
    return float(loss[0]) if scalar else loss


def channel_response(freq_hz):
    """Receive-pin voltage over open-circuit source voltage, per leg."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    if np.any(freq_hz < 0):
        raise ValueError("frequencies must not be negative")
    flat = np.atleast_1d(freq_hz).ravel()
    response = np.zeros(flat.shape, dtype=complex)
    positive = flat > 0
    if np.any(positive):
        network = _leg(flat[positive], coupling=True)
        response[positive] = network.s[:, 1, 0] / 2
    return response.reshape(freq_hz.shape) if freq_hz.ndim else response[0]


def dc_gain():
    """Low-frequency leg gain with the coupling capacitor taken as short."""
    series = TRACE_R_DC * TRACE_LENGTH
    return PORT_IMPEDANCE / (2 * PORT_IMPEDANCE + series)


# ------------------------------------------------------------------
# Receiver load
# ------------------------------------------------------------------


def loaded_response(freq_hz, load_ohm):
    """Receive-pin voltage over open-circuit source voltage, per leg, into a load of its own.

    load_ohm is the receiver's input impedance per leg at each frequency, with its pad,
    so the channel is taken without the receive pad. The source is the module's 50 ohm.
    """
    freq = np.asarray(freq_hz, dtype=float)
    load = np.asarray(load_ohm, dtype=complex)
    if freq.ndim != 1 or freq.shape != load.shape or freq.size == 0:
        raise ValueError("frequencies and loads must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(load))):
        raise ValueError("frequencies and loads must be finite")
    if np.any(freq <= 0) or np.any(load.real <= 0):
        raise ValueError("frequencies must be positive and loads passive")
    network = _leg(freq, rx_pad=False, coupling=True)
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    reflection = (load - PORT_IMPEDANCE) / (load + PORT_IMPEDANCE)
    return s21 * (1 + reflection) / (1 - s22 * reflection) / 2


def load_correction(freq_hz, load_ohm):
    """Pin voltage into the receiver's own load over that into the channel model's 50 ohm and pad."""
    freq = np.asarray(freq_hz, dtype=float)
    return loaded_response(freq, load_ohm) / channel_response(freq)


# ------------------------------------------------------------------
# Pulse response by FFT
# ------------------------------------------------------------------

MINIMUM_PERIOD = 128e-9    # s, FFT period, longer than the channel's tail


def pulse_from_transfer(transfer, low_gain, amplitude, taps=(1.0,),
                        first_offset=0, baud=2e9, samples_per_ui=64,
                        rise_ps=transmitter.RISE_20_80 * 1e12, ui_count=64):
    """Response to a tapped one-UI pulse with linear edges.

    Tap k is launched at (first_offset + k) UI, edges are centred on UI
    boundaries and rise_ps is the 20-80 % time. transfer(f) gives the
    output over source voltage for f > 0 and low_gain is used at DC.
    """
    if samples_per_ui < 4 or ui_count < 1 or baud <= 0:
        raise ValueError("need samples_per_ui >= 4, ui_count >= 1, baud > 0")
    ui = 1.0 / baud
    step = ui / samples_per_ui
    period_ui = max(ui_count, int(np.ceil(MINIMUM_PERIOD / ui)))
    count = period_ui * samples_per_ui
    freq = np.fft.rfftfreq(count, step)

    ramp = rise_ps * 1e-12 * transmitter.RAMP_PER_RISE
    source = ui * np.sinc(freq * ui) * np.exp(-1j * np.pi * freq * ui)
    source *= np.sinc(freq * ramp)
    source *= sum(tap * np.exp(-2j * np.pi * freq * (first_offset + k) * ui)
                  for k, tap in enumerate(taps))

    gain = np.empty(freq.size, dtype=complex)
    gain[0] = low_gain
    gain[1:] = transfer(freq[1:])
    volts = amplitude * np.fft.irfft(source * gain, count) / step

    keep = ui_count * samples_per_ui
    return np.arange(keep) * step, volts[:keep]


def pulse_response(baud=2e9, samples_per_ui=64, preset=None,
                   rise_ps=transmitter.RISE_20_80 * 1e12, ui_count=64):
    """Differential pulse response at the receive pins.

    One UI of the module transmitter at full swing. The main tap is
    launched from t = 0 to one UI, and the preset's pre-cursor taps
    before it.
    """
    taps = transmitter.preset_taps(preset)
    first = transmitter.TAP_OFFSETS[0]

    # The coupling corner (16 kHz) lies far below the first FFT bin, so
    # the DC bin takes the gain with the capacitor shorted, as a pulse
    # sees it over the window.
    return pulse_from_transfer(channel_response, dc_gain(), transmitter.SWING_PPD,
                               taps, first, baud, samples_per_ui, rise_ps, ui_count)


def cursors(t, volts, baud, pre=2, post=8, main_time=None):
    """Main cursor time and samples at -pre..post UI around it.

    The main cursor is the peak unless main_time is given.
    """
    t = np.asarray(t, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if t.ndim != 1 or t.shape != volts.shape or t.size < 8:
        raise ValueError("time and voltage must be 1-D arrays of equal length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(volts)):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if np.max(volts) <= 0:
        raise ValueError("no positive pulse in waveform")

    ui = 1.0 / baud
    main = t[np.argmax(volts)] if main_time is None else float(main_time)
    times = main + np.arange(-pre, post + 1) * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursor window runs off the waveform")
    return main, np.interp(times, t, volts)


def compare_cursors(reference, measured, pre=2):
    """Main-cursor error and worst other-cursor error, both over the
    reference main cursor."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or reference.ndim != 1 or reference.size <= pre:
        raise ValueError("cursor sets must be 1-D and of equal length")
    main = reference[pre]
    if not np.isfinite(main) or main <= 0:
        raise ValueError("reference main cursor must be positive")
    error = np.abs(measured - reference) / main
    others = np.delete(error, pre)
    worst = float(np.max(others)) if others.size else 0.0
    return float(error[pre]), worst


# ------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------

# The trace is fitted as a lossless T line carrying the delay, behind a
# cascade of constant-resistance bridged-T sections. Each section gives
# (1 + s/z) / (1 + s/p) with z >= p and is exactly 50 ohm at both ports,
# so the cascade keeps the trace matched. A lumped RLGC ladder was not
# used, because its periodic loading forms a stop band at the frequency
# where one segment is half a wavelength.
FIT_POLES            = np.logspace(6.5, 11.0, 19)   # Hz, four a decade
FIT_BAND             = (5e6, 12e9)                  # Hz
FIT_POINTS           = 800
FIT_FLOOR            = 1e-3                         # weight floor on |S21|
FIT_WEIGHT_UI        = 500e-12                      # s, pulse whose spectrum weights the fit
SHELF_LIMIT          = 20.0                         # largest ln(z/p)
SECTION_MINIMUM      = 1e-3                         # smaller ln(z/p) is dropped
ZERO_LIMIT           = 200e9                        # Hz, higher zeros are dropped
LADDER_SECTION_DELAY = 4e-12                        # s, longest LC section


def _trace_network(freq_hz):
    frequency = rf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="Hz")
    r, l, g, c = trace_rlgc(frequency.f)
    media = DistributedCircuit(frequency, z0_port=PORT_IMPEDANCE, R=r, L=l, G=g, C=c)
    return media.line(TRACE_LENGTH, "m")


def _high_frequency_delay():
    inductance, capacitance = _external_lc()
    high, _ = _dielectric_constants()
    return TRACE_LENGTH * np.sqrt(inductance * capacitance * high / TRACE_DK)


@functools.lru_cache(maxsize=1)
def fit_trace():
    """Delay, DC attenuation and section zeros of the trace fit.

    Returns (delay_s, attenuation, poles_hz, zeros_hz). The fit is made
    on the log of S21 with the delay removed, weighted by |S21| times the
    spectrum of a 500 ps pulse.
    """
    freq = np.linspace(*FIT_BAND, FIT_POINTS)
    s21 = _trace_network(freq).s[:, 1, 0]
    base_delay = _high_frequency_delay()
    target = np.log(np.abs(s21)) + 1j * np.unwrap(
        np.angle(s21 * np.exp(2j * np.pi * freq * base_delay)))
    attenuation = 2 * PORT_IMPEDANCE / (2 * PORT_IMPEDANCE + TRACE_R_DC * TRACE_LENGTH)
    weight = np.maximum(np.abs(s21), FIT_FLOOR) * np.maximum(
        np.abs(np.sinc(freq * FIT_WEIGHT_UI)), 0.1)

    def model(params, f):
        zeros = FIT_POLES * np.exp(params[:-1])
        shelves = np.sum(np.log1p(1j * f[:, None] / zeros)
                         - np.log1p(1j * f[:, None] / FIT_POLES), axis=1)
        return np.log(attenuation) + shelves - 2j * np.pi * f * params[-1] * 1e-12

    def residual(params):
        error = (model(params, freq) - target) * weight
        return np.concatenate([error.real, error.imag])

    def jacobian(params):
        ratio = 1j * freq[:, None] / (FIT_POLES * np.exp(params[:-1]))
        columns = np.hstack([-ratio / (1 + ratio),
                             -2j * np.pi * freq[:, None] * 1e-12]) * weight[:, None]
        return np.vstack([columns.real, columns.imag])

    # start from the loss that falls between neighbouring poles
    corners = np.append(FIT_POLES, FIT_POLES[-1] ** 2 / FIT_POLES[-2])
    steps = -np.diff(np.log(np.abs(_trace_network(corners).s[:, 1, 0])))
    start = np.append(np.clip(steps, 1e-3, 0.9 * SHELF_LIMIT), 250.0)
    lower = np.append(np.zeros(FIT_POLES.size), -2000.0)
    upper = np.append(np.full(FIT_POLES.size, SHELF_LIMIT), 2000.0)

    # The iterative trust-region solver is used because the exact one
    # calls LAPACK, which slows down a hundredfold when a multi-threaded
    # BLAS shares a loaded machine.
    result = least_squares(residual, start, jac=jacobian, bounds=(lower, upper),
                           tr_solver="lsmr", xtol=1e-10, ftol=1e-12)
    if not result.success:
        raise RuntimeError(f"trace fit failed: {result.message}")

    delay = base_delay + result.x[-1] * 1e-12
    zeros = FIT_POLES * np.exp(result.x[:-1])
    return delay, attenuation, FIT_POLES.copy(), zeros


def _sections():
    # A zero far above the band would need a shunt resistor of a few
    # milliohms, whose stiff RC mode rings under trapezoidal integration
    # and can diverge. Such sections are built as plain poles instead.
    _, _, poles, zeros = fit_trace()
    kept = np.log(zeros / poles) >= SECTION_MINIMUM
    return [(pole, zero if zero <= ZERO_LIMIT else np.inf)
            for pole, zero in zip(poles[kept], zeros[kept])]


def fitted_trace_s21(freq_hz):
    """S21 of the fitted trace as the netlist realises it."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    delay, attenuation, _, _ = fit_trace()
    response = attenuation * np.exp(-2j * np.pi * freq_hz * delay)
    for pole, zero in _sections():
        response = response * (1 + 1j * freq_hz / zero) / (1 + 1j * freq_hz / pole)
    return response


# A trace has no conductance to ground at DC. The matched attenuator that stands for its DC
# resistance would put 50 ohm from each pin to ground and pull the receiver's common mode,
# so its shunt arm is blocked below the band of the fit.
DC_BLOCK_CAPACITANCE = 1e-6    # F, 0.16 ohm at 1 MHz


def _trace_elements():
    delay, attenuation, _, _ = fit_trace()
    r0 = PORT_IMPEDANCE
    bridge = r0 * (1 / attenuation - 1)
    rows = [
        "* trace, DC resistance",
        f"rarm0a inner mid0 {r0:g}",
        f"rarm0b mid0 q1 {r0:g}",
        f"rbridge0 inner q1 {bridge:.6g}",
        f"rshunt0 mid0 tail0 {r0**2 / bridge:.6g}",
        f"cblock0 tail0 0 {DC_BLOCK_CAPACITANCE:g}",
        "",
        "* trace, loss sections",
    ]
    node = "q1"
    for index, (pole, zero) in enumerate(_sections(), start=1):
        after = f"q{index + 1}"
        rows += [
            f"rarm{index}a {node} mid{index} {r0:g}",
            f"rarm{index}b mid{index} {after} {r0:g}",
        ]
        if np.isfinite(zero):
            resistance = r0 * (zero / pole - 1)
            inductance = resistance / (2 * np.pi * zero)
            rows += [
                f"rbridge{index} {node} {after} {resistance:.6g}",
                f"lbridge{index} {node} {after} {inductance:.6g}",
                f"rshunt{index} mid{index} tail{index} {r0**2 / resistance:.6g}",
                f"cshunt{index} tail{index} 0 {inductance / r0**2:.6g}",
            ]
        else:
            inductance = r0 / (2 * np.pi * pole)
            rows += [
                f"lbridge{index} {node} {after} {inductance:.6g}",
                f"cshunt{index} mid{index} 0 {inductance / r0**2:.6g}",
            ]
        node = after

    rows += [
        "",
        "* trace, delay",
        f"ttrace {node} 0 b 0 z0={r0:g} td={delay:.6g} rel=10",
    ]
    return "\n".join(rows)


def _ladder(name, start, end, z0, delay):
    # Short lines are built as LC pi sections. A lossless T line would
    # need every time step below its own delay (7 ps for the barrel) or
    # the transient diverges.
    count = max(1, int(np.ceil(delay / LADDER_SECTION_DELAY)))
    inductance = z0 * delay / count
    capacitance = delay / (z0 * count)
    nodes = [start] + [f"{name}{index}" for index in range(1, count)] + [end]
    rows = []
    for index in range(count):
        rows.append(f"l{name}{index} {nodes[index]} {nodes[index + 1]} {inductance:.6g}")
    for index, node in enumerate(nodes):
        share = 0.5 if index in (0, count) else 1.0
        rows.append(f"c{name}{index} {node} 0 {capacitance * share:.6g}")
    return "\n".join(rows)


def spice_subcircuits(name="channel.spice"):
    """Netlist text of `channel_leg a b` and `channel inp inn outp outn`."""
    stub_delay = VIA_STUB_LENGTH * np.sqrt(VIA_DK) / SPEED_OF_LIGHT
    barrel_delay = VIA_BARREL_LENGTH * np.sqrt(VIA_DK) / SPEED_OF_LIGHT
    body_delay = CONNECTOR_LENGTH * np.sqrt(CONNECTOR_DK) / SPEED_OF_LIGHT
    return f"""\
* ------------------------------------------------------------------
* {name}  host channel, two uncoupled legs
* ------------------------------------------------------------------
* Insertion loss {insertion_loss_db(1e9):.2f} dB at 1 GHz with both 180 fF pads.
* Neither pad is included. The transmit pad is in module_tx and the
* receive pad is the rx_pad block.

.subckt channel_leg a b

* connector
cfinger a 0 {CONNECTOR_FINGER_CAP:.6g}
lcontact a body {CONNECTOR_INDUCTANCE:.6g}
{_ladder("body", "body", "land", CONNECTOR_Z0, body_delay)}
cland land 0 {CONNECTOR_LAND_CAP:.6g}

* via barrel
{_ladder("barrel", "land", "inner", VIA_Z0, barrel_delay)}
cinner inner 0 {VIA_PAD_CAP:.6g}

* via stub, open at the bottom layer
{_ladder("stub", "inner", "stubend", VIA_Z0, stub_delay)}

{_trace_elements()}

.ends channel_leg

.subckt channel inp inn outp outn
xlegp inp outp channel_leg
xlegn inn outn channel_leg
.ends channel
"""


def write_spice(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_subcircuits(path.name))
    return path


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------


def run_ngspice(deck, timeout=300):
    """Run a deck in batch mode and raise on any failure."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    failed = re.search(r"^\s*error|timestep too small|singular matrix", log,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-3000:]}")
    return log


def read_wrdata(path, signals):
    """Time and signal columns from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    if not path.read_text().strip():
        raise ValueError(f"empty wrdata file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ValueError(f"unreadable wrdata file {path}") from problem
    if table.shape[0] < 2 or table.shape[1] != 2 * signals:
        raise ValueError(f"{path} holds {table.shape} values, expected {signals} signals")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path} columns do not share one time axis")
    return time, table[:, 1::2]


def simulate_pulse(workdir, baud=2e9, rise_ps=transmitter.RISE_20_80 * 1e12,
                   ui_count=64):
    """ngspice pulse response of the channel subcircuit.

    One UI of full swing from 50 ohm sources through both pads into
    50 ohm loads, no coupling capacitors. Time zero is the pulse's
    leading edge as in pulse_from_transfer.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spice(workdir / "channel.spice")

    ui = 1.0 / baud
    ramp = rise_ps * 1e-12 * transmitter.RAMP_PER_RISE
    offset = 1e-9
    amplitude = transmitter.SWING_PPD / 2
    corners = [(0.0, 0.0), (offset - ramp / 2, 0.0), (offset + ramp / 2, 1.0),
               (offset + ui - ramp / 2, 1.0), (offset + ui + ramp / 2, 0.0)]
    pwl_p = " ".join(f"{time:.6g} {value * amplitude:.6g}" for time, value in corners)
    pwl_n = " ".join(f"{time:.6g} {-value * amplitude:.6g}" for time, value in corners)
    stop = offset + ui_count * ui
    pad = transmitter.PAD_CAPACITANCE

    deck = workdir / "pulse.cir"
    deck.write_text(f"""\
* channel pulse response
.include channel.spice
vsrcp srcp 0 pwl({pwl_p})
vsrcn srcn 0 pwl({pwl_n})
rsrcp srcp inp {PORT_IMPEDANCE:g}
rsrcn srcn inn {PORT_IMPEDANCE:g}
ctxp inp 0 {pad:g}
ctxn inn 0 {pad:g}
xchannel inp inn outp outn channel
crxp outp 0 {RX_PAD_CAPACITANCE:g}
crxn outn 0 {RX_PAD_CAPACITANCE:g}
rloadp outp 0 {PORT_IMPEDANCE:g}
rloadn outn 0 {PORT_IMPEDANCE:g}
.control
set num_threads=1
set wr_singlescale=false
tran 2p {stop:.6g} 0 10p
linearize
wrdata pulse.txt v(outp) v(outn)
quit
.endc
.end
""")
    run_ngspice(deck)
    time, volts = read_wrdata(workdir / "pulse.txt", 2)
    return time - offset, volts[:, 0] - volts[:, 1]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel model and netlist.")
    parser.add_argument("--spice", help="write the channel subcircuits here")
    args = parser.parse_args(argv)

    if args.spice:
        write_spice(args.spice)
    for freq in (0.5e9, 1e9, 2e9):
        print(f"insertion_loss_{freq / 1e9:g}GHz = {insertion_loss_db(freq):.3f}")


if __name__ == "__main__":
    main()
