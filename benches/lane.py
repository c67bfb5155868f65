# ------------------------------------------------------------------
# lane.py  transistor lane with PRBS7 through the channel
# ------------------------------------------------------------------
"""Command bench `lane`.

Measures the blocks at the corner and trains the logic on the model, as the model
bench does, then runs the corner's whole transistor deck with PRBS7 at 2 GBd,
preset B and the codes the logic found, compares the deserialised bits with those
sent, and compares the transistor eye with the model's at the same codes.
"""
import argparse
import json
import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, transmitter           # noqa: E402
from model import channel as channel_model     # noqa: E402
from model.pi_code import code_to_lines          # noqa: E402
from benches import model_bench                   # noqa: E402
from benches import pi as pi_bench               # noqa: E402
from benches.environment import bench_environment  # noqa: E402
from benches.spice import bench_cpu_s, run_timed  # noqa: E402
from benches import threshold as threshold_bench  # noqa: E402
from benches import workers                       # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
BAUD          = 2e9
UI            = 1 / BAUD
PRESET        = "B"
BITS_SENT     = 320          # PRBS7 bits; the first SETTLE_BITS are not compared, 272 are
PRBS7_PERIOD  = 127
SETTLE_BITS   = 60
STEP_PS       = 5
MAX_STEP_PS   = 20
SOLVER        = "klu"        # factors the lane's matrix about six times faster than Sparse 1.3
SMOOTH_TX     = False        # transmitter without breakpoints, see write_deck
TX_START_S    = 1e-9
LANE_TIMEOUT  = 3600         # seconds of CPU for the lane transient
DAC_CODES     = 63
VOTE_MARGIN_MV = 5.0          # eout is checked where the input is this far from the threshold
CHARACTERISE_WORKERS = 3

SEL_PORTS  = [f"sel{k}" for k in range(15, -1, -1)]
DOUT_PORTS = [f"dout{k}" for k in range(7, -1, -1)]
EOUT_PORTS = [f"eout{k}" for k in range(3, -1, -1)]


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------
# environment
# ------------------------------------------------------------------

def environment():
    return bench_environment(LaneError)


def substitute_stand_ins(netlist, names, workdir):
    """Replace the named blocks of the netlist by their behavioural stand-ins."""
    text = netlist.read_text()
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", re.S | re.M | re.I)
        if not pattern.search(text):
            raise LaneError(f"stand-in {name}: no such subcircuit in the netlist")
        stand_in = (ROOT / "benches/stand_in" / f"{name}.spice").read_text()
        text = pattern.sub(lambda _: stand_in, text, count=1)
    path = workdir / "cells_with_stand_ins.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# codes
# ------------------------------------------------------------------

def bus(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def find_codes(env, workdir):
    """Block simulations at the corner, then the logic trained on the model with preset B.

    Returns the parameters, the codes and the block figures, which hold the apertures and
    the clock rise that the pulse fit needs.
    """
    started = time.time()
    parameters, blocks = model_bench.characterise(env, workdir / "blocks", workers=CHARACTERISE_WORKERS,
                                                  for_lane=True)
    codes = model_bench.train_codes(parameters, workdir, PRESET)
    print(f"codes found by the logic on the model in {time.time() - started:.0f} s: {codes}", file=sys.stderr)
    return parameters, codes, blocks


def given_codes(env, workdir, text):
    """Codes from the command line; the blocks are still characterised for the comparison."""
    try:
        gdc, gdc2, dac, use_range, pi = (int(item) for item in text.split(","))
    except ValueError:
        raise LaneError(f"--codes wants gdc,gdc2,dac,range,pi as integers, got {text!r}") from None
    parameters, blocks = model_bench.characterise(env, workdir / "blocks", workers=CHARACTERISE_WORKERS,
                                                  for_lane=True)
    return parameters, {"gdc": gdc, "gdc2": gdc2, "dac": dac, "dac_range": use_range, "pi": pi}, blocks


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def sources(codes, vdd):
    gdc, gdc2 = codes["gdc"], codes["gdc2"]
    dac, use_range = codes["dac"], codes["dac_range"]
    if not (0 <= dac <= DAC_CODES and use_range in (0, 1)):
        raise LaneError(f"DAC code {dac} or range {use_range} out of range")
    sel, si, sq = code_to_lines(codes["pi"])
    levels = {}
    levels.update(zip(["gdc4", "gdc3", "gdc2", "gdc1", "gdc0"], bus(gdc, 5)))
    levels.update(zip(["gdc2_2", "gdc2_1", "gdc2_0"], bus(gdc2, 3)))
    levels.update(zip([f"dac{k}" for k in range(5, -1, -1)], bus(dac, 6)))
    levels.update({"range": use_range, "half": 0, "pd": 0, "si": si, "sq": sq})
    levels.update({f"sel{k}": sel[k] for k in range(16)})
    lines = [f"v_{name} {name} 0 {vdd * level:g}" for name, level in levels.items()]
    return lines, {"dac": dac, "range": use_range, "si": si, "sq": sq, "sel": sel}


def quadrature_clocks(period):
    """The interpolator bench's clock sources: 50 ohm, 50 ps 20-80 % edges, I crossing first."""
    lines = []
    for name, delay, inverted in (("clkip", 0.0, False), ("clkin", 0.0, True),
                                  ("clkqp", period / 4, False), ("clkqn", period / 4, True)):
        lines.append(f"v_{name} s_{name} 0 {pi_bench.clock_pwl(delay, inverted, period)}")
        lines.append(f"r_{name} s_{name} {name} {pi_bench.SOURCE_OHMS:g}")
    return "\n".join(lines)


def model_phase_table(clk_phase_periods, period=2 * UI, ui_s=UI):
    """Interpolator codes as sampling phases in UI after the launch of a bit at the transmitter.

    The I clock crosses zero half an edge after t = 0, the transmitter launches bit k at
    TX_START_S + k UI, and one clock period holds 2 UI.
    """
    reference = pi_bench.CLOCK_EDGE_S / 2
    instants = reference + np.asarray(clk_phase_periods, dtype=float) * period
    return np.mod((instants - TX_START_S) / ui_s, 2.0)


def write_deck(env, netlist, workdir, codes, bits):
    tx_path = workdir / "tx.spice"
    channel_path = workdir / "channel.spice"
    # The smooth transmitter saves a third of the iterations but moves the clock edges by about
    # 0.7 ps, which flips error-slicer decisions that lie within a few mV of the threshold.
    transmitter.write_tx_spice(tx_path, bits, PRESET, baud=BAUD, start_ns=TX_START_S * 1e9, smooth=SMOOTH_TX)
    channel_model.write_spice(channel_path)
    vdd = env["vdd"]
    code_lines, applied = sources(codes, vdd)
    period = 2 * UI
    stop = len(bits) * UI + 4 * period
    probes = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.vthp)", "v(xlane.vthn)",
              "v(xlane.clk_e)", "v(xlane.clk_o)", "v(clk_div)"]
    probes += [f"v({name})" for name in DOUT_PORTS + EOUT_PORTS]
    probes += ["i(v_vdd)"]
    clock_lines = quadrature_clocks(period)
    deck = f"""* asabaudlink lane, PRBS7 at 2 GBd, preset {PRESET}, corner {env['corner']}
.include {env['header']}
.include {netlist}
.include {ROOT / 'ip/rx_lane.spice'}
.include {channel_path}
.include {tx_path}
.option {SOLVER}

* supply and bias
v_vdd vdd 0 {vdd}
i_ref vdd iref 100u
r_ref vdd iref 1meg

* module transmitter and channel
xtx txp txn module_tx
xchannel txp txn padp padn channel

* quadrature clocks as in the interpolator bench, I leading Q
{clock_lines}

* codes found on the model
{chr(10).join(code_lines)}

* lane
xlane padp padn iref pd gdc4 gdc3 gdc2 gdc1 gdc0 gdc2_2 gdc2_1 gdc2_0 half
+ dac5 dac4 dac3 dac2 dac1 dac0 range {' '.join(SEL_PORTS)} si sq
+ clkip clkin clkqp clkqn {' '.join(DOUT_PORTS)} {' '.join(EOUT_PORTS)} clk_div vdd 0 rx_lane

* logic inputs on the outputs
{chr(10).join(f'c_{name} {name} 0 5f' for name in DOUT_PORTS + EOUT_PORTS + ['clk_div'])}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {' '.join(probes)}
tran {STEP_PS}p {stop:.4g} 0 {MAX_STEP_PS}p
wrdata {workdir / 'lane.txt'} {' '.join(probes)}
quit 0
.endc
.end
"""
    path = workdir / "lane.sp"
    path.write_text(deck)
    return path, applied


def run_ngspice(deck, timeout):
    """The lane transient; returns the CPU seconds of its ngspice alone."""
    _, cpu_s = run_timed(deck, LaneError, timeout)
    return cpu_s


# ------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------

def strictly_increasing(data):
    """Drop the repeated time points that ngspice writes at breakpoints."""
    t = data["time"]
    keep = np.concatenate([np.diff(t) > 0, [True]])
    return {name: values[keep] for name, values in data.items()}


def rising_edges(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise LaneError("no rising edge")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def measure_lane(data, bits, vdd, effective_threshold_v, decision):
    """Lane figures; error bits are checked against the error slicer's effective threshold.

    decision holds the error slicer's decision instant after its clock's mid-crossing
    (delay_s) and its threshold there (threshold_v), measured at the lane's code: each
    error bit is compared with the slicer input at that instant. The comparison at the
    mid-crossing with the threshold table (effective_threshold_v) is kept for information.
    """
    t = data["time"]
    half_vdd = vdd / 2
    slicer_input = data["v(xlane.slp)"] - data["v(xlane.sln)"]
    ladder = data["v(xlane.vthp)"] - data["v(xlane.vthn)"]

    # deserialised words at the rising edge of clk_div
    word_edges = rising_edges(t, data["v(clk_div)"], half_vdd)
    word_edges = word_edges[word_edges > SETTLE_BITS * UI]
    dout = np.stack([measure.sample(t, data[f"v(dout{k})"], word_edges) > half_vdd for k in range(8)], axis=1)
    eout = np.stack([measure.sample(t, data[f"v(eout{k})"], word_edges) > half_vdd for k in range(4)], axis=1)
    received, errors_bits = measure.words_to_bits(dout.astype(int), eout.astype(int))

    compared, bit_errors, lag = measure.compare_bits(bits, received, max_lag=len(bits))

    # slicer instants: clk_e for even bits, clk_o for odd bits
    even = rising_edges(t, data["v(xlane.clk_e)"], half_vdd)
    odd = rising_edges(t, data["v(xlane.clk_o)"], half_vdd)
    even = even[(even > SETTLE_BITS * UI) & (even < t[-1] - UI)]
    odd = odd[(odd > even[0]) & (odd < t[-1] - UI)]
    count = min(even.size, odd.size)
    instants = np.empty(2 * count)
    instants[0::2], instants[1::2] = even[:count], odd[:count]

    # label the samples with the sent bits, aligned on the sampled signs
    signs = (measure.sample(t, slicer_input, instants) > 0).astype(int)
    _, _, sample_lag = measure.compare_bits(bits, signs, max_lag=len(bits))
    start, stop = max(0, -sample_lag), min(signs.size, len(bits) - sample_lag)
    expected = np.asarray(bits)[start + sample_lag:stop + sample_lag]
    if start % 2:
        start += 1
        expected = expected[1:]
    window = instants[start:stop][:expected.size]
    result = measure.eye(t, slicer_input, UI, window[:expected.size - expected.size % 2],
                         expected[:expected.size - expected.size % 2])

    # received stream against the sampled stream: position and order of the error bits
    _, _, stream_lag = measure.compare_bits(signs, received, max_lag=signs.size)
    order_ok = stream_lag % 2 == 0
    even_positions = np.arange(0, received.size, 2) + stream_lag
    valid = (even_positions >= 0) & (even_positions < instants.size)
    checked_instants = instants[even_positions[valid]]
    eout_mismatches, clear = disagreements(
        measure.sample(t, slicer_input, checked_instants + decision["delay_s"]) - decision["threshold_v"],
        errors_bits[valid])
    at_edge, _ = disagreements(measure.sample(t, slicer_input, checked_instants) - effective_threshold_v,
                               errors_bits[valid])
    ladder_mismatches, _ = disagreements(measure.sample(t, slicer_input - ladder, checked_instants),
                                         errors_bits[valid])
    early, late = measure.mm_votes(received[:2 * errors_bits.size], errors_bits)
    error_high = measure.error_high_percent(received[:2 * errors_bits.size], errors_bits)

    energy = measure.energy_per_bit(t, data["i(v_vdd)"], vdd, SETTLE_BITS * UI, t[-1], BAUD)
    return {
        "bits_compared": compared,
        "bit_errors": bit_errors,
        "eye_height_mv": result.height_mv,
        "eye_width_ui": result.width_ui,
        "eye_width_30mv_ui": result.width_at_threshold_ui,
        "sample_late_ui": result.even_late_ui,
        "energy_pj_per_bit": energy,
        "votes_early": early,
        "votes_late": late,
        "error_high_pct": error_high,
        "eout_checked": int(np.count_nonzero(clear)),
        "eout_mismatches": eout_mismatches,
        "eout_mismatches_at_edge": at_edge,
        "eout_mismatches_ladder": ladder_mismatches,
        "error_order_ok": int(order_ok),
        "lag_bits": lag,
    }


def disagreements(margin_v, error_bits):
    """Error bits at odds with the sign of margin_v, counted where the margin is clear of the threshold."""
    margin_v, error_bits = np.asarray(margin_v, dtype=float), np.asarray(error_bits)
    if margin_v.shape != error_bits.shape or not np.all(np.isfinite(margin_v)):
        raise LaneError("error bits and margins differ in length or a margin is not finite")
    clear = np.abs(margin_v) > VOTE_MARGIN_MV * 1e-3
    return int(np.count_nonzero((margin_v > 0)[clear] != error_bits[clear].astype(bool))), clear


def model_comparison(parameters, codes, figures):
    """The deterministic eye of the model that trained the logic, at the same codes and pattern.

    The model's front end comes from block simulations alone (AC responses with the
    receiver's load and the kickback bench's line), and its eye is read at the
    sampling phases of the interpolator table, as the lane's is read at its clock edges.
    """
    from model import frontend

    height, width = figures["eye_height_mv"], figures["eye_width_ui"]
    if not (height > 0 and width > 0):
        raise LaneError(f"the transistor eye is closed ({height:.1f} mV, {width:.3f} UI), so no margin compares")
    model = frontend.deterministic_eye(parameters, codes, transmitter.prbs7(PRBS7_PERIOD), preset=PRESET)
    if not (math.isfinite(model.height_mv) and math.isfinite(model.width_ui)):
        raise LaneError("the model's eye is not finite")
    errors = (abs(model.height_mv - height) / height, abs(model.width_ui - width) / width)
    return {
        "model_eye_height_mv": model.height_mv,
        "model_eye_width_ui": model.width_ui,
        "model_sample_late_ui": model.even_late_ui,
        "sample_phase_error_ui": model.even_late_ui - figures["sample_late_ui"],
        "margin_error_pct": 100 * max(errors),
    }


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins")
    parser.add_argument("--codes", default="", help="gdc,gdc2,dac,range,pi instead of training")
    args = parser.parse_args()

    env = environment()
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = env["netlist"]

    # The lane sets the length of the whole run, so its simulations go first.
    os.environ[workers.URGENT_VARIABLE] = "1"
    stand_ins = [name for name in args.stand_in.split(",") if name]
    if stand_ins:
        netlist = substitute_stand_ins(netlist, stand_ins, workdir)

    if args.codes:
        parameters, codes, blocks = given_codes(env, workdir, args.codes)
    else:
        parameters, codes, blocks = find_codes(env, workdir)
    effective_threshold = parameters.threshold_mv[codes["dac_range"]][codes["dac"]] * 1e-3

    bits = transmitter.prbs7(BITS_SENT)
    deck, applied = write_deck(env, netlist, workdir, codes, bits)

    # The error slicer's decision instant at the lane's code runs beside the lane transient
    # and is shorter, so it adds no wall time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        deciding = pool.submit(threshold_bench.run_decision_instant, env["header"], netlist,
                               workdir / "decision", env["vdd"], codes["dac"], codes["dac_range"],
                               effective_threshold, blocks["clock_rise_ps"] * 1e-12)
        print(f"lane: transistor transient of {len(bits)} bits at {env['corner']}, 10 to 20 CPU-min; "
              f"ngspice writes {workdir / 'lane.log'}", file=sys.stderr, flush=True)
        cpu_seconds = run_ngspice(deck, LANE_TIMEOUT)
        decision = deciding.result()
    names = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.vthp)", "v(xlane.vthn)", "v(xlane.clk_e)",
             "v(xlane.clk_o)", "v(clk_div)", "i(v_vdd)"] + [f"v({name})" for name in DOUT_PORTS + EOUT_PORTS]
    data = strictly_increasing(measure.read_wrdata(workdir / "lane.txt", names))
    figures = measure_lane(data, bits, env["vdd"], effective_threshold, decision)
    figures["effective_threshold_mv"] = effective_threshold * 1e3
    figures["eout_delay_ps"] = decision["delay_s"] * 1e12
    figures["eout_threshold_mv"] = decision["threshold_v"] * 1e3
    figures["eout_gap_mv"] = decision["gap_v"] * 1e3
    figures["eout_decision_strays"] = decision["strays"]
    figures.update(model_comparison(parameters, codes, figures))

    (workdir / "codes.json").write_text(json.dumps({**codes, **applied}, indent=1, default=float))
    print(f"gdc_code = {codes['gdc']}")
    print(f"gdc2_code = {codes['gdc2']}")
    print(f"dac_code = {applied['dac']}")
    print(f"dac_range = {applied['range']}")
    print(f"pi_code = {codes['pi']}")
    print(f"bits_simulated = {len(bits)}")
    print(f"cpu_s = {cpu_seconds:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if stand_ins:
        print(f"stand_ins = {len(stand_ins)}")
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, threshold_bench.ThresholdError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
