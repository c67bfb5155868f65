# ------------------------------------------------------------------
# pulse_fit.py  front-end pulse response fitted to a transient
# ------------------------------------------------------------------
"""Pulse response at the slicer inputs, fitted by least squares to a transistor transient.

The front end (pads to shelf output, threshold ladder and the three slicers) carries
two periods of PRBS7 from the module transmitter through the channel at the trained
codes. The slicers are clocked by bench sources at the trained interpolator phase, so
the fit holds the CTLE's large-signal gain and the slicers' kickback that the AC
response leaves out.
"""
import argparse
import json
import math
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, transmitter        # noqa: E402
from model import channel as channel_model    # noqa: E402
from benches import aperture                  # noqa: E402
from benches.environment import bench_environment  # noqa: E402
from benches.spice import run_timed  # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
BAUD              = 2e9
UI                = 1 / BAUD
PRESET            = "B"
PRBS7_PERIOD      = 127
SETTLE_BITS       = 60          # lets the AC coupling and the CTLE common mode settle
TAIL_BITS         = 8
SPAN_UI           = 40          # cursors fitted, from launch; the channel alone delays about 16 UI
SAMPLES_PER_UI    = 32
TX_START_S        = 1e-9
STEP_PS           = 2
MAX_STEP_PS       = 10          # 5 ps took 615 CPU-s at tt against 395 and moved the eye by 0.4 mV
CLOCK_OHMS        = 100.0
CLOCK_LAG_S       = 15e-12      # source to slicer pins through CLOCK_OHMS and three slicers
NGSPICE_TIMEOUT_S = 1800

PROBES = ("v(slp)", "v(sln)", "v(clk)", "v(clkb)", "v(padp)", "v(padn)")


class PulseFitError(RuntimeError):
    pass


class PulseFit(NamedTuple):
    t: np.ndarray            # s from the launch of the symbol, SAMPLES_PER_UI points a UI
    v: np.ndarray            # V at the slicer inputs for one symbol of +1, one row a parity
    offset_v: np.ndarray     # V independent of the data, one row a parity
    residual_rms_mv: float
    residual_max_mv: float
    cpu_s: float = 0.0

    def pulse(self, phase_ui):
        """The pulse that samples at this phase (UI after the launch of bit 0) see."""
        return self.t, self.v[int(math.floor(phase_ui)) % 2]

    def offset(self, phase_ui):
        """Data-independent part of the slicer input at this phase, in V."""
        row = np.asarray(self.offset_v[int(math.floor(phase_ui)) % 2], dtype=float)
        position = (phase_ui % 1.0) * row.size
        return float(np.interp(position, np.arange(row.size + 1), np.append(row, row[0])))


class FittedFrontEnd(NamedTuple):
    fit: PulseFit
    eye: measure.Eye         # deterministic eye at the slicer clock pins
    even_phase_ui: float     # rising edges of clk and clkb, UI after a launch
    odd_phase_ui: float


# ------------------------------------------------------------------
# fit
# ------------------------------------------------------------------
# The slicer clocks repeat every 2 UI and kick the inputs differently on the even and odd
# phase, because clk carries two slicers and clkb one. The system is therefore fitted as
# periodically time-varying, with one set of cursors for samples in even and in odd UIs.

def symbols_of(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise PulseFitError("bits must be a 1-D sequence of 0 and 1")
    return 2.0 * bits - 1.0


def fit_pulse(t, v, bits, first_launch_s, fit_bits, ui_s=UI, span_ui=SPAN_UI,
              samples_per_ui=SAMPLES_PER_UI):
    """Least-squares cursors of a system driven by +-1 symbols, on a phase grid of 2 UI.

    Bit k is launched at first_launch_s + k UI. At every phase of the grid the samples
    (n + phase) UI after the launch of bit n, for n in fit_bits of one parity, are fitted
    to a constant plus the cursors 0 to span_ui - 1 of the preceding symbols.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise PulseFitError("slicer input must be two 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise PulseFitError("slicer input must be finite with increasing time")
    symbols = symbols_of(bits)
    first, last = int(fit_bits[0]), int(fit_bits[-1])
    if first < span_ui - 1:
        raise PulseFitError(f"fit starts at bit {first}, before {span_ui - 1} bits of history")
    if last >= symbols.size:
        raise PulseFitError(f"fit ends at bit {last}, past the {symbols.size} bits sent")
    if (last - first + 1) // 2 < 2 * (span_ui + 1):
        raise PulseFitError(f"{last - first + 1} bits fitted for {span_ui + 1} unknowns a phase")

    pulse = np.empty((2, span_ui, samples_per_ui))
    offsets = np.empty((2, samples_per_ui))
    residuals = []
    for parity in (0, 1):
        rows = np.arange(first, last + 1)
        rows = rows[rows % 2 == parity]
        matrix = np.empty((rows.size, span_ui + 1))
        matrix[:, 0] = 1.0
        for cursor in range(span_ui):
            matrix[:, cursor + 1] = symbols[rows - cursor]
        if np.linalg.matrix_rank(matrix) < span_ui + 1:
            raise PulseFitError("bit pattern does not separate the cursors")
        for index in range(samples_per_ui):
            times = first_launch_s + (rows + index / samples_per_ui) * ui_s
            if times[0] < t[0] or times[-1] > t[-1]:
                raise PulseFitError("fitted bits run past the simulated waveform")
            values = np.interp(times, t, v)
            solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
            offsets[parity, index] = solution[0]
            pulse[parity, :, index] = solution[1:]
            residuals.append(values - matrix @ solution)
    residuals = np.concatenate(residuals)
    grid = np.arange(span_ui * samples_per_ui) * ui_s / samples_per_ui
    return PulseFit(grid, pulse.reshape(2, -1), offsets,
                    float(np.sqrt(np.mean(residuals ** 2)) * 1e3),
                    float(np.max(np.abs(residuals)) * 1e3))


def waveform(fit, bits, first_launch_s, times, ui_s=UI):
    """Superposed response to the bits at the given times, offsets included."""
    symbols = symbols_of(bits)
    times = np.asarray(times, dtype=float)
    position = (times - first_launch_s) / ui_s
    parity = np.floor(position).astype(int) % 2
    values = np.zeros(times.size)
    for row in (0, 1):
        chosen = parity == row
        for k, symbol in enumerate(symbols):
            values[chosen] += symbol * np.interp(times[chosen] - first_launch_s - k * ui_s,
                                                 fit.t, fit.v[row], left=0.0, right=0.0)
        offset = np.asarray(fit.offset_v[row], dtype=float)
        phase = np.mod(position[chosen], 1.0) * offset.size
        values[chosen] += np.interp(phase, np.arange(offset.size + 1), np.append(offset, offset[0]))
    return values


def from_pulse(pulse_t, pulse_v, samples_per_ui=SAMPLES_PER_UI):
    """A time-invariant pulse, such as the AC model's, in the form of a fit."""
    pulse_t = np.asarray(pulse_t, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    return PulseFit(pulse_t, np.stack([pulse_v, pulse_v]), np.zeros((2, samples_per_ui)), 0.0, 0.0)


def deterministic_eye(fit, bits, first_launch_s, instants, ui_s=UI, threshold_mv=30.0):
    """Eye of the superposed waveform at the slicer instants, even slicer first.

    The bit expected at an instant is the one whose largest cursor it samples.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size < 4 or instants.size % 2:
        raise PulseFitError("need an even number of at least four instants")
    step = ui_s / measure.EYE_STEPS_PER_UI
    grid = np.arange(instants.min() - ui_s, instants.max() + ui_s, step)
    values = waveform(fit, bits, first_launch_s, grid, ui_s)

    after_launch = (instants - first_launch_s) / ui_s
    expected = np.empty(instants.size, dtype=int)
    bits = np.asarray(bits)
    for index, position in enumerate(after_launch):
        pulse_t, pulse_v = fit.pulse(position)
        phase = position % 1.0
        cursors = np.interp((np.arange(int(pulse_t[-1] / ui_s) + 1) + phase) * ui_s, pulse_t, pulse_v)
        launch = int(round(position - phase)) - int(np.argmax(cursors))
        if not 0 <= launch < bits.size:
            raise PulseFitError(f"instant {instants[index]:.4g} s samples no bit that was sent")
        expected[index] = bits[launch]
    return measure.eye(grid, values, ui_s, instants, expected, threshold_mv)


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def bus(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_levels(codes):
    """Source levels of the CTLE and DAC codes, in units of vdd."""
    try:
        gdc, gdc2 = int(codes["gdc"]), int(codes["gdc2"])
        dac, use_range = int(codes["dac"]), int(codes["dac_range"])
    except KeyError as error:
        raise PulseFitError(f"codes lack {error}") from None
    if not (0 <= gdc < 32 and 0 <= gdc2 < 8 and 0 <= dac < 64 and use_range in (0, 1)):
        raise PulseFitError(f"codes out of range: {codes}")
    levels = {}
    levels.update(zip(["gdc4", "gdc3", "gdc2", "gdc1", "gdc0"], bus(gdc, 5)))
    levels.update(zip(["gdc2_2", "gdc2_1", "gdc2_0"], bus(gdc2, 3)))
    levels.update(zip([f"dac{k}" for k in range(5, -1, -1)], bus(dac, 6)))
    levels.update({"range": use_range, "half": 0, "pd": 0})
    return levels


def scale_transmitter(path, scale):
    """Scale the PWL levels of a written module transmitter."""
    if scale == 1.0:
        return
    text = pathlib.Path(path).read_text()
    pair = re.compile(r"(\d[\d.]*p) (-?[\d.eE+-]+)")
    lines = [pair.sub(lambda match: f"{match.group(1)} {float(match.group(2)) * scale:.6g}", line)
             if line.startswith("+ ") else line for line in text.splitlines()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def clock_instants(phase_ui, count):
    """Rising edges of one slicer clock, phase_ui after the launch of bit 0, modulo 2 UI."""
    return TX_START_S + (np.mod(phase_ui, 2.0) + 2 * np.arange(count)) * UI


def write_deck(header, netlist, workdir, codes, vdd, bits, even_phase_ui, odd_phase_ui,
               clocked=True, scale=1.0, clock_rise_s=aperture.CLOCK_RISE_S, preset=PRESET):
    workdir = pathlib.Path(workdir)
    tx_path, channel_path = workdir / "tx.spice", workdir / "channel.spice"
    transmitter.write_tx_spice(tx_path, bits, preset, baud=BAUD, start_ns=TX_START_S * 1e9)
    scale_transmitter(tx_path, scale)
    channel_model.write_spice(channel_path)
    stop = TX_START_S + (len(bits) + 1) * UI
    edges = int(stop / (2 * UI)) + 1
    if clocked:
        # sources lead by the RC lag so that the pins cross half vdd at the trained phase
        first_even = clock_instants(even_phase_ui, 1)[0] - CLOCK_LAG_S
        first_odd = clock_instants(odd_phase_ui, 1)[0] - CLOCK_LAG_S
        clock = aperture.clock_pwl(first_even, False, vdd, edges, clock_rise_s)
        clockb = aperture.clock_pwl(first_odd, False, vdd, edges, clock_rise_s)
    else:
        clock = clockb = "0"
    levels = code_levels(codes)
    code_lines = "\n".join(f"v_{name} {name} 0 {vdd * level:g}" for name, level in levels.items())
    state = "running" if clocked else "held low"
    text = f"""* front end and slicers, PRBS7 at 2 GBd, preset {preset}, scale {scale:g}, clocks {state}
.include {header}
.include {netlist}
.include {channel_path}
.include {tx_path}

* supply and bias
v_vdd vdd 0 {vdd:g}
i_ref vdd iref 100u
r_ref vdd iref 1meg

* transmitter and channel
xtx txp txn module_tx
xchannel txp txn padp padn channel

* trained codes
{code_lines}

* front end
xpadp  padp inp vdd 0 rx_pad
xpadn  padn inn vdd 0 rx_pad
xterm  inp inn vcm vdd 0 rx_term
xbias  iref pd nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias
xpeak  inp inn midp midn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias_ctle vdd 0 ctle_peak
xshelf midp midn slp sln gdc2_2 gdc2_1 gdc2_0 half pd nbias_ctle vdd 0 ctle_shelf
c_nbias_clk nbias_clk 0 100f

* slicers and threshold ladder
xeven  slp sln clk de deb vdd 0 slicer_data
xodd   slp sln clkb do dob vdd 0 slicer_data
xerr   slp sln vthp vthn clk ee vdd 0 slicer_err
xdac   dac5 dac4 dac3 dac2 dac1 dac0 range nbias_dac vthp vthn vdd 0 dac_ladder

* wires and deserialiser inputs
cw_slp  slp  0 10f
cw_sln  sln  0 10f
cw_vthp vthp 0 5f
cw_vthn vthn 0 5f
c_de    de   0 5f
c_do    do   0 5f
c_ee    ee   0 5f

* slicer clocks at the trained phase
v_clk  clk_source  0 {clock}
v_clkb clkb_source 0 {clockb}
r_clk  clk_source  clk  {CLOCK_OHMS:g}
r_clkb clkb_source clkb {CLOCK_OHMS:g}
cw_clk  clk  0 10f
cw_clkb clkb 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {' '.join(PROBES)}
tran {STEP_PS}p {stop:.6e} 0 {MAX_STEP_PS}p
wrdata {workdir / 'front_end.txt'} {' '.join(PROBES)}
quit 0
.endc
.end
"""
    path = workdir / "front_end.sp"
    path.write_text(text)
    return path


def run_ngspice(deck, timeout=NGSPICE_TIMEOUT_S):
    """Run a deck in batch mode; returns the log and the CPU seconds of that ngspice alone."""
    return run_timed(deck, PulseFitError, timeout)


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def prbs_bits():
    return transmitter.prbs7(SETTLE_BITS + 2 * PRBS7_PERIOD + TAIL_BITS)


def fit_window():
    return np.arange(SETTLE_BITS, SETTLE_BITS + 2 * PRBS7_PERIOD)


def run_pulse_fit(header, netlist, workdir, vdd, codes, even_phase_ui, odd_phase_ui,
                  clocked=True, scale=1.0, clock_rise_s=aperture.CLOCK_RISE_S, preset=PRESET):
    """Fitted pulse at the slicer inputs for the trained codes and slicer phases.

    codes holds gdc, gdc2, dac and dac_range as the lane bench applies them. The phases
    are the rising edges of clk and clkb in UI after the launch of a bit, as
    lane.model_phase_table gives them, and clock_rise_s is the 20-80 % time of the slicer
    clocks. Returns the fit scaled back to full swing and the simulated waveform.
    """
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    if not scale > 0:
        raise PulseFitError("scale must be positive")
    bits = prbs_bits()
    deck = write_deck(header, netlist, workdir, codes, vdd, bits, even_phase_ui, odd_phase_ui,
                      clocked, scale, clock_rise_s, preset)
    _, cpu_s = run_ngspice(deck)
    data = measure.read_wrdata(workdir / "front_end.txt", PROBES)
    t = data["time"]
    keep = np.concatenate([np.diff(t) > 0, [True]])
    t = t[keep]
    v = (data["v(slp)"] - data["v(sln)"])[keep]
    fit = fit_pulse(t, v, bits, TX_START_S, fit_window())
    fit = fit._replace(v=fit.v / scale, offset_v=fit.offset_v / scale,
                       residual_rms_mv=fit.residual_rms_mv / scale,
                       residual_max_mv=fit.residual_max_mv / scale, cpu_s=cpu_s)
    other = {name: data[name][keep] for name in ("v(clk)", "v(clkb)")}
    other["pad"] = (data["v(padp)"] - data["v(padn)"])[keep]
    return fit, {"time": t, "v": v, "bits": bits, **other}


def phase_instants(even_phase_ui, odd_phase_ui, start, stop):
    """Slicer instants at the given phases inside [start, stop], even slicer first."""
    count = int(stop / (2 * UI)) + 2
    even = clock_instants(even_phase_ui, count)
    odd = clock_instants(odd_phase_ui, count)
    return interleave(even, odd, start, stop)


def interleave(even, odd, start, stop):
    even = even[(even > start) & (even < stop)]
    if even.size == 0:
        raise PulseFitError("no clk edge inside the fitted window")
    odd = odd[(odd > even[0]) & (odd < stop)]
    count = min(even.size, odd.size)
    if count < 2:
        raise PulseFitError("too few slicer clock edges")
    instants = np.empty(2 * count)
    instants[0::2], instants[1::2] = even[:count], odd[:count]
    return instants


def slicer_instants(t, clock, clockb, vdd, start, stop):
    """Rising edges of clk and clkb inside [start, stop], interleaved with clk first."""
    def rises(values):
        above = values > vdd / 2
        index = np.nonzero(~above[:-1] & above[1:])[0]
        fraction = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
        return t[index] + fraction * (t[index + 1] - t[index])
    return interleave(rises(clock), rises(clockb), start, stop)


def fitted_eye(fit, wave, vdd, even_phase_ui, odd_phase_ui, clocked=True):
    """Deterministic eye of the fit over the fitted bits, at the clock pins' own rising edges.

    These are the instants at which the lane bench reads the transistor eye. With the
    clocks held low the bench phases stand in for them.
    """
    window = fit_window()
    start = TX_START_S + (window[0] + 20) * UI
    stop = TX_START_S + window[-1] * UI
    if clocked:
        instants = slicer_instants(wave["time"], wave["v(clk)"], wave["v(clkb)"], vdd, start, stop)
    else:
        instants = phase_instants(even_phase_ui, odd_phase_ui, start, stop)
    return deterministic_eye(fit, wave["bits"], TX_START_S, instants)


def fit_at_codes(header, netlist, workdir, vdd, codes, even_phase_ui, odd_phase_ui,
                 clock_rise_s=None, preset=PRESET):
    """Clocked front end at trained codes and clock phases, fitted, with its deterministic eye."""
    rise = aperture.CLOCK_RISE_S if clock_rise_s is None else clock_rise_s
    fit, wave = run_pulse_fit(header, netlist, workdir, vdd, codes, even_phase_ui, odd_phase_ui,
                              True, 1.0, rise, preset)
    eye = fitted_eye(fit, wave, vdd, even_phase_ui, odd_phase_ui)
    return FittedFrontEnd(fit, eye, float(even_phase_ui), float(odd_phase_ui))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", required=True, help="JSON with gdc, gdc2, dac, dac_range")
    parser.add_argument("--phases", required=True, help="even,odd slicer phase in UI after launch")
    parser.add_argument("--stopped", action="store_true", help="slicer clocks held low")
    parser.add_argument("--scale", type=float, default=1.0, help="transmitter swing factor")
    parser.add_argument("--clock-rise-ps", type=float, default=aperture.CLOCK_RISE_S * 1e12,
                        help="20-80 %% time of the slicer clocks")
    args = parser.parse_args()
    env = bench_environment(PulseFitError)
    codes = json.loads(pathlib.Path(args.codes).read_text())
    even_phase, odd_phase = (float(value) for value in args.phases.split(","))
    fit, wave = run_pulse_fit(env["header"], env["netlist"], env["dir"], env["vdd"], codes,
                              even_phase, odd_phase, not args.stopped, args.scale,
                              args.clock_rise_ps * 1e-12)
    np.savez(env["dir"] / "pulse_fit.npz", t=fit.t, v=fit.v, offset_v=fit.offset_v)

    window = fit_window()
    if not args.stopped:
        start = TX_START_S + (window[0] + 20) * UI
        stop = TX_START_S + window[-1] * UI
        instants = slicer_instants(wave["time"], wave["v(clk)"], wave["v(clkb)"], env["vdd"], start, stop)
        pin_phase = np.mean(np.mod((instants[0::2] - TX_START_S) / UI - even_phase + 1.0, 2.0) - 1.0)
        print(f"clock_phase_error_ui = {pin_phase:.4f}")
    eye = fitted_eye(fit, wave, env["vdd"], even_phase, odd_phase, not args.stopped)
    pulse_t, pulse_v = fit.pulse(even_phase)
    cursors = np.interp((np.arange(SPAN_UI) + even_phase % 1.0) * UI, pulse_t, pulse_v)
    print(f"main_cursor_mv = {cursors.max() * 1e3:.2f}")
    print(f"residual_rms_mv = {fit.residual_rms_mv:.3f}")
    print(f"residual_max_mv = {fit.residual_max_mv:.3f}")
    print(f"cpu_s = {fit.cpu_s:.0f}")
    print(f"fit_eye_height_mv = {eye.height_mv:.2f}")
    print(f"fit_eye_width_ui = {eye.width_ui:.4f}")
    pad = fit_pulse(wave["time"], wave["pad"], wave["bits"], TX_START_S, window)
    print(f"pad_pulse_peak_mv = {pad.v.max() / args.scale * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (PulseFitError, ValueError, OSError) as error:
        print(f"pulse_fit: {error}", file=sys.stderr)
        sys.exit(1)
