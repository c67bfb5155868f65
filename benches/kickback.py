# ------------------------------------------------------------------
# kickback.py  slicer kickback at the decision instant
# ------------------------------------------------------------------
"""Command bench `kickback`.

The three slicers sit on the CTLE as in the lane, clocked by the interpolator and clkbuf
from the bench's quadrature clocks, while a slow differential ramp from the channel's
source impedance crosses their range. The same run with the slicer clocks held low
gives the undisturbed input, and the difference at each slicer's decision instant is
the kickback that slicer's decision sees.
"""
import argparse
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import pi as pi_bench                       # noqa: E402
from benches.blocks.decks import bus, instance           # noqa: E402
from benches.environment import bench_environment        # noqa: E402
from benches import workers                               # noqa: E402
from benches.spice import bench_cpu_s, run_batch, transient_control   # noqa: E402
from model.measure import read_raw                       # noqa: E402
from model.pi_code import CELLS, code_to_lines           # noqa: E402

# ==================================================================
# Settings
# ==================================================================
# name              value
GDC               = 9            # the pair the logic settles on with preset B at tt and slow
GDC2              = 0
DAC_CODE          = 32           # error slicer threshold near 150 mV, range 0
PI_CODE           = 0
PERIOD_S          = 1e-9         # slicer clocks at 2 GBd
SOURCE_OHMS       = 50.0         # channel impedance, per leg
COUPLING_F        = 100e-9
SOURCE_SWING_V    = 0.45         # per leg, either side of zero at the end of the ramp
STEP_AT_S         = 1e-9         # the source steps to the ramp's start once the operating point is set
WARMUP_S          = 10e-9        # clkbuf's coupling and the shelf settle
RAMP_PERIODS      = 24
RAMP_RUN_PERIODS  = 21           # the ramp runs stop here, once the ramp has left the judged span
TAIL_S            = 1e-9
SLICER_WIRE_F     = 10e-15
OUTPUT_LOAD_F     = 5e-15
IREF_A            = 100e-6
SPAN_V            = 0.3          # inputs judged, either side of zero: range 0 of the ladder
HELD_OHMS         = 1e3          # a gated clock driver's hold-low device
PATTERN_BITS      = 143          # PRBS7 through the channel, preset B, 16 bits of lead
PATTERN_LEAD_BITS = 16
PATTERN_PRESET    = "B"
PATTERN_SETTLE_S  = 5e-9         # after the warm-up, before the pattern's decisions are judged
FEWEST_DECISIONS  = 10           # judged decisions that each slicer must give
CROSSING_MATCH_S  = 125e-12      # a clocked zero crossing within a quarter UI of a held one is its own
NGSPICE_TIMEOUT_S = 1200

SLICERS = {                      # name: clock, slicer whose aperture applies
    "even":  ("clk_e", "data"),
    "odd":   ("clk_o", "data"),
    "error": ("clk_x", "error"),
}
SAVED      = ("v(slp)", "v(sln)", "v(clk_e)", "v(clk_o)", "v(clk_x)")
HELD_SAVED = ("v(slp)", "v(sln)")


class KickbackError(RuntimeError):
    pass


# ==================================================================
# Deck
# ==================================================================
def source_pwl(sign):
    """One leg of the source: zero for the operating point, then the ramp's start, then the ramp."""
    start = -sign * SOURCE_SWING_V
    end = sign * SOURCE_SWING_V
    ramp_end = WARMUP_S + RAMP_PERIODS * PERIOD_S
    points = [(0.0, 0.0), (STEP_AT_S, 0.0), (STEP_AT_S + 100e-12, start), (WARMUP_S, start), (ramp_end, end)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def stop_time():
    return WARMUP_S + RAMP_RUN_PERIODS * PERIOD_S


def deck(header, netlist, vdd, gdc, gdc2, clocked, raw_name, pattern=None):
    """The front end, ladder and slicers at the codes; with clocked, the clock path drives the slicers.

    Held, the slicer clock pins are tied low through the resistance of a gated driver that
    holds them, and the interpolator and clkbuf are left out, because they then drive nothing.
    The input is the slow ramp, or with pattern the (transmitter, channel) subcircuit files
    that carry PRBS7 as the lane does.
    """
    text = pathlib.Path(netlist).read_text()
    levels = dict(zip([f"gdc{k}" for k in range(4, -1, -1)], bus(gdc, 5)))
    levels.update(zip([f"gdc2_{k}" for k in range(2, -1, -1)], bus(gdc2, 3)))
    levels.update(zip([f"dac{k}" for k in range(5, -1, -1)], bus(DAC_CODE, 6)))
    levels.update({"range": 0, "half": 0, "pd": 0})
    ground = {"vdd": "vdd", "vss": "0"}
    bias = {"iref": "iref", "pd": "pd", "nbias_ctle": "nbias_ctle", "nbias_clk": "nbias_clk",
            "nbias_dac": "nbias_dac", "vcm": "vcm"}
    peak = {"inp": "inp", "inn": "inn", "outp": "midp", "outn": "midn", "half": "half", "pd": "pd",
            "nbias": "nbias_ctle", **{f"gdc{k}": f"gdc{k}" for k in range(5)}}
    shelf = {"inp": "midp", "inn": "midn", "outp": "slp", "outn": "sln", "half": "half", "pd": "pd",
             "nbias": "nbias_ctle", **{f"gdc2_{k}": f"gdc2_{k}" for k in range(3)}}
    ladder = {**{f"code{k}": f"dac{k}" for k in range(6)}, "range": "range", "nbias": "nbias_dac",
              "vthp": "vthp", "vthn": "vthn"}
    rows = [
        instance(text, "rx_pad", "padp", {"pad": "padp", "core": "inp", **ground}),
        instance(text, "rx_pad", "padn", {"pad": "padn", "core": "inn", **ground}),
        instance(text, "rx_term", "term", {"inp": "inp", "inn": "inn", "vcm": "vcm", **ground}),
        instance(text, "rx_bias", "bias", {**bias, **ground}),
        instance(text, "ctle_peak", "peak", {**peak, **ground}),
        instance(text, "ctle_shelf", "shelf", {**shelf, **ground}),
        instance(text, "dac_ladder", "dac", {**ladder, **ground}),
        instance(text, "slicer_data", "even", {"inp": "slp", "inn": "sln", "clk": "clk_e", "q": "de",
                                               "qb": "deb", **ground}),
        instance(text, "slicer_data", "odd", {"inp": "slp", "inn": "sln", "clk": "clk_o", "q": "do",
                                              "qb": "dob", **ground}),
        instance(text, "slicer_err", "err", {"inp": "slp", "inn": "sln", "vthp": "vthp", "vthn": "vthn",
                                             "clk": "clk_x", "q": "ee", **ground}),
    ]
    loads = [f"cw_{name} {name} 0 {pi_bench.WIRE_F:.3e}" for name in ("clk_e", "clk_o", "clk_x")]
    loads += [f"cw_{name} {name} 0 {SLICER_WIRE_F:.3e}" for name in ("slp", "sln")]
    loads += [f"cq_{name} {name} 0 {OUTPUT_LOAD_F:.3e}" for name in ("de", "deb", "do", "dob", "ee")]

    if clocked:
        sel, si, sq = code_to_lines(PI_CODE)
        levels.update({f"sel{k}": sel[k] for k in range(CELLS)})
        levels.update({"si": si, "sq": sq})
        interpolator = {name: name for name in ("clkip", "clkin", "clkqp", "clkqn", "si", "sq", "half")}
        interpolator.update({f"sel{k}": f"sel{k}" for k in range(CELLS)})
        interpolator.update({"nbias": "nbias_clk", "outp": "pip", "outn": "pin"})
        buffer = {"inp": "pip", "inn": "pin", "pd": "pd", "nbias": "nbias_clk", "clk_e": "clk_e",
                  "clk_o": "clk_o", "clk_x": "clk_x", "clk_d": "clk_d", "clkb_d": "clkb_d"}
        rows += [instance(text, "pi", "pi", {**interpolator, **ground}),
                 instance(text, "clkbuf", "clkbuf", {**buffer, **ground})]
        first, second = pi_bench.deser_clock_sizes(text)
        for name, inner in (("clk_d", "ckt"), ("clkb_d", "ckc")):
            loads += [f"xdes_{inner}1 {name} {inner}1 vdd 0 deser_inv {first}",
                      f"xdes_{inner}2 {inner}1 {inner} vdd 0 deser_inv {second}",
                      f"cdes_{inner} {inner} 0 {pi_bench.DESER_TREE_F:.3e}"]
        loads += [f"cw_{name} {name} 0 {pi_bench.WIRE_F:.3e}" for name in ("clk_d", "clkb_d")]
        clocks = []
        for name, delay, inverted in (("clkip", 0.0, False), ("clkin", 0.0, True),
                                      ("clkqp", PERIOD_S / 4, False), ("clkqn", PERIOD_S / 4, True)):
            clocks += [f"v_{name} s_{name} 0 {pi_bench.clock_pwl(delay, inverted, PERIOD_S)}",
                       f"r_{name} s_{name} {name} {pi_bench.SOURCE_OHMS:g}"]
    else:
        clocks = [f"r_{name} {name} 0 {HELD_OHMS:g}" for name in ("clk_e", "clk_o", "clk_x")]

    lines = [f"* slicer kickback, gdc {gdc}, gdc2 {gdc2}, slicer clocks {'running' if clocked else 'held low'}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supply, bias and codes",
             f"v_vdd vdd 0 {vdd:g}",
             f"i_ref vdd iref {IREF_A:g}",
             *(f"v_{name} {name} 0 {vdd * level:g}" for name, level in levels.items()),
             "",
             *(source_lines() if pattern is None else pattern_lines(pattern)),
             "",
             "* slicer clocks",
             *clocks,
             "",
             "* front end, ladder and slicers as wired in the lane",
             *rows,
             "",
             "* loads",
             *loads,
             "",
             ".option noinit klu",
             *transient_control(SAVED if clocked else HELD_SAVED, "2p",
                                stop_time() if pattern is None else pattern_stop_time(), "20p", raw_name)]
    return "\n".join(lines)


def source_lines():
    return ["* slow ramp through the channel impedance, AC coupled",
            f"v_srcp srcp 0 {source_pwl(1)}",
            f"v_srcn srcn 0 {source_pwl(-1)}",
            f"r_srcp srcp cplp {SOURCE_OHMS:g}",
            f"r_srcn srcn cpln {SOURCE_OHMS:g}",
            f"c_cplp cplp padp {COUPLING_F:g}",
            f"c_cpln cpln padn {COUPLING_F:g}"]


def pattern_lines(pattern):
    transmitter_file, channel_file = pattern
    return ["* PRBS7 from the module transmitter through the channel, as in the lane",
            f".include {transmitter_file}",
            f".include {channel_file}",
            "xtx txp txn module_tx",
            "xchannel txp txn padp padn channel"]


def pattern_stop_time():
    return WARMUP_S + PATTERN_BITS * PERIOD_S / 2 + TAIL_S


def simulate(header, netlist, workdir, vdd, gdc=GDC, gdc2=GDC2, with_pattern=False, with_ramp=True):
    """The clocked and the held runs side by side; returns {(stimulus, clocked): saved vectors}."""
    from model import channel, transmitter

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stimuli = {"ramp": None} if with_ramp else {}
    if with_pattern:
        # the transmitter's first bit leaves once clkbuf has settled
        transmitter.write_tx_spice(workdir / "tx.spice", transmitter.prbs7(PATTERN_BITS), PATTERN_PRESET,
                                   start_ns=WARMUP_S * 1e9 - PATTERN_LEAD_BITS * PERIOD_S / 2 * 1e9)
        channel.write_spice(workdir / "channel.spice")
        stimuli["pattern"] = (workdir / "tx.spice", workdir / "channel.spice")

    def one(job):
        stimulus, clocked = job
        name = f"{stimulus}_{'clocked' if clocked else 'held'}"
        text = deck(header, netlist, vdd, gdc, gdc2, clocked, f"{name}.raw", stimuli[stimulus])
        run_batch(text, workdir, name, KickbackError, NGSPICE_TIMEOUT_S)
        return read_raw(workdir / f"{name}.raw", KickbackError)

    jobs = [(stimulus, clocked) for stimulus in stimuli for clocked in (True, False)]
    with ThreadPoolExecutor(max_workers=workers.worker_count(len(jobs))) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


# ==================================================================
# Measurement
# ==================================================================
def rising_crossings(time, value, level):
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_edges(time, clock, vdd, start_s=WARMUP_S):
    """Mid-crossings of one slicer clock from start_s to half a period before the run ends."""
    edges = rising_crossings(time, clock, vdd / 2)
    edges = edges[(edges > start_s) & (edges < time[-1] - PERIOD_S / 2)]
    if edges.size == 0:
        raise KickbackError("a slicer clock has no rising edge during the ramp")
    return edges


def clock_rise_s(clocked, vdd):
    """Median 20-80 % time of clk_e's rising edges during the ramp."""
    time, clock = np.asarray(clocked["time"], dtype=float), np.asarray(clocked["v(clk_e)"], dtype=float)
    times = []
    for edge in ramp_edges(time, clock, vdd):
        low = rising_crossings(time, clock, 0.2 * vdd)
        high = rising_crossings(time, clock, 0.8 * vdd)
        low, high = low[low < edge], high[high > edge]
        if low.size and high.size:
            times.append(high[0] - low[-1])
    if not times:
        raise KickbackError("clk_e has no whole 20-80 % edge")
    return float(np.median(times))


def slicer_disturbance(clocked, held, clock, delay_s, vdd, span_v=SPAN_V, start_s=WARMUP_S):
    """Held input and clocked-minus-held input at one slicer's decision instants, in volts.

    The decision instant is the clock's mid-crossing plus the slicer's aperture delay
    (its effective sampling instant). Decisions whose held input lies beyond span_v are
    dropped.
    """
    for waves, label, names in ((clocked, "clocked", ("time", "v(slp)", "v(sln)", f"v({clock})")),
                                (held, "held", ("time", "v(slp)", "v(sln)"))):
        missing = [name for name in names if name not in waves]
        if missing:
            raise KickbackError(f"{label} run lacks {', '.join(missing)}")
    if not (math.isfinite(delay_s) and abs(delay_s) < PERIOD_S / 4):
        raise KickbackError(f"aperture delay of {delay_s!r} s is not plausible")
    time = np.asarray(clocked["time"], dtype=float)
    instants = ramp_edges(time, np.asarray(clocked[f"v({clock})"], dtype=float), vdd, start_s) + delay_s
    held_time = np.asarray(held["time"], dtype=float)
    if instants[-1] > held_time[-1]:
        raise KickbackError("the held run ends before the clocked one")
    undisturbed = np.interp(instants, held_time, np.asarray(held["v(slp)"]) - np.asarray(held["v(sln)"]))
    disturbed = np.interp(instants, time, np.asarray(clocked["v(slp)"]) - np.asarray(clocked["v(sln)"]))
    judged = np.abs(undisturbed) <= span_v
    return undisturbed[judged], (disturbed - undisturbed)[judged]


def figures(clocked, held, vdd, aperture_s, span_v=SPAN_V):
    """Worst disturbance over the three slicers and the straight line the model takes.

    aperture_s holds the delay of the effective sampling instant after the clock's
    mid-crossing for "data" and "error".
    """
    result, inputs, disturbances = {}, [], []
    for name, (clock, kind) in SLICERS.items():
        if kind not in aperture_s:
            raise KickbackError(f"no aperture delay for the {kind} slicer")
        level, disturbance = slicer_disturbance(clocked, held, clock, aperture_s[kind], vdd, span_v)
        every, _ = slicer_disturbance(clocked, held, clock, aperture_s[kind], vdd, math.inf)
        if abs(every[-1]) <= span_v:
            raise KickbackError(f"{name} slicer: the run ends before the ramp leaves +-{span_v * 1e3:.0f} mV")
        if level.size < FEWEST_DECISIONS:
            raise KickbackError(f"{name} slicer: {level.size} decisions within +-{span_v * 1e3:.0f} mV, "
                                f"at least {FEWEST_DECISIONS} needed")
        if level.min() > -0.8 * span_v or level.max() < 0.8 * span_v:
            raise KickbackError(f"{name} slicer: the ramp covers {level.min() * 1e3:.0f} to "
                                f"{level.max() * 1e3:.0f} mV, not the slicers' range")
        result[f"disturbance_{name}_mv"] = float(np.max(np.abs(disturbance)) * 1e3)
        inputs.append(level)
        disturbances.append(disturbance)
    result["disturbance_mv"] = max(result[f"disturbance_{name}_mv"] for name in SLICERS)

    # the model takes the disturbance as a gain toward zero and an offset
    level, disturbance = np.concatenate(inputs), np.concatenate(disturbances)
    slope, intercept = np.polyfit(level, disturbance, 1)
    result["compression"] = float(-slope)
    result["offset_mv"] = float(intercept * 1e3)
    result["residual_mv"] = float(np.max(np.abs(disturbance - (slope * level + intercept))) * 1e3)
    result["decisions"] = int(level.size)
    return result


def zero_crossings(time, value):
    """Times at which value changes sign, linearly interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] * value[1:] < 0) & (np.diff(time) > 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def crossing_delay_s(clocked, held, start_s):
    """Median delay of the clocked run's zero crossings of slp - sln after the held run's.

    Each held crossing after start_s is paired with the nearest clocked one, and pairs
    further apart than CROSSING_MATCH_S are dropped. The clocked slicers' input pairs draw
    more gate charge than in reset, so with the same data the clocked input crosses later.
    """
    found = {}
    for waves, label in ((clocked, "clocked"), (held, "held")):
        missing = [name for name in ("time", "v(slp)", "v(sln)") if name not in waves]
        if missing:
            raise KickbackError(f"{label} run lacks {', '.join(missing)}")
        found[label] = zero_crossings(waves["time"], np.asarray(waves["v(slp)"]) - np.asarray(waves["v(sln)"]))
    late, early = found["clocked"], found["held"][found["held"] > start_s]
    if late.size < 2 or early.size == 0:
        raise KickbackError("the pattern's slicer input does not cross zero in both runs")
    index = np.clip(np.searchsorted(late, early), 1, late.size - 1)
    nearest = np.where(np.abs(late[index] - early) < np.abs(late[index - 1] - early), late[index], late[index - 1])
    delays = (nearest - early)[np.abs(nearest - early) < CROSSING_MATCH_S]
    if delays.size < FEWEST_DECISIONS:
        raise KickbackError(f"{delays.size} zero crossings of the clocked run pair with the held run's")
    return float(np.median(delays))


def pattern_figures(clocked, held, vdd, aperture_s):
    """Straight line through the disturbances of PRBS7 samples at the decision instants, all slicers.

    With data moving every UI the clocked slicers also load the shelf's output more heavily
    than in reset, so the line is steeper than the slow ramp's. The worst disturbance, the
    inner eye of the held and clocked samples, and the delay of the clocked input's zero
    crossings after the held one's (crossing_delay_s, which the model does not take) are given
    beside it.
    """
    start_s = WARMUP_S + PATTERN_SETTLE_S
    inputs, disturbances = [], []
    for name, (clock, kind) in SLICERS.items():
        level, disturbance = slicer_disturbance(clocked, held, clock, aperture_s[kind], vdd, math.inf, start_s)
        if level.size < FEWEST_DECISIONS or level.min() >= 0 or level.max() <= 0:
            raise KickbackError(f"{name} slicer: the pattern gives {level.size} decisions of one sign or too few")
        inputs.append(level)
        disturbances.append(disturbance)
    level, disturbance = np.concatenate(inputs), np.concatenate(disturbances)
    slope, intercept = np.polyfit(level, disturbance, 1)
    ones = level > 0
    held_eye = level[ones].min() - level[~ones].max()
    clocked_eye = (level + disturbance)[ones].min() - (level + disturbance)[~ones].max()
    return {"pattern_compression": float(-slope), "pattern_offset_mv": float(intercept * 1e3),
            "pattern_delay_ps": crossing_delay_s(clocked, held, start_s) * 1e12,
            "pattern_disturbance_mv": float(np.max(np.abs(disturbance)) * 1e3),
            "pattern_eye_held_mv": float(held_eye * 1e3), "pattern_eye_clocked_mv": float(clocked_eye * 1e3)}


def run_kickback(header, netlist, workdir, vdd, gdc=GDC, gdc2=GDC2, aperture_s=None, with_pattern=False,
                 with_ramp=True):
    """Kickback figures at the codes.

    aperture_s is {"data": s, "error": s}, or a callable that returns it once the runs are
    done; without it the apertures are measured at the run's own clock edge. with_pattern adds
    the PRBS7 runs whose line the model takes, and without with_ramp only those run.
    """
    from benches.aperture import run_aperture

    if not (with_ramp or with_pattern):
        raise KickbackError("no kickback run asked for")
    workdir = pathlib.Path(workdir)
    runs = simulate(header, netlist, workdir, vdd, gdc, gdc2, with_pattern, with_ramp)
    stimulus = "ramp" if with_ramp else "pattern"
    rise = clock_rise_s(runs[(stimulus, True)], vdd)
    if callable(aperture_s):
        aperture_s = aperture_s()
    if aperture_s is None:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = {kind: pool.submit(run_aperture, header, netlist, workdir / f"aperture_{kind}", vdd, kind,
                                       clock_rise_s=rise)
                     for kind in ("data", "error")}
            aperture_s = {kind: future.result() for kind, future in found.items()}
    result = figures(runs[("ramp", True)], runs[("ramp", False)], vdd, aperture_s) if with_ramp else {}
    if with_pattern:
        result.update(pattern_figures(runs[("pattern", True)], runs[("pattern", False)], vdd, aperture_s))
    result["clock_rise_ps"] = rise * 1e12
    result["aperture_data_ps"] = aperture_s["data"] * 1e12
    result["aperture_error_ps"] = aperture_s["error"] * 1e12
    return result


# ==================================================================
# Bench
# ==================================================================
def main():
    parser = argparse.ArgumentParser(description="Command bench kickback.")
    parser.add_argument("--codes", default=f"{GDC},{GDC2}", help="gdc,gdc2")
    args = parser.parse_args()
    env = bench_environment(KickbackError)
    try:
        gdc, gdc2 = (int(item) for item in args.codes.split(","))
    except ValueError:
        raise KickbackError(f"--codes wants gdc,gdc2 as integers, got {args.codes!r}") from None
    env["dir"].mkdir(parents=True, exist_ok=True)
    result = run_kickback(env["header"], env["netlist"], env["dir"], env["vdd"], gdc, gdc2)
    for name, value in result.items():
        if not math.isfinite(value):
            raise KickbackError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:   # noqa: BLE001 -- any failure must end the bench non-zero
        print(f"kickback: {error}", file=sys.stderr)
        sys.exit(1)
