# ------------------------------------------------------------------
# pi.py  interpolator phase table over all 64 codes
# ------------------------------------------------------------------
"""Phase of each slicer clock against the I input clock for every interpolator code."""
import argparse
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.pi_code import CELLS, CODES, code_to_lines  # noqa: E402
from model.measure import read_raw as read_ngspice_raw  # noqa: E402
from benches import workers  # noqa: E402
from benches.spice import bench_cpu_s, run_batch, transient_control  # noqa: E402

# ==================================================================
# Stimulus and schedule
# ==================================================================
# The code lines are PWL sources stepped inside one transient rather than altered
# between runs, so the AC-coupled converter in clkbuf settles once. pd is raised
# after the last code to check that the slicer clocks stop while the deserialiser
# clocks run on. Only the 1 GHz pi bench prints those idle rows, so a run that wants
# the phase table alone can stop after the last code (idle false).

# name              value
SOURCE_OHMS       = 50.0
LINE_OHMS         = 1000.0
CLOCK_EDGE_S      = 83e-12     # 0-100 %, which is 50 ps 20-80 %
LINE_EDGE_S       = 50e-12
IREF_A            = 100e-6
WIRE_F            = 10e-15     # route of each clock net, as in rx_lane
DESER_TREE_F      = 45e-15     # flip-flops and wire behind the deserialiser's second inverter
WARMUP_PERIODS    = 16
SETTLE_PERIODS    = 1
MEASURE_PERIODS   = 2
LINE_SHIFT_PERIOD = 0.375      # code lines switch between clock edges
PD_SETTLE_PERIODS = 2
PD_PERIODS        = 6
NGSPICE_TIMEOUT_S = 900

FIGURES = ("inl_lsb", "min_step_lsb", "dnl_lsb", "duty_pct", "spacing_error_ps", "error_skew_ps",
           "clock_rise_ps", "pi_current_ma", "clkbuf_power_mw", "pd_slicer_clock_high",
           "pd_deser_clock_edges")
# the half-speed run prints these again with the suffix _half
HALF_FIGURES = ("inl_lsb", "min_step_lsb", "spacing_error_ps", "error_skew_ps", "duty_pct", "clkbuf_power_mw")
SLICER_CLOCKS = ("clk_e", "clk_o", "clk_x")
DESER_CLOCKS  = ("clk_d", "clkb_d")
SAVED = tuple(f"v({name})" for name in SLICER_CLOCKS + DESER_CLOCKS) + (
    "v(clkip)", "v(clkin)", "v(pd)", "i(vpi)", "i(vcb)", "v(vdd)")


def clock_period(half):
    return 2e-9 if half else 1e-9


def slot_start(code, period):
    hold = SETTLE_PERIODS + MEASURE_PERIODS
    return (WARMUP_PERIODS + code * hold + LINE_SHIFT_PERIOD) * period


def measure_window(code, period):
    start = slot_start(code, period) + SETTLE_PERIODS * period
    return start, start + MEASURE_PERIODS * period


def pd_start(period):
    return slot_start(CODES, period)


def pd_window(period):
    start = pd_start(period) + PD_SETTLE_PERIODS * period
    return start, start + PD_PERIODS * period


def stop_time(period, idle=True):
    end = pd_window(period)[1] if idle else pd_start(period)
    return end + 0.5 * period


# ==================================================================
# Deck
# ==================================================================
def line_pwl(values, period):
    """PWL points of one switch line that takes values[code] during the slot of each code."""
    points = [(0.0, values[0])]
    for code in range(1, CODES):
        if values[code] != values[code - 1]:
            start = slot_start(code, period)
            points += [(start, values[code - 1]), (start + LINE_EDGE_S, values[code])]
    return " ".join(f"{time:.6e} {'{vdd}' if value else '0'}" for time, value in points)


def clock_pwl(delay, inverted, period):
    """Square wave that rests at mid-supply until its first edge, then repeats every period.

    Starting from the balanced state puts the operating point near the running average,
    so the AC-coupled nodes of clkbuf start close to their final bias.
    """
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    edge = CLOCK_EDGE_S
    points = [(0.0, "{vdd/2}"), (delay + edge / 2, "{vdd/2}"), (delay + edge, high),
              (delay + period / 2, high), (delay + period / 2 + edge, low),
              (delay + period, low), (delay + period + edge, high)]
    return ("pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points)
            + f") r={delay + edge:.6e}")


def deser_clock_sizes(netlist_text):
    """Sizes of the deserialiser's first and second clock inverters (XCT1, XCT2) as its netlist gives them."""
    sizes = []
    for name in ("XCT1", "XCT2"):
        match = re.search(rf"^{name}\s+(?:\S+\s+){{4}}deser_inv\s+(wn=\S+\s+wp=\S+)", netlist_text, re.M | re.I)
        if not match:
            raise RuntimeError(f"clock inverter {name} of the deserialiser missing from the netlist")
        sizes.append(match[1])
    return sizes


def clock_load(netlist_text):
    """Each clock loaded as in the lane: one slicer per slicer clock, the deserialiser's clock inputs.

    The deserialiser is represented by its two clock inverters per phase and the capacitance
    they drive, because its 470 devices would multiply the bench's CPU time.
    """
    for name in ("slicer_data", "slicer_err", "deser_inv"):
        if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I):
            raise RuntimeError(f"subcircuit {name} missing from the netlist, so the clocks lack their load")
    first, second = deser_clock_sizes(netlist_text)
    lines = ["vload vdd_load 0 {vdd}",
             "vinp  sin_p 0 {0.72*vdd + 0.05}",
             "vinn  sin_n 0 {0.72*vdd - 0.05}",
             "vthp  sth_p 0 {0.72*vdd + 0.1}",
             "vthn  sth_n 0 {0.72*vdd - 0.1}",
             "xeven sin_p sin_n clk_e de deb vdd_load 0 slicer_data",
             "xodd  sin_p sin_n clk_o do dob vdd_load 0 slicer_data",
             "xerr  sin_p sin_n sth_p sth_n clk_x ee vdd_load 0 slicer_err"]
    for name, inner in (("clk_d", "ckt"), ("clkb_d", "ckc")):
        lines += [f"xdes_{inner}1 {name} {inner}1 vdd_load 0 deser_inv {first}",
                  f"xdes_{inner}2 {inner}1 {inner} vdd_load 0 deser_inv {second}",
                  f"cdes_{inner} {inner} 0 {DESER_TREE_F:.3e}"]
    lines += [f"cw_{name} {name} 0 {WIRE_F:.3e}" for name in SLICER_CLOCKS + DESER_CLOCKS]
    return lines


# ==================================================================
# The drawn blocks alone
# ==================================================================
# The clock configuration judges pi and clkbuf on their extracted netlists with no other
# block in the deck. There the bias is the reference diode of rx_bias fed by the bench's
# iref, and each clock drives the devices that its pins see in the slicer and deserialiser
# schematics, read from ip/ and placed with their other terminals on the rails.
def device_lines(text, gate):
    """Kit MOS device lines of a subcircuit body whose gate is the named net."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XM") and fields[2] == gate:
            lines.append(fields)
    return lines


def gate_load(name, clock, fields):
    """One clock-pin device of a block with drain, source and body on the rail of its kind."""
    model = fields[5]
    rail = "vdd_load" if "pfet" in model else "0"
    return f"x{name}_{clock} {rail} {clock} {rail} {rail} " + " ".join(fields[5:])


def drawn_bias_and_load(ip_folder):
    """Bias and clock loads of the drawn blocks, from the schematics of the blocks around them."""
    ip_folder = pathlib.Path(ip_folder)
    bias = ip_folder / "rx_bias.spice"
    reference = [line.split() for line in bias.read_text().splitlines() if line.upper().startswith("XM0 ")]
    if len(reference) != 1 or reference[0][1:3] != ["iref", "iref"]:
        raise RuntimeError(f"reference diode XM0 of rx_bias not found in {bias}")
    lines = ["vload vdd_load 0 {vdd}",
             "xmref iref iref 0 0 " + " ".join(reference[0][5:])]

    for clock, block in (("clk_e", "slicer_data"), ("clk_o", "slicer_data"), ("clk_x", "slicer_err")):
        devices = device_lines((ip_folder / f"{block}.spice").read_text(), "clk")
        if not devices:
            raise RuntimeError(f"no device on the clock pin of {block}")
        lines += [gate_load(fields[0].lower(), clock, fields) for fields in devices]

    first, second = deser_clock_sizes((ip_folder / "deser.spice").read_text())
    sizes = [dict(item.split("=") for item in size.split()) for size in (first, second)]
    for name, inner in (("clk_d", "ckt"), ("clkb_d", "ckc")):
        for stage, (size, source, drain) in enumerate(((sizes[0], name, f"{inner}1"),
                                                       (sizes[1], f"{inner}1", inner)), 1):
            lines += [f"xdn_{inner}{stage} {drain} {source} 0 0 sky130_fd_pr__nfet_01v8 w={size['wn']} l=0.15",
                      f"xdp_{inner}{stage} {drain} {source} vdd_load vdd_load sky130_fd_pr__pfet_01v8 "
                      f"w={size['wp']} l=0.15"]
        lines.append(f"cdes_{inner} {inner} 0 {DESER_TREE_F:.3e}")
    lines += [f"cw_{name} {name} 0 {WIRE_F:.3e}" for name in SLICER_CLOCKS + DESER_CLOCKS]
    return lines


def deck(header, netlist, half, raw_path, drawn=False, idle=True):
    period = clock_period(half)
    lines = [code_to_lines(code) for code in range(CODES)]
    sel = [[line[0][k] for line in lines] for k in range(CELLS)]
    si = [line[1] for line in lines]
    sq = [line[2] for line in lines]
    tstop = stop_time(period, idle)

    text = [f"* pi phase table, {1e-9 / period:.1f} GHz clocks",
            f".include {header}",
            f".include {netlist}",
            "",
            "* supplies",
            "vdd   vdd    0 {vdd}",
            "vpi   vdd_pi 0 {vdd}",
            "vcb   vdd_cb 0 {vdd}",
            f"iref  vdd    iref {IREF_A}",
            *(["* reference diode of rx_bias", "rclk iref nbias_clk 1"] if drawn else
              ["xbias iref pd nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias"]),
            "",
            "* quadrature clocks, I leads Q by a quarter period"]
    for name, delay, inverted in (("clkip", 0.0, False), ("clkin", 0.0, True),
                                  ("clkqp", period / 4, False), ("clkqn", period / 4, True)):
        text.append(f"v{name} s_{name} 0 {clock_pwl(delay, inverted, period)}")
        text.append(f"r{name} s_{name} {name} {SOURCE_OHMS}")

    text += ["", "* code lines"]
    names = [f"sel{k}" for k in range(CELLS)] + ["si", "sq"]
    for name, values in zip(names, sel + [si, sq]):
        text.append(f"v{name} s_{name} 0 pwl({line_pwl(values, period)})")
        text.append(f"r{name} s_{name} {name} {LINE_OHMS}")
    pd_points = [(0.0, 0), (pd_start(period), 0), (pd_start(period) + LINE_EDGE_S, 1)]
    pd_wave = " ".join(f"{time:.6e} {'{vdd}' if value else '0'}" for time, value in pd_points)
    text += [f"vhalf half 0 {'{vdd}' if half else '0'}",
             f"vpd   s_pd 0 pwl({pd_wave})" if idle else "vpd   s_pd 0 0",
             f"rpd   s_pd pd {LINE_OHMS}",
             "",
             "* blocks and the slicer and deserialiser loads",
             "xpi clkip clkin clkqp clkqn " + " ".join(f"sel{k}" for k in reversed(range(CELLS)))
             + " si sq half nbias_clk outp outn vdd_pi 0 pi",
             "xcb outp outn pd nbias_clk " + " ".join(SLICER_CLOCKS + DESER_CLOCKS) + " vdd_cb 0 clkbuf",
             *(drawn_bias_and_load(ROOT / "ip") if drawn else clock_load(pathlib.Path(netlist).read_text())),
             "",
             # KLU reaches the same time points as the default Sparse 1.3 for a fifth to a quarter less CPU
             ".option klu",
             *transient_control(SAVED, "10p", tstop, "20p", raw_path)]
    return "\n".join(text)


# ==================================================================
# Simulator output
# ==================================================================
def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    return read_ngspice_raw(path, RuntimeError)


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length vectors")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before >= 0) & (after < 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def run_ngspice(text, workdir, name):
    return run_batch(text, workdir, name, RuntimeError, NGSPICE_TIMEOUT_S)


# ==================================================================
# Measurement
# ==================================================================
def wrap(value, span):
    """value folded into (-span/2, span/2]."""
    return value - span * np.ceil(value / span - 0.5)


def edge_phase(edges, reference, start, end, period):
    """Mean phase in periods (0 <= phase < 1) of the edges in [start, end) against the reference edges."""
    chosen = edges[(edges >= start) & (edges < end)]
    if chosen.size == 0:
        raise RuntimeError(f"no clock edge between {start:.4e} and {end:.4e} s")
    if reference.size == 0 or reference[0] > chosen[0]:
        raise RuntimeError("no reference edge ahead of the measured edges")
    previous = reference[np.searchsorted(reference, chosen, side="right") - 1]
    offset = (chosen - previous) / period
    first = offset[0] % 1.0
    return float((first + np.mean(wrap(offset - first, 1.0))) % 1.0)


def duty_cycle(rises, falls, start, end, period):
    """High time over the nominal period for every rising edge in [start, end) whose fall is in it too.

    The following rise is not used, because it may already carry the next code.
    """
    duties = []
    for rise in rises[(rises >= start) & (rises < end)]:
        later_falls = falls[falls > rise]
        if later_falls.size and later_falls[0] < end:
            duties.append((later_falls[0] - rise) / period)
    if not duties:
        raise RuntimeError(f"no whole high phase between {start:.4e} and {end:.4e} s")
    return duties


def worst(values, target):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to rank")
    return float(values[np.argmax(np.abs(values - target))])


def phase_figures(phase):
    """INL, smallest step and DNL in LSB of a 64-entry phase table given in periods.

    The steps are taken between neighbouring codes with the wrap from the last
    code to code 0 included, each folded into half a period either way, so a
    step backwards is negative. The INL is the largest residual after removing
    the least-squares line of slope 1 LSB, with the offset free.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise ValueError(f"phase table must hold {CODES} finite values")
    lsb = phase * CODES
    steps = wrap(np.roll(lsb, -1) - lsb, CODES)
    unwrapped = lsb[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    residual = unwrapped - np.arange(CODES)
    residual -= residual.mean()
    return {"inl_lsb": float(np.max(np.abs(residual))),
            "min_step_lsb": float(np.min(steps)),
            "dnl_lsb": worst(steps - 1.0, 0.0)}


def slicer_spacing(even, odd, error, period):
    """Even-to-odd spacing less 1 UI, and error-to-even skew, per code in seconds.

    The phases are given in periods. One UI is half a period, so a clk_o that rises
    1 UI + 4 ps after clk_e gives +4 ps and one that rises 4 ps early gives -4 ps.
    """
    even, odd, error = (np.asarray(values, dtype=float) for values in (even, odd, error))
    if not (even.ndim == 1 and even.size > 0 and even.shape == odd.shape == error.shape):
        raise ValueError("phase tables of the slicer clocks must be equal-length vectors")
    if not all(np.all(np.isfinite(values)) for values in (even, odd, error)):
        raise ValueError("phase tables of the slicer clocks must be finite")
    spacing = wrap(odd - even - 0.5, 1.0) * period
    skew = wrap(error - even, 1.0) * period
    return spacing, skew


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to rank")
    return float(np.max(np.abs(values)))


def rise_times(time, value, vdd, start, end):
    """20-80 % times of the rising edges whose 20 % crossing lies in [start, end)."""
    low = crossings(time, value, 0.2 * vdd, True)
    high = crossings(time, value, 0.8 * vdd, True)
    low = low[(low >= start) & (low < end)]
    times = []
    for instant in low:
        later = high[high > instant]
        if later.size:
            times.append(later[0] - instant)
    return times


def high_phases(time, value, level, start, end):
    """High phases of a clock that begin in [start, end), one more if it is already high at start."""
    rises = crossings(time, value, level, True)
    if start < time[0] or end > time[-1] or end <= start:
        raise RuntimeError(f"window {start:.4e} to {end:.4e} s lies outside the run")
    count = int(np.count_nonzero((rises >= start) & (rises < end)))
    return count + int(np.interp(start, time, value) > level)


def idle_figures(waves, vdd, period):
    """High phases seen on the slicer clocks with pd raised, and the fewest deserialiser clock edges."""
    time = waves["time"]
    start, end = pd_window(period)
    pd_level = float(np.interp(start, time, waves["v(pd)"]))
    if pd_level < 0.9 * vdd:
        raise RuntimeError(f"pd is at {pd_level:.3f} V in the idle window")
    slicer = sum(high_phases(time, waves[f"v({name})"], vdd / 2, start, end) for name in SLICER_CLOCKS)
    deser = []
    for name in DESER_CLOCKS:
        rises = crossings(time, waves[f"v({name})"], vdd / 2, True)
        deser.append(int(np.count_nonzero((rises >= start) & (rises < end))))
    return {"pd_slicer_clock_high": slicer, "pd_deser_clock_edges": min(deser)}


def measure(waves, half, idle=True):
    """Phase tables and clock figures from the saved vectors of one run."""
    period = clock_period(half)
    for name in SAVED:
        if name not in waves:
            raise RuntimeError(f"vector {name} missing from the simulator output")
    time = waves["time"]
    if time[-1] < stop_time(period, idle) * 0.999:
        raise RuntimeError(f"transient stopped at {time[-1]:.4e} s")
    vdd = float(np.median(waves["v(vdd)"]))
    reference = crossings(time, waves["v(clkip)"] - waves["v(clkin)"], 0.0, True)

    phases = {name: [] for name in SLICER_CLOCKS}
    duties, rise = [], []
    for name in SLICER_CLOCKS:
        rises = crossings(time, waves[f"v({name})"], vdd / 2, True)
        falls = crossings(time, waves[f"v({name})"], vdd / 2, False)
        for code in range(CODES):
            start, end = measure_window(code, period)
            phases[name].append(edge_phase(rises, reference, start, end, period))
            duties += duty_cycle(rises, falls, start, end, period)
            rise += rise_times(time, waves[f"v({name})"], vdd, start, end)
    if len(rise) < CODES * len(SLICER_CLOCKS):
        raise RuntimeError(f"{len(rise)} rising slicer clock edges seen, "
                           f"at least {CODES * len(SLICER_CLOCKS)} expected")
    spacing, skew = slicer_spacing(phases["clk_e"], phases["clk_o"], phases["clk_x"], period)

    # supply over the code sweep only, pd low
    first, last = measure_window(0, period)[0], measure_window(CODES - 1, period)[1]
    inside = (time >= first) & (time <= last)
    supply = {name: -float(np.trapezoid(waves[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
              for name in ("i(vpi)", "i(vcb)")}

    figures = phase_figures(np.array(phases["clk_e"]))
    figures["duty_pct"] = 100 * worst(duties, 0.5)
    figures["spacing_error_ps"] = 1e12 * largest_magnitude(spacing)
    figures["error_skew_ps"] = 1e12 * largest_magnitude(skew)
    # 20-80 % time at the slicer pins, which the aperture, threshold and front-end decks copy
    figures["clock_rise_ps"] = 1e12 * float(np.median(rise))
    figures["pi_current_ma"] = 1e3 * supply["i(vpi)"]
    figures["clkbuf_power_mw"] = 1e3 * supply["i(vcb)"] * vdd
    if idle:
        figures.update(idle_figures(waves, vdd, period))
    return {**phases, "clk_phase": phases["clk_e"], "spacing": spacing, "error_skew": skew,
            "duty": duties, "figures": figures, "period": period}


def run_pi_table(header, netlist, workdir, half=0, drawn=False, idle=True):
    """Simulate all 64 codes and return the phase tables (periods) with their figures.

    The tables of clk_e, clk_o and clk_x are under their own names, and clk_phase
    repeats clk_e. With idle false the run ends after the last code and the
    figures lack pd_slicer_clock_high and pd_deser_clock_edges.
    """
    workdir = pathlib.Path(workdir).resolve()
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    name = "pi_half" if half else "pi_full"
    raw = workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    run_ngspice(deck(header, netlist, half, raw.name, drawn, idle), workdir, name)
    return measure(read_raw(raw), half, idle)


def write_csv(table, path):
    periods_per_ui = 2.0   # one UI is half a clock period in both modes
    with open(path, "w") as handle:
        handle.write("code," + ",".join(f"{name}_phase_ui" for name in SLICER_CLOCKS) + "\n")
        for code in range(CODES):
            handle.write(f"{code}," + ",".join(f"{table[name][code] * periods_per_ui:.5f}"
                                                for name in SLICER_CLOCKS) + "\n")


# ==================================================================
# Command bench
# ==================================================================
def half_rate_figures(table):
    """The half-speed run's rows, under names of their own."""
    return {f"{name}_half": table["figures"][name] for name in HALF_FIGURES}


RATES = {"full": (0,), "half": (1,), "both": (0, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command bench pi: the phase table at one rate or both.")
    parser.add_argument("--drawn", action="store_true", help="the drawn blocks alone, with their neighbours' pins")
    parser.add_argument("--rate", choices=sorted(RATES), default="both")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"missing environment variable {error}", file=sys.stderr)
        return 2

    # each rate is one ngspice process, side by side, and only 1 GHz has idle rows
    halves = RATES[args.rate]
    try:
        with ThreadPoolExecutor(max_workers=workers.worker_count(len(halves))) as pool:
            runs = {half: pool.submit(run_pi_table, header, netlist, workdir, half, args.drawn, not half)
                    for half in halves}
            tables = {half: run.result() for half, run in runs.items()}
        figures = {}
        if 0 in tables:
            write_csv(tables[0], workdir / "pi_phase.csv")
            figures.update(tables[0]["figures"])
        if 1 in tables:
            write_csv(tables[1], workdir / "pi_phase_half.csv")
            figures.update(half_rate_figures(tables[1]))
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1

    names = (FIGURES if 0 in halves else ()) + (tuple(f"{name}_half" for name in HALF_FIGURES) if 1 in halves else ())
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            print(f"figure {name} missing", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
