# ------------------------------------------------------------------
# aperture.py  effective sampling instant of the slicers
# ------------------------------------------------------------------
"""Effective sampling instant of slicer_data and slicer_err after the 50 % rise of clk.

A differential ramp crosses zero at a chosen time against the clock edge, and the
crossing time at which the decision flips is found by bisection. Rising and falling
ramps are both run and averaged, so offset and hysteresis cancel.
"""
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.environment import bench_environment  # noqa: E402
from benches.spice import run_timed  # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
PERIOD_S          = 1e-9        # clk at full rate
CLOCK_RISE_S      = 97e-12      # 20-80 % of clk at the slicer pins, clkbuf at tt (pi bench)
RAMP_PER_RISE     = 1 / 0.6     # 0-100 % of a linear ramp over its 20-80 % time
CLOCK_OHMS        = 100.0
SHELF_OHMS        = 560.0       # ctle_shelf load resistor, the source of the slicer inputs
WIRE_F            = 10e-15
DATA_SWING_V      = 0.4         # differential, end to end
DATA_RAMP_S       = 400e-12     # 0-100 %, 1 mV/ps as at the lane's zero crossings
COMMON_MODE       = 8 / 11      # of vdd, the shelf's common-mode target
DECISION_EDGE     = 4           # rising edges of clk before the one that is judged
READ_AFTER_S      = 700e-12     # in reset, where the SR latch holds the decision
BRACKET_S         = (-150e-12, 200e-12)
TOLERANCE_S       = 0.25e-12
NGSPICE_TIMEOUT_S = 300

SLICERS = ("data", "error")
# The error slicer weighs its inputs later when it compares them with a threshold than at zero
# (+8.1 against +4.9 ps at slow; see the note on the error bits that follow the input after the
# clock edge), so its ramp crosses a threshold near the dLev that the lane trains to (range 0,
# codes 40 to 51).
ERROR_LEVEL_V = 0.22


class ApertureError(RuntimeError):
    pass


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def clock_pwl(first_edge, inverted, vdd, edges, rise_s=CLOCK_RISE_S):
    """Square wave at PERIOD_S whose source crosses half vdd at first_edge + k periods."""
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    ramp = rise_s * RAMP_PER_RISE
    if not 0 < ramp < PERIOD_S / 2 or first_edge < ramp / 2:
        raise ApertureError(f"clock edge of {rise_s * 1e12:.1f} ps does not fit the period")
    points = [(0.0, low)]
    for k in range(edges):
        rise = first_edge + k * PERIOD_S
        fall = rise + PERIOD_S / 2
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high),
                   (fall - ramp / 2, high), (fall + ramp / 2, low)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def ramp_pwl(crossing, rising, vdd, sign, level_v=0.0):
    """One leg of the differential ramp whose difference crosses level_v at the given time."""
    start, end = (-1, 1) if rising else (1, -1)
    common = COMMON_MODE * vdd + sign * level_v / 2
    half = sign * DATA_SWING_V / 4
    points = [(0.0, common + start * half), (crossing - DATA_RAMP_S / 2, common + start * half),
              (crossing + DATA_RAMP_S / 2, common + end * half)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# the deck's statements that measure the clock edge, left out of an unclocked deck
CLOCK_MEASURE = re.compile(r"^(meas tran clock_|let clock_|echo \"result clock_)")


def write_deck(header, netlist, path, vdd, crossing, rising, clocked=True, clock_rise_s=CLOCK_RISE_S,
               level_v=0.0):
    """Three slicers on one input pair as in the lane, clk for data and error, clkb for odd.

    With clocked false the clocks stay low, so the slicers sit in reset and only load the
    inputs. That run gives the delay from the source ramp to the pins. The input difference
    crosses level_v, which is also the error slicer's threshold vthp - vthn.
    """
    edges = DECISION_EDGE + 2
    first_edge = PERIOD_S
    judged = first_edge + DECISION_EDGE * PERIOD_S
    clock = clock_pwl(first_edge, False, vdd, edges, clock_rise_s) if clocked else "0"
    clockb = clock_pwl(first_edge, True, vdd, edges, clock_rise_s) if clocked else "0"
    common = COMMON_MODE * vdd
    stop = judged + 0.8 * PERIOD_S
    text = f"""* slicer aperture, crossing {crossing * 1e12:+.2f} ps, {'rising' if rising else 'falling'}
.include {header}
.include {netlist}

* supply
v_vdd vdd 0 {vdd:g}

* clocks through the driver resistance
v_clk  clk_source  0 {clock}
v_clkb clkb_source 0 {clockb}
r_clk  clk_source  clk  {CLOCK_OHMS:g}
r_clkb clkb_source clkb {CLOCK_OHMS:g}

* data ramp behind the shelf load
v_inp inp_source 0 {ramp_pwl(judged + crossing, rising, vdd, 1, level_v)}
v_inn inn_source 0 {ramp_pwl(judged + crossing, rising, vdd, -1, level_v)}
r_inp inp_source slp {SHELF_OHMS:g}
r_inn inn_source sln {SHELF_OHMS:g}
c_slp slp 0 {WIRE_F:g}
c_sln sln 0 {WIRE_F:g}

* error slicer threshold level_v, centred on the signal common mode
v_vthp vthp_source 0 {common + level_v / 2:.6g}
v_vthn vthn_source 0 {common - level_v / 2:.6g}
r_vthp vthp_source vthp 1k
r_vthn vthn_source vthn 1k

* slicers
xeven slp sln clk  q_data qb_data vdd 0 slicer_data
xodd  slp sln clkb q_odd  qb_odd  vdd 0 slicer_data
xerr  slp sln vthp vthn clk q_error vdd 0 slicer_err
c_q_data  q_data  0 5f
c_qb_data qb_data 0 5f
c_q_odd   q_odd   0 5f
c_qb_odd  qb_odd  0 5f
c_q_error q_error 0 5f

.control
set num_threads=1
tran 0.5p {stop:.6e} 0 2p
meas tran clock_rise when v(clk)={vdd / 2:.6g} rise={DECISION_EDGE + 1 if clocked else 1}
meas tran clock_20 when v(clk)={0.2 * vdd:.6g} rise={DECISION_EDGE + 1 if clocked else 1}
meas tran clock_80 when v(clk)={0.8 * vdd:.6g} rise={DECISION_EDGE + 1 if clocked else 1}
let clock_rise_time = clock_80 - clock_20
let input_difference = v(slp) - v(sln)
let source_difference = v(inp_source) - v(inn_source)
meas tran input_crossing when input_difference={level_v:.6g} cross=1
meas tran source_crossing when source_difference={level_v:.6g} cross=1
meas tran q_data_level find v(q_data) at={judged + READ_AFTER_S:.6e}
meas tran q_error_level find v(q_error) at={judged + READ_AFTER_S:.6e}
echo "result source_crossing = $&source_crossing"
echo "result input_crossing = $&input_crossing"
echo "result clock_rise = $&clock_rise"
echo "result clock_rise_time = $&clock_rise_time"
echo "result q_data = $&q_data_level"
echo "result q_error = $&q_error_level"
quit 0
.endc
.end
"""
    if not clocked:
        # with the clocks stopped there is no edge to measure: drop the measurements of it,
        # matched by their own statements so that no include path can match them
        text = "\n".join(line for line in text.splitlines() if not CLOCK_MEASURE.match(line)) + "\n"
    pathlib.Path(path).write_text(text)
    return path


# ------------------------------------------------------------------
# simulation and parsing
# ------------------------------------------------------------------

def parse_results(text, names):
    """The `result NAME = VALUE` lines of an ngspice log; a missing or bad value raises."""
    found = {}
    for name, value in re.findall(r"^result\s+(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise ApertureError(f"{name}: not a number ({value!r})") from None
    for name in names:
        if name not in found:
            raise ApertureError(f"no value for {name} in the simulator output")
        if not math.isfinite(found[name]):
            raise ApertureError(f"{name} is not finite")
    return {name: found[name] for name in names}


def run_ngspice(deck, names):
    log, _ = run_timed(deck, ApertureError, NGSPICE_TIMEOUT_S)
    return parse_results(log.read_text(errors="replace"), names)


def decision(level, vdd, metastable_ok=False):
    """Logic level of a slicer output, which must sit near a rail when it is read.

    Close to the flip the latch can still be resolving. With metastable_ok such a level
    is read against half vdd, because the crossing then lies at the flip within the
    bisection's step anyway.
    """
    if not -0.1 * vdd < level < 1.1 * vdd:
        raise ApertureError(f"output at {level:.3f} V is outside the supply")
    if 0.2 * vdd < level < 0.8 * vdd and not metastable_ok:
        raise ApertureError(f"output at {level:.3f} V has not resolved")
    return level > vdd / 2


# ------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------

def bisect_flip(new_value_taken, low, high, tolerance=TOLERANCE_S):
    """Crossing time at which the decision stops taking the new value.

    new_value_taken(offset) is true when a crossing at that offset from the clock edge
    lands early enough for the slicer to decide on the new value. It must be true at low
    and false at high.
    """
    if not low < high:
        raise ApertureError("bracket must have low below high")
    if not new_value_taken(low):
        raise ApertureError(f"a crossing {low * 1e12:.1f} ps from the edge is still missed")
    if new_value_taken(high):
        raise ApertureError(f"a crossing {high * 1e12:.1f} ps from the edge is still taken")
    while high - low > tolerance:
        middle = (low + high) / 2
        if new_value_taken(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def flip_instant(records):
    """Crossing offset where the decision flips, from (offset, new value taken) pairs.

    The records need not be sorted. Every taken offset must lie before every missed one,
    otherwise the record is not a single flip and raises.
    """
    records = sorted((float(offset), bool(taken)) for offset, taken in records)
    if not records:
        raise ApertureError("empty flip record")
    taken = [offset for offset, flag in records if flag]
    missed = [offset for offset, flag in records if not flag]
    if not taken or not missed:
        raise ApertureError("flip record does not bracket the flip")
    if max(taken) > min(missed):
        raise ApertureError(f"decision flips more than once, taken at {max(taken) * 1e12:.2f} ps "
                            f"after a miss at {min(missed) * 1e12:.2f} ps")
    return (max(taken) + min(missed)) / 2


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def input_lag(header, netlist, workdir, vdd, level_v=0.0):
    """Delay from the source ramp's crossing of level_v to that at the slicer pins, slicers in reset."""
    deck = write_deck(header, netlist, workdir / "aperture_lag.sp", vdd, 0.0, True, clocked=False,
                      level_v=level_v)
    values = run_ngspice(deck, ("source_crossing", "input_crossing"))
    return values["input_crossing"] - values["source_crossing"]


def run_aperture(header, netlist, workdir, vdd, slicer="data", record=None,
                 clock_rise_s=CLOCK_RISE_S):
    """Effective sampling instant of one slicer after the 50 % rise of its clock, in seconds.

    The crossing time is taken at the slicer pins as the inputs would show it without the
    slicers' kickback, which is what the model's waveform is. record, if given, is a dict
    that receives the flip offsets of the rising and falling ramps. clock_rise_s is the
    20-80 % time of clk at the slicer pins, as the interpolator bench measures it. The data
    slicers are judged at a zero crossing, the error slicer at ERROR_LEVEL_V.
    """
    if slicer not in SLICERS:
        raise ApertureError(f"unknown slicer {slicer!r}, expected one of {', '.join(SLICERS)}")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    level_v = ERROR_LEVEL_V if slicer == "error" else 0.0
    lag = input_lag(header, netlist, workdir, vdd, level_v)
    judged = PERIOD_S + DECISION_EDGE * PERIOD_S
    names = ("source_crossing", "clock_rise", "clock_rise_time", f"q_{slicer}")

    flips, rise_times = {}, []
    for rising in (True, False):
        history = []

        def new_value_taken(offset):
            # the source crossing is placed so that the undisturbed pin crossing lands at offset
            tag = f"{slicer}_{'rise' if rising else 'fall'}_{len(history):02d}"
            deck = write_deck(header, netlist, workdir / f"aperture_{tag}.sp", vdd,
                              offset - lag, rising, clock_rise_s=clock_rise_s, level_v=level_v)
            values = run_ngspice(deck, names)
            edge_error = values["clock_rise"] - judged
            if abs(edge_error) > 50e-12:
                raise ApertureError(f"clock edge {edge_error * 1e12:.1f} ps from its place")
            rise_times.append(values["clock_rise_time"])
            # the two ends of the bracket must resolve cleanly
            high = decision(values[f"q_{slicer}"], vdd, metastable_ok=len(history) >= 2)
            taken = high if rising else not high
            history.append((values["source_crossing"] + lag - values["clock_rise"], taken))
            return taken

        bisect_flip(new_value_taken, *BRACKET_S)
        flips["rise" if rising else "fall"] = flip_instant(history)

    if record is not None:
        record.update(flips, lag=lag, clock_rise_time=float(sum(rise_times) / len(rise_times)))
    return (flips["rise"] + flips["fall"]) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slicer", default="both", choices=SLICERS + ("both",))
    parser.add_argument("--clock-rise-ps", type=float, default=CLOCK_RISE_S * 1e12,
                        help="20-80 %% time of clk at the slicer pins")
    args = parser.parse_args()
    env = bench_environment(ApertureError)
    env["dir"].mkdir(parents=True, exist_ok=True)
    slicers = SLICERS if args.slicer == "both" else (args.slicer,)
    for slicer in slicers:
        record = {}
        instant = run_aperture(env["header"], env["netlist"], env["dir"] / slicer, env["vdd"],
                               slicer, record, args.clock_rise_ps * 1e-12)
        print(f"aperture_{slicer}_ps = {instant * 1e12:.2f}")
        print(f"aperture_{slicer}_rise_ps = {record['rise'] * 1e12:.2f}")
        print(f"aperture_{slicer}_fall_ps = {record['fall'] * 1e12:.2f}")
    print(f"input_lag_ps = {record['lag'] * 1e12:.2f}")
    print(f"clock_rise_ps = {record['clock_rise_time'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ApertureError, OSError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        sys.exit(1)
