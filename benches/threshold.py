# ------------------------------------------------------------------
# threshold.py  effective error-slicer threshold of every DAC code
# ------------------------------------------------------------------
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.environment import bench_environment  # noqa: E402
from model.measure import read_raw as read_ngspice_raw  # noqa: E402
from benches import workers  # noqa: E402
from benches.spice import bench_cpu_s, run_batch, transient_control  # noqa: E402
from benches.aperture import CLOCK_RISE_S, RAMP_PER_RISE  # noqa: E402  (slicer clock edge at tt)

# ==================================================================
# Settings
# ==================================================================
# name                value
CODES               = 64
FULL_SCALE_V        = (0.3, 0.6)     # vthp - vthn at code 63, range 0 and range 1
MEASURED_CODES      = (0, 21, 42, 63)
PERIOD_S            = 1e-9           # slicer clock at 2 GBd
CLOCK_OHMS          = 100.0
CODE_OHMS           = 200.0
CODE_EDGE_S         = 50e-12
PEAK_OHMS           = 500.0          # ctle_peak output, per side
PEAK_COMMON_MODE    = 0.75           # of vdd
IREF_A              = 100e-6
SLICER_WIRE_F       = 10e-15
THRESHOLD_WIRE_F    = 5e-15
DECISION_LOAD_F     = 5e-15
WARMUP_PERIODS      = 4
SETTLE_PERIODS      = 8
RAMP_PERIODS        = 12
WINDOW_RELATIVE     = 0.35           # ramp half-width, of the nominal threshold
WINDOW_FLOOR_V      = 0.03           # ramp half-width added at every code
STEP_DELAY          = 0.5            # rising clock edges sit this far into each period
STEP_EDGE_S         = 100e-12
INTEGRATION_S       = 30e-12         # before regeneration, where the pairs integrate
REGENERATION        = 0.1            # of vdd between rp and rn, where regeneration is taken to start
RESET_CHECK_S       = 50e-12         # before the clock edge, where rp and rn must be reset
READ_DELAY          = 0.45           # the SR latch output is read this far into the period
JOBS                = 2
NGSPICE_TIMEOUT_S   = 900

# decision instant of the error slicer (lane check): one code, the input held and moving
DECISION_SLOPE_V_S  = 2.4e9          # 2.4 mV/ps at the shelf input, as the lane's data falls through a decision
DECISION_SPAN_S     = 120e-12        # the moving input ramps over this span, centred on the clock's mid-crossing
DECISION_LEVELS     = 48             # ramp periods of each run
DECISION_HALF_V     = 0.06           # ramp half-width around the table's threshold, held input
DECISION_LEAD_S     = -30e-12        # decision lag less the shelf's delay: a moving ramp is centred where it flips
DECISION_WIDEN_S    = 40e-12         # a moving ramp's half-width grows by its slope times this
DECISION_READS_S    = np.arange(-50, 81) * 1e-12   # read instants tried, after the mid-crossing
DECISION_STRAYS     = 0.1            # of the decisions, at most at odds with the best split

SAVED = ("v(slp)", "v(sln)", "v(vthp)", "v(vthn)", "v(clk_x)", "v(ee)", "i(vdac)", "v(vdd)",
         "v(xerr.rp)", "v(xerr.rn)")


class ThresholdError(RuntimeError):
    pass


def nominal(code, range_bit):
    return FULL_SCALE_V[range_bit] * code / (CODES - 1)


def segments():
    """Every measured (range, code) pair, in the order the runs step through them."""
    return [(range_bit, code) for range_bit in (0, 1) for code in MEASURED_CODES]


def ramp_levels(centre, half_width):
    """Input levels of one ramp, denser near the expected threshold."""
    u = np.linspace(-1.0, 1.0, RAMP_PERIODS)
    return centre + half_width * (0.6 * u * np.abs(u) + 0.4 * u)


# ==================================================================
# Deck
# ==================================================================
def schedule(chunk, levels=None, slope_v_s=0.0):
    """Start time, code, range, ramp levels and input slope of each segment in one run.

    Without levels each segment ramps around its nominal threshold. slope_v_s is the slope
    of the shelf input through each clock edge (0 holds the input through the decision).
    """
    plan = []
    start = WARMUP_PERIODS * PERIOD_S
    for range_bit, code in chunk:
        target = nominal(code, range_bit)
        own = ramp_levels(target, WINDOW_RELATIVE * target + WINDOW_FLOOR_V) if levels is None \
            else np.asarray(levels, dtype=float)
        plan.append({"range": range_bit, "code": code, "start": start, "levels": own,
                     "slope": float(slope_v_s),
                     "first_edge": start + (SETTLE_PERIODS + STEP_DELAY) * PERIOD_S})
        start += (SETTLE_PERIODS + own.size) * PERIOD_S
    return plan, start + PERIOD_S


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def differential_pwl(plan):
    """Differential input at the shelf input: the first level during settling, then one level a period.

    The shelf's gain is near 1 at code 0, so the ramp lands about where it is aimed at the
    slicer input, and the flip is read against the measured slicer input anyway. A segment
    with a slope moves its input linearly over DECISION_SPAN_S centred on each clock
    mid-crossing, through the level, and holds it elsewhere.
    """
    points = [(0.0, plan[0]["levels"][0])]
    half = DECISION_SPAN_S / 2
    for segment in plan:
        swing = segment.get("slope", 0.0) * half
        levels = [segment["levels"][0]] * SETTLE_PERIODS + list(segment["levels"])
        for index, level in enumerate(levels):
            time = segment["start"] + index * PERIOD_S
            points += [(time, points[-1][1]), (time + STEP_EDGE_S, level - swing)]
            if swing:
                edge = time + STEP_DELAY * PERIOD_S
                points += [(edge - half, level - swing), (edge + half, level + swing)]
    return increasing(points)


def increasing(points):
    """Points with every time later than the one before."""
    kept = [points[0]]
    for time, value in points[1:]:
        if time > kept[-1][0]:
            kept.append((time, value))
    return kept


def code_pwl(plan, line):
    """Voltage points of one code line (bit 0 to 5, or 'range')."""
    def level(segment):
        if line == "range":
            return segment["range"]
        return (segment["code"] >> line) & 1
    points = [(0.0, level(plan[0]))]
    for segment in plan[1:]:
        time = segment["start"]
        points += [(time, points[-1][1]), (time + CODE_EDGE_S, level(segment))]
    return [(time, "{vdd}" if value else "0") for time, value in increasing(points)]


def deck(header, netlist, plan, stop, raw_name, clock_rise_s=CLOCK_RISE_S):
    """The run's deck; clock_rise_s is the 20-80 % time of the slicer clocks at their pins.

    The kickback at the clock edge moves the inputs by a few mV a ps, so the threshold read
    at the clock's mid-crossing holds only for a clock edge like the lane's.
    """
    edge = clock_rise_s * RAMP_PER_RISE
    if not 0 < edge < PERIOD_S / 4:
        raise ThresholdError(f"a clock rise of {clock_rise_s * 1e12:.1f} ps does not fit the period")
    clock_start = PERIOD_S * STEP_DELAY - edge / 2
    high, low = "{vdd}", "0"
    clock = f"pulse({low} {high} {clock_start:.4e} {edge:.3e} {edge:.3e} " \
            f"{PERIOD_S / 2 - edge:.4e} {PERIOD_S:.4e})"
    clock_b = f"pulse({high} {low} {clock_start:.4e} {edge:.3e} {edge:.3e} " \
              f"{PERIOD_S / 2 - edge:.4e} {PERIOD_S:.4e})"
    differential = differential_pwl(plan)
    half_p = [(time, f"{{{PEAK_COMMON_MODE}*vdd+{value / 2:.6e}}}") for time, value in differential]
    half_n = [(time, f"{{{PEAK_COMMON_MODE}*vdd-{value / 2:.6e}}}") for time, value in differential]

    text = ["* error slicer threshold, shared slicer inputs",
            f".include {header}",
            f".include {netlist}",
            "",
            "* supplies and bias",
            "vdd   vdd  0 {vdd}",
            "vdac  vdda 0 {vdd}",
            f"iref  vdd  iref {IREF_A}",
            "xbias iref 0 nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias",
            "",
            "* peak-stage output driving the shelf",
            f"vmp   smp  0 {pwl(half_p)}",
            f"vmn   smn  0 {pwl(half_n)}",
            f"rmp   smp  midp {PEAK_OHMS}",
            f"rmn   smn  midn {PEAK_OHMS}",
            "xshelf midp midn slp sln 0 0 0 0 0 nbias_ctle vdd 0 ctle_shelf",
            f"cwp   slp  0 {SLICER_WIRE_F:.3e}",
            f"cwn   sln  0 {SLICER_WIRE_F:.3e}",
            "",
            "* slicer clocks, error slicer on the even phase",
            f"vce   sce  0 {clock}",
            f"vco   sco  0 {clock_b}",
            f"vcx   scx  0 {clock}",
            f"rce   sce  clk_e {CLOCK_OHMS}",
            f"rco   sco  clk_o {CLOCK_OHMS}",
            f"rcx   scx  clk_x {CLOCK_OHMS}",
            "",
            "* slicers on one pair of input nets",
            "xeven slp sln clk_e de deb vdd 0 slicer_data",
            "xodd  slp sln clk_o do dob vdd 0 slicer_data",
            "xerr  slp sln vthp vthn clk_x ee vdd 0 slicer_err",
            f"cde   de   0 {DECISION_LOAD_F:.3e}",
            f"cdo   do   0 {DECISION_LOAD_F:.3e}",
            f"cee   ee   0 {DECISION_LOAD_F:.3e}",
            "",
            "* threshold DAC"]
    for bit in range(6):
        text.append(f"vc{bit}   sc{bit} 0 {pwl(code_pwl(plan, bit))}")
        text.append(f"rc{bit}   sc{bit} code{bit} {CODE_OHMS}")
    text += [f"vrg   srg  0 {pwl(code_pwl(plan, 'range'))}",
             f"rrg   srg  range {CODE_OHMS}",
             "xdac  code5 code4 code3 code2 code1 code0 range nbias_dac vthp vthn vdda 0 dac_ladder",
             f"cwtp  vthp 0 {THRESHOLD_WIRE_F:.3e}",
             f"cwtn  vthn 0 {THRESHOLD_WIRE_F:.3e}",
             "",
             # KLU gives the records of Sparse 1.3, which spent a quarter of the run factoring
             ".option klu",
             *transient_control(SAVED, "5p", stop, "25p", raw_name)]
    return "\n".join(text)


# ==================================================================
# Simulator output
# ==================================================================
def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    return read_ngspice_raw(path, ThresholdError)


def run_ngspice(text, workdir, name):
    return run_batch(text, workdir, name, ThresholdError, NGSPICE_TIMEOUT_S)


def input_files(header, netlist):
    """The kit header and netlist as absolute paths; a missing one raises."""
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ThresholdError(f"missing input file {path}")
    return header, netlist


def simulate(header, netlist, workdir, name, plan, stop, vdd, clock_rise_s):
    """One run of the plan's deck; its vectors, after checking that it ran at the corner's supply."""
    raw = workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    run_ngspice(deck(header, netlist, plan, stop, raw.name, clock_rise_s), workdir, name)
    waves = read_raw(raw)
    if "v(vdd)" not in waves:
        raise ThresholdError("vector v(vdd) missing from the simulator output")
    if abs(float(np.median(waves["v(vdd)"])) - vdd) > 0.01:
        raise ThresholdError(f"run supply differs from the corner's {vdd} V")
    return waves


# ==================================================================
# Measurement
# ==================================================================
def crossings(time, value, level):
    """Rising crossings of value through level, linearly interpolated."""
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def flip_threshold(inputs, decisions):
    """Input at which the decisions of a rising ramp turn from 0 to 1.

    Stray flips near the threshold are tolerated by sorting the decisions in place:
    the boundary lies after as many samples as there are zeros. Returns the midpoint
    of the two samples around it and a flag of -1 (every decision 1, threshold below
    the ramp), +1 (every decision 0, threshold above it) or 0.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise ThresholdError("a flip record needs equal-length input and decision vectors")
    if not np.all(np.isfinite(inputs)) or not np.all(np.diff(inputs) > 0):
        raise ThresholdError("ramp inputs must be finite and rising")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ThresholdError("decisions must be 0 or 1")
    zeros = int(np.sum(decisions == 0))
    if zeros == 0:
        return float(inputs[0]), -1
    if zeros == inputs.size:
        return float(inputs[-1]), 1
    return float((inputs[zeros - 1] + inputs[zeros]) / 2), 0


def check_table(codes, thresholds, range_bit):
    """Gain of every measured code against nominal, offset removed, and monotonicity."""
    codes = np.asarray(codes)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.ndim != 1 or codes.shape != thresholds.shape or codes.size < 2 or codes[0] != 0:
        raise ThresholdError("a threshold table needs code 0 and at least one more code")
    if not np.all(np.diff(codes) > 0) or not np.all(np.isfinite(thresholds)):
        raise ThresholdError("table codes must rise and thresholds be finite")
    gains = (thresholds[1:] - thresholds[0]) / np.array([nominal(code, range_bit) for code in codes[1:]])
    return {"gain_min": float(gains.min()), "gain_max": float(gains.max()),
            "monotonic": bool(np.all(np.diff(thresholds) > 0))}


def full_table(codes, thresholds):
    """Threshold of all 64 codes, linear between the measured ones."""
    return np.interp(np.arange(CODES), codes, thresholds)


def regeneration_start(time, split, edge, level):
    """First time around the clock edge's mid-crossing at which split reaches level.

    The search starts RESET_CHECK_S ahead of the mid-crossing, where the slicer must
    already be reset, so a slicer still holding its last decision there raises.
    """
    start = np.searchsorted(time, edge - RESET_CHECK_S)
    stop = np.searchsorted(time, edge + PERIOD_S / 2)
    if start >= stop or split[start] >= level:
        raise ThresholdError(f"the error slicer is not reset before the edge at {edge:.4e} s")
    above = np.nonzero(split[start:stop] >= level)[0]
    if above.size == 0:
        raise ThresholdError(f"the error slicer did not regenerate after the edge at {edge:.4e} s")
    index = start + int(above[0])
    fraction = (level - split[index - 1]) / (split[index] - split[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def segment_decisions(waves, segment, edges, vdd):
    """Clock mid-crossings of one segment's ramp periods and the error slicer's decision at each."""
    time = waves["time"]
    count = len(segment["levels"])
    chosen = edges[(edges > segment["first_edge"] - PERIOD_S / 4)][:count]
    if chosen.size < count or time[-1] < chosen[-1] + PERIOD_S * READ_DELAY:
        raise ThresholdError(f"run ends before code {segment['code']} range {segment['range']}")
    decisions = (np.interp(chosen + READ_DELAY * PERIOD_S, time, waves["v(ee)"]) > vdd / 2).astype(int)
    return chosen, decisions


def measure_run(waves, plan):
    """Threshold, common-mode difference, ripple and DAC power of each segment of one run.

    The threshold is read against the slicer input at the clock's mid-crossing, before the
    kick, which is the sample that the model compares with. It holds for an input held
    still through the decision; the lane checks its error bits at the decision instant
    of run_decision_instant instead. The decision window
    is the INTEGRATION_S before the error slicer's rp and rn part by REGENERATION of vdd,
    at the median delay from the clock edge over the segment, because a decision near the
    threshold regenerates late although its inputs were weighed early.
    The common-mode difference is the largest gap between the mean of slp and sln and the
    mean of vthp and vthn over that window in every ramp cycle. The ripple is the spread of
    vthp - vthn at the clock's mid-crossing over the ramp cycles, which holds what earlier
    decisions and settling leave behind. The excursion inside each decision is part of the
    measured threshold instead, because the instant of regeneration moves with the input.
    """
    for name in SAVED:
        if name not in waves:
            raise ThresholdError(f"vector {name} missing from the simulator output")
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    edges = crossings(time, waves["v(clk_x)"], vdd / 2)
    if edges.size == 0:
        raise ThresholdError("the error slicer clock never rose")
    differential = waves["v(slp)"] - waves["v(sln)"]
    threshold = waves["v(vthp)"] - waves["v(vthn)"]
    data_mode = (waves["v(slp)"] + waves["v(sln)"]) / 2
    threshold_mode = (waves["v(vthp)"] + waves["v(vthn)"]) / 2
    split = np.abs(waves["v(xerr.rp)"] - waves["v(xerr.rn)"])

    results = []
    for segment in plan:
        chosen, decisions = segment_decisions(waves, segment, edges, vdd)
        inputs = np.interp(chosen, time, differential)
        value, flag = flip_threshold(inputs, decisions)

        worst_mode, samples = 0.0, []
        delays = [regeneration_start(time, split, edge, REGENERATION * vdd) - edge for edge in chosen]
        for edge in chosen:
            window = edge + np.median(delays) - np.linspace(INTEGRATION_S, 0.0, 7)
            gap = np.interp(window, time, data_mode) - np.interp(window, time, threshold_mode)
            worst_mode = max(worst_mode, float(np.max(np.abs(gap))))
            samples.append(float(np.interp(edge, time, threshold)))
        start, stop = chosen[0] - PERIOD_S / 2, chosen[-1] + PERIOD_S / 2
        inside = (time >= start) & (time <= stop)
        current = -np.trapezoid(waves["i(vdac)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        results.append({"range": segment["range"], "code": segment["code"], "threshold": value,
                        "flag": flag, "cm_difference": worst_mode,
                        "ripple": float(np.ptp(samples)), "dac_power": float(current * vdd),
                        "vth_mean": float(np.mean(samples))})
    return results


def run_thresholds(header, netlist, workdir, vdd, jobs=JOBS, clock_rise_s=CLOCK_RISE_S):
    """Effective threshold (mV at the slicer input) of all codes in both ranges, as a 2 x 64 array.

    Returns the table with the measured codes, the per-segment records and the worst
    common-mode difference and ripple. vdd is the corner supply, used to check the run, and
    clock_rise_s the 20-80 % time of the slicer clocks at their pins.
    """
    workdir = pathlib.Path(workdir).resolve()
    header, netlist = input_files(header, netlist)
    pending = segments()
    chunks = [pending[index::jobs] for index in range(jobs)]

    def one(index):
        plan, stop = schedule(chunks[index])
        waves = simulate(header, netlist, workdir, f"threshold_{index}", plan, stop, vdd, clock_rise_s)
        return measure_run(waves, plan)

    with ThreadPoolExecutor(max_workers=workers.worker_count(jobs)) as pool:
        records = [record for chunk in pool.map(one, range(len(chunks))) for record in chunk]
    return summarize(records)


# ==================================================================
# Decision instant
# ==================================================================
def best_split(inputs, decisions):
    """Threshold that the fewest decisions contradict, as (count at odds, threshold, gap).

    Among splits with equally few decisions at odds, the one with the widest gap between the
    inputs either side of it is taken; the threshold lies in the middle of that gap.
    """
    order = np.argsort(inputs, kind="stable")
    inputs, decisions = inputs[order], decisions[order]
    ones_below = np.concatenate([[0], np.cumsum(decisions == 1)])
    zeros_above = np.concatenate([np.cumsum((decisions == 0)[::-1])[::-1], [0]])
    odds = (ones_below + zeros_above)[1:-1]
    gaps = np.diff(inputs)
    best = np.lexsort((-gaps, odds))[0]
    return int(odds[best]), float((inputs[best] + inputs[best + 1]) / 2), float(gaps[best])


def separating_instant(records, reads_s=DECISION_READS_S):
    """Read instant after the clock's mid-crossing at which one threshold separates the decisions.

    Each record is (time, differential input, mid-crossings, decisions) of one run whose
    input was held or moving through the decisions. At each read instant the inputs of all
    records are read that long after their mid-crossings and split by the threshold that the
    fewest decisions contradict (best_split). The instant with the fewest decisions at odds,
    and among those the widest gap, is taken. Returns the instant, the threshold and the gap
    (s, V, V) and the count of decisions at odds. A record without decisions of both kinds,
    more than DECISION_STRAYS of the decisions at odds, or a best instant at the first or last
    read (as with inputs that were all held) raises.
    """
    reads_s = np.asarray(reads_s, dtype=float)
    if len(records) < 2 or reads_s.ndim != 1 or reads_s.size < 3:
        raise ThresholdError("a decision instant needs two runs or more and the instants to read")
    records = [(np.asarray(time, dtype=float), np.asarray(differential, dtype=float),
                np.asarray(edges, dtype=float), np.asarray(decisions)) for time, differential, edges, decisions in records]
    for time, differential, edges, decisions in records:
        if time.ndim != 1 or time.shape != differential.shape or time.size < 2 or not np.all(np.diff(time) > 0):
            raise ThresholdError("a decision run needs a rising time vector and an input of its length")
        if edges.ndim != 1 or edges.shape != decisions.shape or edges.size < 2:
            raise ThresholdError("a decision run needs one decision at each clock edge")
        if not np.all(np.isfinite(differential)) or not np.all(np.isfinite(edges)):
            raise ThresholdError("a decision run holds a value that is not finite")
        if not np.all((decisions == 0) | (decisions == 1)) or decisions.min() == decisions.max():
            raise ThresholdError("a decision run must hold decisions of both kinds")
        if edges.min() + reads_s.min() < time[0] or edges.max() + reads_s.max() > time[-1]:
            raise ThresholdError("a read instant falls outside a decision run")
    decided = np.concatenate([decisions for _, _, _, decisions in records])
    best = None
    for read in reads_s:
        inputs = np.concatenate([np.interp(edges + read, time, differential)
                                 for time, differential, edges, _ in records])
        odds, threshold, gap = best_split(inputs, decided)
        if best is None or (odds, -gap) < (best[3], -best[2]):
            best = (float(read), threshold, gap, odds)
    if best[3] > DECISION_STRAYS * decided.size:
        raise ThresholdError(f"no read instant separates the decisions ({best[3]} of {decided.size} at odds)")
    if best[0] in (reads_s[0], reads_s[-1]):
        raise ThresholdError(f"the best split lies at the end of the read instants ({best[0] * 1e12:+.0f} ps), "
                             "so the runs do not fix the instant")
    return best


def run_decision_instant(header, netlist, workdir, vdd, code, range_bit, centre_v, clock_rise_s=CLOCK_RISE_S):
    """Instant after the clock's mid-crossing at which the error slicer weighs its input, at one code.

    The error slicer decides over a window that reaches past the clock edge, so a threshold
    read at the mid-crossing holds only for an input held still. Three runs at the code
    ramp the input around centre_v (the table's threshold at the slicer input): held through
    each decision, and rising and falling at DECISION_SLOPE_V_S through the clock edge.
    The instant is where one threshold separates the decisions of all three
    (separating_instant). Returns the instant in s, the threshold there and the gap in V,
    and the count of decisions at odds with that threshold.
    """
    workdir = pathlib.Path(workdir).resolve()
    header, netlist = input_files(header, netlist)

    def one(slope):
        centre = centre_v - slope * DECISION_LEAD_S
        half = DECISION_HALF_V + abs(slope) * DECISION_WIDEN_S
        plan, stop = schedule([(range_bit, code)], np.linspace(centre - half, centre + half, DECISION_LEVELS),
                              slope)
        name = "decision_" + ("held" if slope == 0 else "rising" if slope > 0 else "falling")
        waves = simulate(header, netlist, workdir, name, plan, stop, vdd, clock_rise_s)
        for vector in ("v(slp)", "v(sln)", "v(clk_x)", "v(ee)"):
            if vector not in waves:
                raise ThresholdError(f"vector {vector} missing from the simulator output")
        run_vdd = float(np.median(waves["v(vdd)"]))
        edges = crossings(waves["time"], waves["v(clk_x)"], run_vdd / 2)
        chosen, decisions = segment_decisions(waves, plan[0], edges, run_vdd)
        return waves["time"], waves["v(slp)"] - waves["v(sln)"], chosen, decisions

    with ThreadPoolExecutor(max_workers=workers.worker_count(3)) as pool:
        records = list(pool.map(one, (0.0, DECISION_SLOPE_V_S, -DECISION_SLOPE_V_S)))
    read, threshold, gap, strays = separating_instant(records)
    return {"delay_s": read, "threshold_v": threshold, "gap_v": gap, "strays": strays}


def summarize(records):
    """Table, gain, monotonicity, common-mode difference, ripple and power of all segments.

    A ramp without a flip leaves its threshold at the ramp's end, at least 35 % off nominal,
    so the gain fails there too, and the table is marked non-monotonic.
    """
    table = np.zeros((2, CODES))
    checks = []
    for range_bit in (0, 1):
        rows = sorted((r for r in records if r["range"] == range_bit), key=lambda r: r["code"])
        codes = [r["code"] for r in rows]
        values = [r["threshold"] for r in rows]
        check = check_table(codes, values, range_bit)
        table[range_bit] = 1e3 * full_table(codes, values)
        if any(r["flag"] for r in rows):
            check["monotonic"] = False
        checks.append(check)
    lsb = [FULL_SCALE_V[r["range"]] / (CODES - 1) for r in records]
    return {"table_mv": table, "measured_codes": sorted({r["code"] for r in records}), "records": records,
            "gain_min": min(c["gain_min"] for c in checks), "gain_max": max(c["gain_max"] for c in checks),
            "monotonic": all(c["monotonic"] for c in checks),
            "cm_difference_mv": 1e3 * max(r["cm_difference"] for r in records),
            "ripple_lsb": max(r["ripple"] / step for r, step in zip(records, lsb)),
            "dac_power_mw": 1e3 * max(r["dac_power"] for r in records)}


# ==================================================================
# Command bench
# ==================================================================
def main():
    try:
        settings = bench_environment(ThresholdError)
        result = run_thresholds(settings["header"], settings["netlist"], settings["dir"], settings["vdd"],
                                jobs=int(os.environ.get("THRESHOLD_JOBS", JOBS)))
    except (ThresholdError, ValueError) as error:
        print(f"threshold bench failed: {error}", file=sys.stderr)
        return 1
    with open(settings["dir"] / "thresholds.csv", "w") as handle:
        handle.write("code,range0_mv,range1_mv\n")
        for code in range(CODES):
            handle.write(f"{code},{result['table_mv'][0][code]:.2f},{result['table_mv'][1][code]:.2f}\n")
    for record in result["records"]:
        print(f"# range {record['range']} code {record['code']:2d}: threshold {1e3 * record['threshold']:7.1f} mV, "
              f"cm {1e3 * record['cm_difference']:5.1f} mV, ripple {1e3 * record['ripple']:4.1f} mV")
    figures = {"threshold_gain_min": result["gain_min"], "threshold_gain_max": result["gain_max"],
               "threshold_monotonic": 1 if result["monotonic"] else 0,
               "cm_difference_mv": result["cm_difference_mv"], "ripple_lsb": result["ripple_lsb"],
               "dac_power_mw": result["dac_power_mw"]}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
