# ------------------------------------------------------------------
# decks.py  block simulations that give the lane model its parameters
# ------------------------------------------------------------------
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches import aperture                         # noqa: E402
from benches.spice import run_timed  # noqa: E402
from model import measure                            # noqa: E402
from model.pi_code import CELLS, code_to_lines       # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
NGSPICE_TIMEOUT_S     = 600
INPUT_COMMON_MODE     = 0.724      # of vdd, at the slicer inputs
DAC_CODES             = 64

# offset Monte Carlo
OFFSET_SAMPLES        = 10         # enough for a sigma estimate, though not for a 3-sigma limit
OFFSET_SEED           = 1207
OFFSET_REACH_MV       = 24.0
OFFSET_STEPS          = 9
OFFSET_PRIOR_MV       = 50.0
OFFSET_GAP_SPREAD_MV  = 0.5        # spread of the hysteresis gap over instances
OFFSET_GAP_MV         = 10.0
OFFSET_CLOCK_EDGES    = 2          # at 1 ns decides the prior, at 2 ns the trial
OFFSET_RISE_MAX_S     = 180e-12    # the trial input must settle between the clock's fall and next rise
OFFSET_STOP           = "2.8n"     # q is read in reset, held by the SR latch

# ladder settling
LADDER_STEPS_NS       = (2.0, 16.0)
LADDER_HOLD_NS        = 14.0
LADDER_FINAL_NS       = 3.0        # the end of each hold gives the settled value

# wake
CTLE_RELEASE_NS       = 20.0
CTLE_STOP_NS          = 220.0
CTLE_WINDOW_NS        = 2.0        # one period of the 500 MHz square
CTLE_CM_TOLERANCE     = 0.010      # V
CTLE_SWING_TOLERANCE  = 0.05       # of the settled swing
CTLE_WAKE_CODES       = (16, 4)
SLICER_IDLE_NS        = 20.0       # after the clock buffer's coupling has settled
SLICER_SWAP_NS        = 24.0
SLICER_RELEASE_NS     = 28.0
SLICER_STOP_NS        = 34.0
SLICER_PI_CODE        = 0
SLICER_SPACING_NS     = (14.0, 19.5)  # clock edges read before idle, once clkbuf has settled
CLOCK_PERIOD_S        = 1e-9
CLOCK_SOURCE_OHMS     = 50.0
DESER_TREE_F          = 45e-15

GDC_PORTS  = [f"gdc{k}" for k in range(4, -1, -1)]
GDC2_PORTS = [f"gdc2_{k}" for k in range(2, -1, -1)]


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------
# netlist helpers
# ------------------------------------------------------------------

def subckt_ports(netlist_text, name):
    """Port names of a subcircuit, continuation lines included."""
    lines = netlist_text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BlockError(f"netlist has no subcircuit {name}")


def instance(netlist_text, cell, name, nets):
    """Instance line of a subcircuit with each port tied to the net given for its name."""
    ports = subckt_ports(netlist_text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BlockError(f"{cell}: no net given for port {', '.join(missing)}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def fill(template_name, values):
    """Template text with every @KEY@ replaced; a key left over raises."""
    text = (HERE / template_name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise BlockError(f"{template_name}: no value for {', '.join(left)}")
    return text


def bus(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def run_ngspice(deck, timeout=NGSPICE_TIMEOUT_S):
    """Run a deck in its own folder; raises on a non-zero exit, an error line or its CPU limit."""
    log, _ = run_timed(deck, BlockError, timeout, fails_on=("singular matrix",))
    return log.read_text(errors="replace")


def write(workdir, name, text):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / name
    path.write_text(text)
    return path


def front_end(netlist_text, gdc_nets=GDC_PORTS, gdc2_nets=GDC2_PORTS, slicer_clock="clk"):
    """Pads, termination, bias and both CTLE stages as wired in the lane, three slicers as load."""
    rows = [
        instance(netlist_text, "rx_pad", "padp", {"pad": "padp", "core": "inp", "vdd": "vdd", "vss": "0"}),
        instance(netlist_text, "rx_pad", "padn", {"pad": "padn", "core": "inn", "vdd": "vdd", "vss": "0"}),
        instance(netlist_text, "rx_term", "term", {"inp": "inp", "inn": "inn", "vcm": "vcm",
                                                   "vdd": "vdd", "vss": "0"}),
        instance(netlist_text, "rx_bias", "bias", {"iref": "iref", "pd": "pd", "nbias_ctle": "nbias_ctle",
                                                   "nbias_clk": "nbias_clk", "nbias_dac": "nbias_dac",
                                                   "vcm": "vcm", "vdd": "vdd", "vss": "0"}),
    ]
    peak = {"inp": "inp", "inn": "inn", "outp": "midp", "outn": "midn", "half": "half", "pd": "pd",
            "nbias": "nbias_ctle", "vdd": "vdd", "vss": "0"}
    peak.update(zip(GDC_PORTS, gdc_nets))
    shelf = {"inp": "midp", "inn": "midn", "outp": "slp", "outn": "sln", "half": "half", "pd": "pd",
             "nbias": "nbias_ctle", "vdd": "vdd", "vss": "0"}
    shelf.update(zip(GDC2_PORTS, gdc2_nets))
    rows.append(instance(netlist_text, "ctle_peak", "peak", peak))
    rows.append(instance(netlist_text, "ctle_shelf", "shelf", shelf))
    for k in range(3):
        rows.append(instance(netlist_text, "slicer_data", f"load{k}",
                             {"inp": "slp", "inn": "sln", "clk": slicer_clock, "q": f"lq{k}",
                              "qb": f"lqb{k}", "vdd": "vdd", "vss": "0"}))
    return "\n".join(rows)


def code_sources(codes, vdd):
    """DC sources for {net: bit}."""
    return "\n".join(f"v_{net} {net} 0 {vdd * bit:g}" for net, bit in codes.items())


def ctle_code_bits(gdc, gdc2, half=0):
    bits = dict(zip(GDC_PORTS, bus(gdc, 5)))
    bits.update(zip(GDC2_PORTS, bus(gdc2, 3)))
    bits["half"] = int(half)
    return bits


# ------------------------------------------------------------------
# slicer offset Monte Carlo
# ------------------------------------------------------------------

def offset_deck(header, netlist, workdir, vdd, cell, count=OFFSET_SAMPLES, seed=OFFSET_SEED,
                clock_rise_s=aperture.CLOCK_RISE_S):
    """Deck that searches the offset of count instances of slicer_data or slicer_err.

    clock_rise_s is the 20-80 % time of clk at the slicer pins, as the interpolator bench
    measures it at the corner.
    """
    if not (isinstance(clock_rise_s, (int, float)) and 0 < clock_rise_s <= OFFSET_RISE_MAX_S):
        raise BlockError(f"clock rise of {clock_rise_s!r} s does not fit the offset search")
    text = pathlib.Path(netlist).read_text()
    rows = []
    for k in range(count):
        rows += [f"vt{k} tp{k} pp dc 0", f"rp{k} tp{k} inp{k} 1k", f"rn{k} pn inn{k} 1k",
                 f"rc{k} ck clk{k} {aperture.CLOCK_OHMS:g}", f"cq{k} q{k} 0 5f"]
        nets = {"inp": f"inp{k}", "inn": f"inn{k}", "clk": f"clk{k}", "q": f"q{k}",
                "vdd": "vdd", "vss": "0"}
        if cell == "slicer_data":
            nets["qb"] = f"qb{k}"
            rows.append(f"cqb{k} qb{k} 0 5f")
        elif cell == "slicer_err":
            nets.update({"vthp": f"thp{k}", "vthn": f"thn{k}"})
            rows += [f"rtp{k} thr thp{k} 1k", f"rtn{k} thr thn{k} 1k"]
        else:
            raise BlockError(f"no offset search for {cell}")
        rows.append(instance(text, cell, f"s{k}", nets))
    clock = aperture.clock_pwl(aperture.PERIOD_S, False, vdd, OFFSET_CLOCK_EDGES, clock_rise_s)

    reach = OFFSET_REACH_MV * 1e-3
    control = [f"let half = {vdd / 2:g}", "echo offset_seed = $rndseed"]
    for prior, level in enumerate((-OFFSET_PRIOR_MV, OFFSET_PRIOR_MV)):
        pulse = f"0 1.55n 50p 50p 10n 20n"
        control += [f"alter @vpr[pulse] = [ {level * 0.5e-3:g} {pulse} ]",
                     f"alter @vprn[pulse] = [ {-level * 0.5e-3:g} {pulse} ]",
                     f"let lo = vector({count}) * 0 - {reach:g}",
                     f"let hi = vector({count}) * 0 + {reach:g}",
                     f"repeat {OFFSET_STEPS}",
                     "let mid = (lo + hi) / 2"]
        # Inside a repeat block ngspice cannot substitute an indexed vector ($&mid[k]), so
        # each element goes through a scalar vector and a string variable.
        for k in range(count):
            control += [f"let m{k} = mid[{k}]", f'set t{k} = "$&m{k}"', f"alter vt{k} dc = $t{k}"]
        control += [f"tran 5p {OFFSET_STOP} 0 20p", "let last = length(time) - 1"]
        for k in range(count):
            control += [f"if v(q{k})[last] > half", f"let hi[{k}] = mid[{k}]", "else",
                        f"let lo[{k}] = mid[{k}]", "end"]
        control += ["destroy all", "end", "let found = (lo + hi) / 2"]
        for k in range(count):
            control += [f"let f{k} = found[{k}]", f"echo offset_{prior}_{k} = $&f{k}"]
    deck = fill("offset_mc.sp", {
        "CELL": cell, "COUNT": count, "HEADER": header, "NETLIST": netlist, "SEED": seed,
        "CLOCK": clock, "VCM": f"{INPUT_COMMON_MODE}*vdd", "INSTANCES": "\n".join(rows),
        "CONTROL": "\n".join(control)})
    return write(workdir, f"offset_{cell}.sp", deck)


def read_offsets(log_text, count=OFFSET_SAMPLES, seed=OFFSET_SEED):
    """Offsets in mV of each instance, the mean of its two searches.

    The two searches of one instance start from opposite decisions and differ by the latch's
    hysteresis, which is much the same in every instance. A gap that varies from instance to
    instance means the mismatch was drawn again between the searches. The run must have drawn
    with the deck's own seed.
    """
    used = re.findall(r"^\s*offset_seed\s*=\s*(\S+)", log_text, re.M)
    if used != [str(seed)]:
        raise BlockError(f"offset run drew with seed {', '.join(used) or 'unknown'}, not {seed}")
    found = {}
    for match in re.finditer(r"^\s*offset_(\d)_(\d+)\s*=\s*(\S+)", log_text, re.M):
        found[(int(match.group(1)), int(match.group(2)))] = float(match.group(3)) * 1e3
    missing = [(prior, k) for prior in (0, 1) for k in range(count) if (prior, k) not in found]
    if missing:
        raise BlockError(f"offset search printed no result for {missing[:4]}")
    first = np.array([found[(0, k)] for k in range(count)])
    second = np.array([found[(1, k)] for k in range(count)])
    limit = OFFSET_REACH_MV - 2 * OFFSET_REACH_MV / 2 ** OFFSET_STEPS
    if np.any(np.abs(first) >= limit) or np.any(np.abs(second) >= limit):
        raise BlockError(f"an offset lies beyond the +-{OFFSET_REACH_MV:g} mV search")
    gap = first - second
    if np.std(gap) > OFFSET_GAP_SPREAD_MV or np.max(np.abs(gap)) > OFFSET_GAP_MV:
        raise BlockError("the two searches of one slicer disagree, the mismatch is not held")
    return (first + second) / 2


def offset_sigma_mv(offsets_mv):
    """Sigma that puts 3 sigma at |mean| + 3 s of the samples, which must differ."""
    samples = np.asarray(offsets_mv, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise BlockError("at least 8 finite offset samples are needed")
    if np.unique(np.round(samples, 6)).size < samples.size // 2:
        raise BlockError("offset samples repeat, the mismatch draw did not take effect")
    return abs(float(np.mean(samples))) / 3 + float(np.std(samples, ddof=1))


# ------------------------------------------------------------------
# noise
# ------------------------------------------------------------------

def noise_deck(header, netlist, workdir, vdd, pairs):
    text = pathlib.Path(netlist).read_text()
    sources = code_sources(ctle_code_bits(0, 0), vdd)
    steps = []
    for gdc, gdc2 in pairs:
        for net, bit in ctle_code_bits(gdc, gdc2).items():
            steps.append(f"alter v_{net} dc = {vdd * bit:g}")
        steps += ["noise v(slp, sln) vsrcp dec 20 1e5 1e10",
                  f"echo noise_pair = {gdc} {gdc2}",
                  "print onoise_total",
                  "destroy all"]
    deck = fill("noise.sp", {"COUNT": len(pairs), "HEADER": header, "NETLIST": netlist,
                             "CODE_SOURCES": sources, "INSTANCES": front_end(text),
                             "STEPS": "\n".join(steps)})
    return write(workdir, "noise.sp", deck)


def read_noise(log_text, pairs):
    """{pair: rms mV} from the log, in the order the deck ran them."""
    found = {}
    current = None
    for line in log_text.splitlines():
        pair = re.match(r"\s*noise_pair\s*=\s*(\d+)\s+(\d+)\s*$", line)
        if pair:
            current = (int(pair.group(1)), int(pair.group(2)))
            continue
        total = re.match(r"\s*onoise_total\s*=\s*(\S+)", line)
        if total and current is not None:
            value = float(total.group(1))
            if not (math.isfinite(value) and value > 0):
                raise BlockError(f"noise of pair {current} is {value}")
            found[current] = value * 1e3
            current = None
    missing = [pair for pair in pairs if tuple(pair) not in found]
    if missing:
        raise BlockError(f"no integrated noise for pairs {missing}")
    return found


# ------------------------------------------------------------------
# ladder settling
# ------------------------------------------------------------------

def ladder_deck(header, netlist, workdir, vdd):
    text = pathlib.Path(netlist).read_text()
    first, second = LADDER_STEPS_NS
    edge = 0.05
    sources = []
    for bit in range(6):
        high = f"{vdd:g}"
        sources.append(f"vc{bit} cs{bit} 0 pwl(0 0 {first - edge}n 0 {first}n {high} "
                       f"{second - edge}n {high} {second}n 0)")
        sources.append(f"rc{bit} cs{bit} code{bit} 200")
    nets = {f"code{bit}": f"code{bit}" for bit in range(6)}
    nets.update({"range": "range", "nbias": "nbias_dac", "vthp": "vthp", "vthn": "vthn",
                 "vdd": "vdd", "vss": "0"})
    rows = [instance(text, "dac_ladder", "dac", nets),
            instance(text, "rx_bias", "bias", {"iref": "iref", "pd": "pd", "nbias_ctle": "nbias_ctle",
                                               "nbias_clk": "nbias_clk", "nbias_dac": "nbias_dac",
                                               "vcm": "vcm", "vdd": "vdd", "vss": "0"}),
            instance(text, "slicer_err", "err", {"inp": "inp", "inn": "inn", "vthp": "vthp",
                                                 "vthn": "vthn", "clk": "clk", "q": "q",
                                                 "vdd": "vdd", "vss": "0"})]
    deck = fill("ladder_settle.sp", {"HEADER": header, "NETLIST": netlist,
                                     "CODE_SOURCES": "\n".join(sources), "INSTANCES": "\n".join(rows),
                                     "VCM": f"{INPUT_COMMON_MODE}*vdd", "VDD": f"{vdd:g}",
                                     "STOP": f"{LADDER_STEPS_NS[1] + LADDER_HOLD_NS:g}n",
                                     "OUTPUT0": "ladder_range0.txt", "OUTPUT1": "ladder_range1.txt"})
    return write(workdir, "ladder_settle.sp", deck)


def settling_ns(edges, threshold, step, final, half_lsb):
    """Time from a step to the last clock edge whose threshold is off by more than half_lsb,
    interpolated to where the error reaches half_lsb on its way to the next edge."""
    edges = np.asarray(edges, dtype=float)
    error = np.abs(np.asarray(threshold, dtype=float) - final)
    if edges.size < 3 or edges.shape != error.shape or not (half_lsb > 0):
        raise BlockError("settling needs edges, thresholds of the same length and a positive half LSB")
    outside = np.flatnonzero(error > half_lsb)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == edges.size - 1:
        raise BlockError("threshold never settles within half an LSB")
    if last == 0 and edges[0] > step:
        fraction = 1.0
    else:
        fraction = (error[last] - half_lsb) / (error[last] - error[last + 1])
    return float((edges[last] + fraction * (edges[last + 1] - edges[last]) - step) * 1e9)


def ladder_settling(waves, vdd):
    """Worst of the up and down full-scale steps of one run, in ns, with the half LSB in mV."""
    time = waves["time"]
    threshold = waves["v(vthp)"] - waves["v(vthn)"]
    edges = measure_edges(time, waves["v(clk)"], vdd / 2)
    values = measure.sample(time, threshold, edges)
    finals = []
    for step in LADDER_STEPS_NS:
        end = (step + LADDER_HOLD_NS) * 1e-9
        inside = (edges > end - LADDER_FINAL_NS * 1e-9) & (edges < end)
        if np.count_nonzero(inside) < 2:
            raise BlockError("too few clock edges at the end of a hold")
        finals.append(float(np.mean(values[inside])))
    half_lsb = abs(finals[0] - finals[1]) / (DAC_CODES - 1) / 2
    worst = 0.0
    for step, final in zip(LADDER_STEPS_NS, finals):
        start, end = step * 1e-9, (step + LADDER_HOLD_NS) * 1e-9
        inside = (edges > start) & (edges < end)
        worst = max(worst, settling_ns(edges[inside], values[inside], start, final, half_lsb))
    return worst, half_lsb * 1e3


def measure_edges(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    if index.size == 0:
        raise BlockError("no rising clock edge")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------
# CTLE wake
# ------------------------------------------------------------------

def ctle_wake_deck(header, netlist, workdir, vdd, pair=CTLE_WAKE_CODES):
    text = pathlib.Path(netlist).read_text()
    deck = fill("ctle_wake.sp", {
        "HEADER": header, "NETLIST": netlist, "GDC": pair[0], "GDC2": pair[1],
        "RELEASE": f"{CTLE_RELEASE_NS}n", "RELEASE_END": f"{CTLE_RELEASE_NS + 0.1}n",
        "CODE_SOURCES": code_sources(ctle_code_bits(*pair), vdd), "INSTANCES": front_end(text),
        "STOP": f"{CTLE_STOP_NS}n", "OUTPUT": "ctle_wake.txt"})
    return write(workdir, "ctle_wake.sp", deck)


def ctle_wake_us(time, outp, outn, release_s, window_s=CTLE_WINDOW_NS * 1e-9,
                 cm_tolerance=CTLE_CM_TOLERANCE, swing_tolerance=CTLE_SWING_TOLERANCE):
    """Time from release until the output's common mode and swing stay within tolerance.

    Both are taken window by window, and the settled values are the medians of the last
    tenth of the run.
    """
    time, outp = measure._waveform(time, outp, "outp")
    _, outn = measure._waveform(time, outn, "outn")
    starts = np.arange(release_s, time[-1] - window_s, window_s)
    if starts.size < 20:
        raise BlockError("the run after release is too short for a settling measurement")
    common, swing = [], []
    for start in starts:
        inside = (time >= start) & (time < start + window_s)
        if np.count_nonzero(inside) < 4:
            raise BlockError("too few points in a settling window")
        common.append(np.mean(outp[inside] + outn[inside]) / 2)
        swing.append(np.ptp(outp[inside] - outn[inside]))
    common, swing = np.array(common), np.array(swing)
    share = max(2, starts.size // 10)
    tail = slice(-share, None)

    # the last tenth must not drift against the tenth before it
    previous = slice(-2 * share, -share)
    if (abs(np.mean(common[tail]) - np.mean(common[previous])) > cm_tolerance / 2
            or abs(np.mean(swing[tail]) - np.mean(swing[previous])) > swing_tolerance / 2 * np.mean(swing[tail])):
        raise BlockError("the CTLE output is still settling at the end of the run")
    bad = (np.abs(common - np.median(common[tail])) > cm_tolerance) | (
        np.abs(swing - np.median(swing[tail])) > swing_tolerance * np.median(swing[tail]))
    if np.median(swing[tail]) <= 0:
        raise BlockError("the CTLE output carries no swing")
    outside = np.flatnonzero(bad)
    if outside.size and outside[-1] >= starts.size - max(2, starts.size // 10):
        raise BlockError("the CTLE output is still settling at the end of the run")
    end = starts[outside[-1]] + window_s if outside.size else release_s
    return float((end - release_s) * 1e6)


# ------------------------------------------------------------------
# slicer wake
# ------------------------------------------------------------------

def slicer_clock_nets(netlist_text):
    """Nets of the even, odd and error slicer clocks and the deserialiser clocks of clkbuf."""
    ports = subckt_ports(netlist_text, "clkbuf")
    if all(name in ports for name in ("clk_e", "clk_o", "clk_x")):
        return {"even": "clk_e", "odd": "clk_o", "error": "clk_x"}, [p for p in ("clk_d", "clkb_d") if p in ports]
    if "clk" in ports and "clkb" in ports:
        return {"even": "clk", "odd": "clkb", "error": "clk"}, []
    raise BlockError(f"clkbuf ports {' '.join(ports)} name no slicer clocks")


def quadrature_clocks(vdd):
    """Bench quadrature clocks at 1 GHz, 50 ohm, I leading Q, as the interpolator bench has them."""
    from benches import pi as pi_bench
    rows = []
    for name, delay, inverted in (("clkip", 0.0, False), ("clkin", 0.0, True),
                                  ("clkqp", CLOCK_PERIOD_S / 4, False), ("clkqn", CLOCK_PERIOD_S / 4, True)):
        rows.append(f"v{name} s_{name} 0 {pi_bench.clock_pwl(delay, inverted, CLOCK_PERIOD_S)}")
        rows.append(f"r{name} s_{name} {name} {CLOCK_SOURCE_OHMS:g}")
    return "\n".join(rows)


def slicer_wake_deck(header, netlist, workdir, vdd, code=SLICER_PI_CODE):
    text = pathlib.Path(netlist).read_text()
    clocks, deser = slicer_clock_nets(text)
    sel, si, sq = code_to_lines(code)
    lines = {f"sel{k}": sel[k] for k in range(CELLS)}
    lines.update({"si": si, "sq": sq})
    pi_nets = {name: name for name in ("clkip", "clkin", "clkqp", "clkqn", "si", "sq", "half", "vdd")}
    pi_nets.update({f"sel{k}": f"sel{k}" for k in range(CELLS)})
    pi_nets.update({"nbias": "nbias_clk", "outp": "pip", "outn": "pin", "vss": "0"})
    buffer_nets = {name: name for name in ("pd", "vdd", "clk_e", "clk_o", "clk_x", "clk_d", "clkb_d",
                                           "clk", "clkb")}
    buffer_nets.update({"inp": "pip", "inn": "pin", "nbias": "nbias_clk", "vss": "0"})
    rows = [
        instance(text, "rx_bias", "bias", {"iref": "iref", "pd": "pd", "nbias_ctle": "nbias_ctle",
                                           "nbias_clk": "nbias_clk", "nbias_dac": "nbias_dac",
                                           "vcm": "vcm", "vdd": "vdd", "vss": "0"}),
        instance(text, "pi", "pi", pi_nets),
        instance(text, "clkbuf", "clkbuf", buffer_nets),
        instance(text, "slicer_data", "even", {"inp": "slp", "inn": "sln", "clk": clocks["even"],
                                               "q": "q_even", "qb": "qb_even", "vdd": "vdd", "vss": "0"}),
        instance(text, "slicer_data", "odd", {"inp": "slp", "inn": "sln", "clk": clocks["odd"],
                                              "q": "q_odd", "qb": "qb_odd", "vdd": "vdd", "vss": "0"}),
        instance(text, "slicer_err", "error", {"inp": "slp", "inn": "sln", "vthp": "vthp", "vthn": "vthn",
                                               "clk": clocks["error"], "q": "q_error", "vdd": "vdd",
                                               "vss": "0"}),
    ]
    loads = [f"cq_{name} q_{name} 0 5f" for name in ("even", "odd", "error")]
    loads += [f"cw_{net} {net} 0 10f" for net in sorted(set(clocks.values()))]
    loads += [f"cd_{net} {net} 0 {DESER_TREE_F:g}" for net in deser]
    vectors = [f"v({net})" for net in sorted(set(clocks.values()))] + [
        "v(q_even)", "v(q_odd)", "v(q_error)", "v(pd)"]
    deck = fill("slicer_wake.sp", {
        "HEADER": header, "NETLIST": netlist, "IDLE": f"{SLICER_IDLE_NS}n",
        "IDLE_END": f"{SLICER_IDLE_NS + 0.1}n", "RELEASE": f"{SLICER_RELEASE_NS}n",
        "RELEASE_END": f"{SLICER_RELEASE_NS + 0.1}n", "SWAP": f"{SLICER_SWAP_NS}n",
        "SWAP_END": f"{SLICER_SWAP_NS + 0.1}n", "VCM": f"{INPUT_COMMON_MODE}*vdd",
        "CLOCKS": quadrature_clocks(vdd), "CODE_SOURCES": code_sources(lines, vdd),
        "INSTANCES": "\n".join(rows), "CLOCK_LOADS": "\n".join(loads),
        "STOP": f"{SLICER_STOP_NS}n", "OUTPUT": "slicer_wake.txt", "VECTORS": " ".join(vectors)})
    return write(workdir, "slicer_wake.sp", deck), clocks, vectors


def slicer_wake_us(time, decision, release_s, swap_s, vdd):
    """Time from release until the slicer output holds the new, correct level (high).

    The output must be low before the input swaps sign, so that the held decision is wrong.
    """
    time, decision = measure._waveform(time, decision, "slicer output")
    before = decision[(time > swap_s - 5e-9) & (time < swap_s)]
    if before.size == 0 or np.any(before > 0.5 * vdd):
        raise BlockError("slicer output is not low before the input turns positive")
    after = time > release_s
    high = decision[after] > 0.5 * vdd
    if not high[-1]:
        raise BlockError("slicer output never turns high after release")
    low = np.flatnonzero(~high)
    first = 0 if low.size == 0 else low[-1] + 1
    return float((time[after][first] - release_s) * 1e6)


def clock_spacing_ui(time, clocks, vdd, window_s, period_s=CLOCK_PERIOD_S):
    """Rising edges of the odd and error slicer clocks after the even one's, in UI.

    clocks maps "even", "odd" and "error" to their waveforms. Each even edge in the window
    is paired with the other clock's edge that lies from a quarter period before it to
    three quarters after it, and the median of those delays is taken. A UI is half a
    clock period.
    """
    start, end = window_s
    even = measure_edges(time, clocks["even"], vdd / 2)
    even = even[(even >= start) & (even <= end)]
    if even.size < 2:
        raise BlockError("fewer than two even clock edges in the spacing window")
    spacing = {}
    for name in ("odd", "error"):
        edges = measure_edges(time, clocks[name], vdd / 2)
        delays = []
        for edge in even:
            after = edges[(edges >= edge - period_s / 4) & (edges < edge + 3 * period_s / 4)]
            if after.size != 1:
                raise BlockError(f"{name} clock has {after.size} edges in one period of the even clock")
            delays.append(after[0] - edge)
        spacing[name] = float(np.median(delays) / (period_s / 2))
    return spacing


# ------------------------------------------------------------------
# deserialiser latency
# ------------------------------------------------------------------

def deser_latency_ns(header, netlist, workdir, corner, bits=96, rate="full"):
    """Oldest sample of a word to its capture by the logic, from the deserialiser bench.

    The word is launched on a falling edge of clk_div and captured half a clk_div period
    later. rate is "full" (2 GBd) or "half".
    """
    sys.path.insert(0, str(ROOT / "char"))
    from char.deser import deser_bench
    from kit_header import header as kit_header

    if rate not in deser_bench.PERIODS_S:
        raise BlockError(f"no deserialiser rate {rate!r}")
    period = deser_bench.PERIODS_S[rate]
    data = deser_bench.prbs7(bits)
    errors = deser_bench.prbs7(bits // 2, seed=0x35) ^ 1
    text = deser_bench.deck(corner, period, data, errors, deser_bench.SLICER_DELAY_S)
    own = kit_header(corner)
    if own not in text:
        raise BlockError("deserialiser deck does not carry the kit header where expected")
    text = text.replace(own, f".include {header}\n")
    text = text.replace(f".include {ROOT}/ip/deser.spice", f".include {netlist}")
    workdir = pathlib.Path(workdir)
    deser_bench.simulate(workdir, text)
    result = deser_bench.analyse(workdir, corner, period, data, errors)
    if not result.passed:
        raise BlockError(f"deserialiser bench failed: {result}")
    launch_ns = result.latency_first_cycles * period * 1e9
    return launch_ns - result.clock_to_out_ps * 1e-3 + 2 * period * 1e9


# ------------------------------------------------------------------
# termination
# ------------------------------------------------------------------

TERMINATION_DRIVE_V   = 0.05       # either side of the common mode
TERMINATION_CM        = 0.69       # of vdd, near the centre tap's own level
TERMINATION_CM_OHMS   = 20e3


def termination_deck(header, netlist, workdir, vdd):
    """DC deck of rx_term alone, driven differentially about its common mode."""
    text = pathlib.Path(netlist).read_text()
    row = instance(text, "rx_term", "term", {"inp": "inp", "inn": "inn", "vcm": "vcm", "vdd": "vdd", "vss": "0"})
    deck = f"""* rx_term differential resistance
.include {header}
.include {netlist}

v_vdd vdd 0 {vdd:g}
v_cm  cm  0 {TERMINATION_CM * vdd:g}
r_cm  cm  vcm {TERMINATION_CM_OHMS:g}
v_p   inp cm {TERMINATION_DRIVE_V:g}
v_n   inn cm {-TERMINATION_DRIVE_V:g}
{row}

.control
set num_threads=1
op
let rdiff_ohm = {2 * TERMINATION_DRIVE_V:g} / (-i(v_p))
echo "rdiff_ohm = $&rdiff_ohm"
quit 0
.endc
.end
"""
    return write(workdir, "termination.sp", deck)


def read_termination(log_text):
    """Differential resistance in ohm from the termination deck's log."""
    match = re.search(r"^\s*rdiff_ohm\s*=\s*(\S+)", log_text, re.M)
    if not match:
        raise BlockError("the termination deck printed no resistance")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BlockError(f"unreadable termination resistance {match.group(1)!r}") from None
    if not (math.isfinite(value) and 20 < value < 500):
        raise BlockError(f"termination of {value!r} ohm is not plausible")
    return value
