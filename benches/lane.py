# ------------------------------------------------------------------
# lane.py  transistor lane with PRBS7 through the channel
# ------------------------------------------------------------------
"""Command bench `lane`.

Measures the blocks at the corner, finds the codes on the model, then runs the
corner's whole transistor deck with PRBS7 at 2 GBd and preset B and compares the
deserialised bits with those sent.
"""
import argparse
import json
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, search, transmitter  # noqa: E402
from model import channel as channel_model     # noqa: E402
from model.pi_code import code_to_lines          # noqa: E402
from benches import pi as pi_bench               # noqa: E402
from benches.environment import bench_environment  # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
BAUD          = 2e9
UI            = 1 / BAUD
PRESET        = "B"
BITS_SENT     = 360          # PRBS7 bits; the first SETTLE_BITS are not compared
SETTLE_BITS   = 60
STEP_PS       = 5
MAX_STEP_PS   = 20
TX_START_S    = 1e-9
LANE_TIMEOUT  = 3600         # seconds of CPU for the lane transient
DAC_FULL_MV   = 300.0
DAC_CODES     = 63
VOTE_MARGIN_MV = 5.0
CODE_PAIRS    = [(gdc, gdc2) for gdc in range(0, 32, 2) for gdc2 in range(8)]         # eout is checked where the input is this far from the threshold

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


def dac_code(dlev_mv):
    """DAC code and range bit for a threshold, with range set only when needed."""
    if dlev_mv <= 0:
        raise LaneError(f"dLev of {dlev_mv:.1f} mV cannot be set")
    full = DAC_FULL_MV
    use_range = dlev_mv > full
    if use_range:
        full *= 2
    return min(DAC_CODES, int(round(dlev_mv / full * DAC_CODES))), int(use_range)


def find_codes(env, workdir):
    """Block simulations at the corner, then the first-cut search on the model."""
    from benches.ctle import run_ctle_ac

    started = time.time()
    (workdir / "ctle").mkdir(exist_ok=True)
    (workdir / "pi").mkdir(exist_ok=True)
    responses = run_ctle_ac(env["header"], env["netlist"], workdir / "ctle", CODE_PAIRS, half=False)
    table = pi_bench.run_pi_table(env["header"], env["netlist"], workdir / "pi", half=0)
    phases = model_phase_table(table["clk_phase"])
    pulse_t, pulse_v = channel_model.pulse_response(baud=BAUD, preset=PRESET)
    result = search.search(pulse_t, pulse_v, responses, phases, baud=BAUD)
    print(f"codes found on the model in {time.time() - started:.0f} s: {result}", file=sys.stderr)
    return {"gdc": result.gdc, "gdc2": result.gdc2, "dlev_mv": result.dlev_mv, "pi": result.pi_code,
            "model_eye_height_mv": result.eye_height_mv}


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def sources(codes, vdd):
    gdc, gdc2 = codes["gdc"], codes["gdc2"]
    dac, use_range = dac_code(codes["dlev_mv"])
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


def model_phase_table(clk_phase_periods, period=2 * UI):
    """Interpolator codes as sampling phases in UI after the launch of a bit at the transmitter.

    The I clock crosses zero half an edge after t = 0, the transmitter launches bit k at
    TX_START_S + k UI, and one clock period holds 2 UI.
    """
    reference = pi_bench.CLOCK_EDGE_S / 2
    instants = reference + np.asarray(clk_phase_periods, dtype=float) * period
    return np.mod((instants - TX_START_S) / UI, 2.0)


def write_deck(env, netlist, workdir, codes, bits):
    tx_path = workdir / "tx.spice"
    channel_path = workdir / "channel.spice"
    transmitter.write_tx_spice(tx_path, bits, PRESET, baud=BAUD, start_ns=TX_START_S * 1e9)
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


def run_ngspice(deck, workdir, timeout):
    log = workdir / (deck.stem + ".log")
    with log.open("w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LaneError(f"ngspice timed out after {timeout} s on {deck}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M) or "Timestep too small" in text:
        raise LaneError(f"ngspice failed on {deck}, see {log}")
    return log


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


def measure_lane(data, bits, vdd):
    t = data["time"]
    half_vdd = vdd / 2
    slicer_input = data["v(xlane.slp)"] - data["v(xlane.sln)"]
    threshold = data["v(xlane.vthp)"] - data["v(xlane.vthn)"]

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
    margin = (measure.sample(t, slicer_input - threshold, instants[even_positions[valid]]))
    expected_error = (margin > 0).astype(int)
    clear = np.abs(margin) > VOTE_MARGIN_MV * 1e-3
    eout_mismatches = int(np.count_nonzero(expected_error[clear] != errors_bits[valid][clear]))
    early, late = measure.mm_votes(received[:2 * errors_bits.size], errors_bits)

    energy = measure.energy_per_bit(t, data["i(v_vdd)"], vdd, SETTLE_BITS * UI, t[-1], BAUD)
    return {
        "bits_compared": compared,
        "bit_errors": bit_errors,
        "eye_height_mv": result.height_mv,
        "eye_width_ui": result.width_ui,
        "eye_width_30mv_ui": result.width_at_threshold_ui,
        "energy_pj_per_bit": energy,
        "votes_early": early,
        "votes_late": late,
        "eout_checked": int(np.count_nonzero(clear)),
        "eout_mismatches": eout_mismatches,
        "error_order_ok": int(order_ok),
        "lag_bits": lag,
    }


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins")
    parser.add_argument("--codes", default="", help="gdc,gdc2,dlev_mv,pi instead of the search")
    args = parser.parse_args()

    env = environment()
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = env["netlist"]
    stand_ins = [name for name in args.stand_in.split(",") if name]
    if stand_ins:
        netlist = substitute_stand_ins(netlist, stand_ins, workdir)

    if args.codes:
        gdc, gdc2, dlev, pi = args.codes.split(",")
        codes = {"gdc": int(gdc), "gdc2": int(gdc2), "dlev_mv": float(dlev), "pi": int(pi)}
    else:
        codes = find_codes(env, workdir)

    bits = transmitter.prbs7(BITS_SENT)
    deck, applied = write_deck(env, netlist, workdir, codes, bits)
    run_ngspice(deck, workdir, LANE_TIMEOUT)
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    names = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.vthp)", "v(xlane.vthn)", "v(xlane.clk_e)",
             "v(xlane.clk_o)", "v(clk_div)", "i(v_vdd)"] + [f"v({name})" for name in DOUT_PORTS + EOUT_PORTS]
    data = strictly_increasing(measure.read_wrdata(workdir / "lane.txt", names))
    figures = measure_lane(data, bits, env["vdd"])

    (workdir / "codes.json").write_text(json.dumps({**codes, **applied}, indent=1))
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


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
