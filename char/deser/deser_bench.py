# ------------------------------------------------------------------
# deser_bench.py  bit-true transistor testbench of the deserialiser
# ------------------------------------------------------------------
import argparse
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "char"))
from delay import crossings, waveform  # noqa: E402
from kit_header import CORNERS, header  # noqa: E402
from benches.spice import run_timed  # noqa: E402
from model.measure import compare_bits, read_wrdata, words_to_bits  # noqa: E402

# stimulus              value
CLOCK_EDGE_S          = 40e-12     # 20-80 %
DATA_EDGE_S           = 40e-12     # 20-80 %
CLOCK_SOURCE_OHM      = 100.0
DATA_SOURCE_OHM       = 1000.0
OUTPUT_LOAD_F         = 5e-15
CLK_DIV_LOAD_F        = 10e-15
SLICER_DELAY_S        = 150e-12    # data change after the sampling edge
FIRST_CLOCK_S         = 2e-9       # first rising edge of clk
SETTLE_CYCLES         = 8          # clk cycles before words are checked
PERIODS_S             = {"full": 1e-9, "half": 2e-9}
NGSPICE_TIMEOUT_S     = 900

DATA_PORTS  = [f"dout{k}" for k in range(8)]
ERROR_PORTS = [f"eout{k}" for k in range(4)]
INTERNAL    = ["x1.se3", "x1.so3", "x1.sx3", "x1.se0", "x1.so0", "x1.sx0", "x1.re", "x1.rx",
               "x1.wck", "x1.ckt", "x1.ckc", "de", "do", "ee"]


class Result(NamedTuple):
    words: int
    bits_compared: int
    data_errors: int
    error_bit_errors: int
    lag: int
    power_mw: float
    clock_to_out_ps: float
    output_setup_ps: float
    output_hold_ps: float
    capture_setup_ps: float
    capture_hold_ps: float
    input_setup_ps: float
    input_hold_ps: float
    transfer_setup_ps: float
    transfer_hold_ps: float
    latency_first_cycles: float
    latency_last_cycles: float

    @property
    def passed(self):
        return (self.data_errors == 0 and self.error_bit_errors == 0 and self.lag % 2 == 0
                and self.bits_compared >= 8 * self.words)


# ------------------------------------------------------------------
# patterns
# ------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for k in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[k] = state & 1
        state = ((state << 1) | new) & 0x7F
    return bits


# ------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------

def sample_words(t, waves, strobes, vdd):
    """Words read at the strobe instants; waves[k] is bit k.

    A sample between 20 % and 80 % of vdd is an output caught switching and raises.
    """
    if len(waves) == 0:
        raise ValueError("no output waveforms")
    strobes = np.asarray(strobes, dtype=float)
    if strobes.ndim != 1 or strobes.size == 0:
        raise ValueError("no strobe instants")
    words = np.zeros(strobes.size, dtype=np.int64)
    for bit, v in enumerate(waves):
        tt, vv = waveform(t, v)
        if strobes.min() < tt[0] or strobes.max() > tt[-1]:
            raise ValueError("strobe instants leave the waveform")
        values = np.interp(strobes, tt, vv)
        undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
        if np.any(undecided):
            when = strobes[np.argmax(undecided)]
            raise ValueError(f"bit {bit} is switching at the strobe at {when * 1e9:.3f} ns")
        words |= (values > 0.5 * vdd).astype(np.int64) << bit
    return words


def window_margins(changes, strobes):
    """Worst setup and hold of strobes against data changes.

    Setup is the time from the last change before a strobe, hold the time from a strobe
    to the next change. A strobe with no change on one side does not count on that side.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    strobes = np.asarray(strobes, dtype=float)
    if strobes.ndim != 1 or strobes.size == 0:
        raise ValueError("no strobe instants")
    if changes.ndim != 1 or changes.size == 0:
        raise ValueError("no data changes")
    position = np.searchsorted(changes, strobes)
    before = position > 0
    after = position < changes.size
    setup = strobes[before] - changes[position[before] - 1]
    hold = changes[position[after]] - strobes[after]
    if setup.size == 0 or hold.size == 0:
        raise ValueError("changes lie only on one side of the strobes")
    return float(setup.min()), float(hold.min())


def check_words(sent_data, sent_errors, data_words, error_words):
    """Compare words with the sent bits; returns (bits compared, data errors, error-bit errors, lag)."""
    data, errors = words_to_bits(data_words, error_words)
    count, data_errors, lag = compare_bits(sent_data, data, max_lag=len(sent_data) - 64)
    if lag % 2:
        return count, data_errors, len(errors), lag
    sent_errors = np.asarray(sent_errors)
    start = max(0, -lag // 2)
    stop = min(errors.size, sent_errors.size - lag // 2)
    if stop - start < 1:
        raise ValueError("error bits do not overlap the sent error pattern")
    error_bit_errors = int(np.count_nonzero(errors[start:stop] != sent_errors[start + lag // 2:stop + lag // 2]))
    return count, data_errors, error_bit_errors, lag


def latency_cycles(strobes, falls, clock_to_out, lag, first_sample, period):
    """Clock cycles from the slicer sample of dout[0] and of dout[7] to the launch of their word.

    Word j is read at strobes[j] and its dout[0] is sent bit 8j + lag; even bit 2k is
    sampled at first_sample + k * period and the word is launched clock_to_out after the
    last clk_div fall before its strobe.
    """
    strobes = np.asarray(strobes, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if strobes.size == 0 or falls.size == 0:
        raise ValueError("no strobes or no clk_div falls")
    if lag % 2:
        raise ValueError("dout[0] must carry an even bit")
    if not period > 0:
        raise ValueError("period must be positive")
    word = strobes.size // 2
    earlier = falls[falls < strobes[word]]
    if earlier.size == 0:
        raise ValueError("no clk_div fall before the strobe")
    launch = earlier[-1] + clock_to_out
    sample_first = first_sample + (8 * word + lag) // 2 * period
    return (launch - sample_first) / period, (launch - sample_first) / period - 3.5


def average_power(t, supply_current, vdd, t_start, t_stop):
    """Mean power drawn from a supply source over [t_start, t_stop], in W."""
    t, current = waveform(t, supply_current)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("power window is empty or leaves the waveform")
    grid = np.linspace(t_start, t_stop, 20001)
    return float(-vdd * np.trapezoid(np.interp(grid, t, current), grid) / (t_stop - t_start))


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def _pwl(bits, first_edge, spacing, vdd, edge):
    ramp = edge / 0.6
    points = [(0.0, vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            middle = first_edge + k * spacing
            points.append((middle - ramp / 2, vdd * bits[k - 1]))
            points.append((middle + ramp / 2, vdd * bits[k]))
    return " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in points)


def deck(corner, period, data, errors, slicer_delay, clock_skew=0.0, start="op"):
    vdd = CORNERS[corner][3]
    cycles = len(data) // 2
    ramp = CLOCK_EDGE_S / 0.6
    stop = FIRST_CLOCK_S + (cycles + 0.5) * period
    even = data[0::2]
    odd = data[1::2]

    # each slicer output changes slicer_delay after its own sampling edge and holds one period;
    # the odd slicer follows clkb, skew included
    de = _pwl(even, FIRST_CLOCK_S + slicer_delay, period, vdd, DATA_EDGE_S)
    do = _pwl(odd, FIRST_CLOCK_S + clock_skew + period / 2 + slicer_delay, period, vdd, DATA_EDGE_S)
    ee = _pwl(errors, FIRST_CLOCK_S + slicer_delay, period, vdd, DATA_EDGE_S)
    loads = "\n".join(f"C{name} {name} 0 {OUTPUT_LOAD_F}" for name in DATA_PORTS + ERROR_PORTS)
    supply = f"{vdd}"
    initial = ""
    options = ""
    if start == "ramp":
        # every node starts at 0 V and the supply rises over 1 ns before the first clock edge
        supply = f"pwl(0 0 1n {vdd})"
        options = " uic"
    elif start != "op":
        # clkb is high at the start, so each divider flip-flop holds one value in its master
        # latch and passes it through its slave: m = q, mb = s = not q
        state = int(start)
        forced = []
        for name, bit in (("da", state >> 1 & 1), ("db", state & 1)):
            high, low = vdd * bit, vdd * (1 - bit)
            forced += [f"v(x1.{name})={high}", f"v(x1.x{name}.m)={high}",
                       f"v(x1.x{name}.mb)={low}", f"v(x1.x{name}.s)={low}"]
        initial = ".ic " + " ".join(forced)
    saves = " ".join(["clk", "clk_div"] + DATA_PORTS + ERROR_PORTS + INTERNAL + ["i(vdd)"])
    return f"""* deserialiser bit-true bench, {corner}
{header(corner)}
.include {ROOT}/ip/deser.spice

vdd vdd 0 {supply}

* clocks, 100 ohm source
vclk clk_s 0 pulse(0 {vdd} {(FIRST_CLOCK_S - ramp / 2) * 1e12:.2f}p {ramp * 1e12:.2f}p {ramp * 1e12:.2f}p {(period / 2 - ramp) * 1e12:.2f}p {period * 1e12:.2f}p)
vclkb clkb_s 0 pulse({vdd} 0 {(FIRST_CLOCK_S + clock_skew - ramp / 2) * 1e12:.2f}p {ramp * 1e12:.2f}p {ramp * 1e12:.2f}p {(period / 2 - ramp) * 1e12:.2f}p {period * 1e12:.2f}p)
rclk clk_s clk {CLOCK_SOURCE_OHM}
rclkb clkb_s clkb {CLOCK_SOURCE_OHM}

* slicer outputs
vde de_s 0 pwl({de})
vdo do_s 0 pwl({do})
vee ee_s 0 pwl({ee})
rde de_s de {DATA_SOURCE_OHM}
rdo do_s do {DATA_SOURCE_OHM}
ree ee_s ee {DATA_SOURCE_OHM}

X1 de do ee clk clkb {" ".join(reversed(DATA_PORTS))} {" ".join(reversed(ERROR_PORTS))} clk_div vdd 0 deser
{loads}
Cclk_div clk_div 0 {CLK_DIV_LOAD_F}
{initial}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p {stop * 1e12:.1f}p{options}
wrdata waves.txt {saves}
.endc
.end
"""


# ------------------------------------------------------------------
# run and check
# ------------------------------------------------------------------

def simulate(workdir, text):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "bench.sp").write_text(text)
    run_timed(workdir / "bench.sp", RuntimeError, NGSPICE_TIMEOUT_S)
    if not (workdir / "waves.txt").is_file():
        raise RuntimeError(f"ngspice left no waves.txt in {workdir}")


def run(corner, rate, bits, workdir, slicer_delay=SLICER_DELAY_S, clock_skew=0.0, start="op"):
    period = PERIODS_S[rate]
    vdd = CORNERS[corner][3]
    data = prbs7(bits)
    errors = prbs7(bits // 2, seed=0x35) ^ 1
    simulate(workdir, deck(corner, period, data, errors, slicer_delay, clock_skew, start))
    return analyse(workdir, corner, period, data, errors)


def analyse(workdir, corner, period, data, errors):
    vdd = CORNERS[corner][3]
    names = ["clk", "clk_div"] + DATA_PORTS + ERROR_PORTS + INTERNAL + ["i(vdd)"]
    waves = read_wrdata(workdir / "waves.txt", names)
    t = waves["time"]
    half = vdd / 2

    # words as the logic reads them, on the rising edge of clk_div
    settle = FIRST_CLOCK_S + SETTLE_CYCLES * period
    strobes = crossings(t, waves["clk_div"], half, "rise")
    strobes = strobes[strobes > settle]
    data_words = sample_words(t, [waves[name] for name in DATA_PORTS], strobes, vdd)
    error_words = sample_words(t, [waves[name] for name in ERROR_PORTS], strobes, vdd)
    count, data_errors, error_bit_errors, lag = check_words(data, errors, data_words, error_words)

    # launch on the falling edge of clk_div
    falls = crossings(t, waves["clk_div"], half, "fall")
    falls = falls[falls > settle]
    changes = np.concatenate([crossings(t, waves[name], half, "both") for name in DATA_PORTS + ERROR_PORTS])
    changes = changes[changes > settle]
    clock_to_out = float(np.min([np.min(changes[changes > fall] - fall) for fall in falls[:-1]]))
    output_setup, output_hold = window_margins(changes, strobes)

    # chain to word register, at the word clock
    word_clock = crossings(t, waves["x1.wck"], half, "rise")
    word_clock = word_clock[word_clock > settle]
    chain = np.concatenate([crossings(t, waves[name], half, "both")
                            for name in ("x1.se3", "x1.so3", "x1.sx3", "x1.se0", "x1.so0", "x1.sx0")])
    capture_setup, capture_hold = window_margins(chain[chain > settle - period], word_clock)

    # slicer outputs at the retiming flip-flops, and the clkb to clk transfer
    rises = {name: crossings(t, waves[f"x1.{name}"], half, "rise") for name in ("ckt", "ckc")}
    input_margins = []
    for port, clock in (("de", "ckc"), ("ee", "ckc"), ("do", "ckt")):
        changes_in = crossings(t, waves[port], half, "both")
        input_margins.append(window_margins(changes_in[changes_in > settle - period], rises[clock][rises[clock] > settle]))
    input_setup = min(margin[0] for margin in input_margins)
    input_hold = min(margin[1] for margin in input_margins)
    retimed = np.concatenate([crossings(t, waves[name], half, "both") for name in ("x1.re", "x1.rx")])
    transfer_setup, transfer_hold = window_margins(retimed[retimed > settle - period],
                                                   rises["ckt"][rises["ckt"] > settle])

    latency_first = latency_last = math.nan
    if lag % 2 == 0:
        latency_first, latency_last = latency_cycles(strobes, falls, clock_to_out, lag, FIRST_CLOCK_S, period)

    start = falls[0]
    stop_time = falls[-1]
    power = average_power(t, waves["i(vdd)"], vdd, start, stop_time)
    return Result(len(strobes), count, data_errors, error_bit_errors, lag, power * 1e3,
                  clock_to_out * 1e12, output_setup * 1e12, output_hold * 1e12,
                  capture_setup * 1e12, capture_hold * 1e12, input_setup * 1e12, input_hold * 1e12,
                  transfer_setup * 1e12, transfer_hold * 1e12, latency_first, latency_last)


def report(label, result):
    status = "pass" if result.passed else "FAIL"
    print(f"{label:<22} {status}  words {result.words:3d}  bits {result.bits_compared:4d}  "
          f"errors {result.data_errors}/{result.error_bit_errors}  lag {result.lag:3d}  "
          f"power {result.power_mw:.3f} mW  tco {result.clock_to_out_ps:.0f} ps  "
          f"out setup/hold {result.output_setup_ps:.0f}/{result.output_hold_ps:.0f} ps  "
          f"input {result.input_setup_ps:.0f}/{result.input_hold_ps:.0f} ps  "
          f"transfer {result.transfer_setup_ps:.0f}/{result.transfer_hold_ps:.0f} ps  "
          f"capture {result.capture_setup_ps:.0f}/{result.capture_hold_ps:.0f} ps  "
          f"latency {result.latency_first_cycles:.2f}/{result.latency_last_cycles:.2f} cycles", flush=True)


def _probe(corner, rate, bits, workdir, reference, **stimulus):
    """True when the words are right and arrive with the latency of the reference run."""
    try:
        result = run(corner, rate, bits, workdir, **stimulus)
    except (RuntimeError, ValueError):
        return False
    return result.passed and abs(result.latency_first_cycles - reference) < 0.5


def _edge(corner, rate, bits, workdir, reference, name, good, bad, resolution):
    while abs(bad - good) > resolution:
        middle = 0.5 * (good + bad)
        if _probe(corner, rate, bits, workdir, reference, **{name: middle}):
            good = middle
        else:
            bad = middle
    return good


def search(corner, rate, bits, workdir, reference, name, nominal, low, high, resolution=10e-12):
    """Lowest and highest value of one stimulus parameter that still passes, found by bisection."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        lowest = pool.submit(_edge, corner, rate, bits, workdir / "low", reference, name, nominal, low, resolution)
        highest = pool.submit(_edge, corner, rate, bits, workdir / "high", reference, name, nominal, high,
                              resolution)
        return lowest.result(), highest.result()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS) + ["all"], default="all")
    parser.add_argument("--rate", choices=sorted(PERIODS_S) + ["both"], default="both")
    parser.add_argument("--bits", type=int, default=160)
    parser.add_argument("--delay-ps", type=float, default=SLICER_DELAY_S * 1e12)
    parser.add_argument("--skew-ps", type=float, default=0.0, help="clkb late by this much")
    parser.add_argument("--start", default="op", choices=["op", "ramp", "0", "1", "2", "3"],
                        help="operating point, supply ramp, or divider state (da db) forced at the start")
    parser.add_argument("--window", action="store_true", help="search the slicer delay window")
    parser.add_argument("--skew-window", action="store_true", help="search the clk to clkb skew window")
    parser.add_argument("--work", default="/tmp/deser_bench")
    args = parser.parse_args()
    corners = sorted(CORNERS) if args.corner == "all" else [args.corner]
    rates = sorted(PERIODS_S) if args.rate == "both" else [args.rate]
    cases = [(corner, rate) for corner in corners for rate in rates]
    work = pathlib.Path(args.work)

    def nominal(case):
        corner, rate = case
        return run(corner, rate, args.bits, work / f"{corner}_{rate}", args.delay_ps * 1e-12,
                   args.skew_ps * 1e-12, args.start)

    failed = False
    searching = args.window or args.skew_window
    with ThreadPoolExecutor(max_workers=1 if searching else 2) as pool:
        results = list(pool.map(nominal, cases))
    for (corner, rate), result in zip(cases, results):
        report(f"{corner} {rate}", result)
        failed |= not result.passed
        if not result.passed:
            continue
        period = PERIODS_S[rate]
        reference = result.latency_first_cycles
        if args.window:
            early, late = search(corner, rate, args.bits, work / f"{corner}_{rate}_window", reference,
                                 "slicer_delay", SLICER_DELAY_S, SLICER_DELAY_S - 0.9 * period,
                                 SLICER_DELAY_S + 0.9 * period)
            print(f"{corner} {rate} slicer delay window {early * 1e12:.0f} to {late * 1e12:.0f} ps", flush=True)
        if args.skew_window:
            early, late = search(corner, rate, args.bits, work / f"{corner}_{rate}_skew", reference,
                                 "clock_skew", 0.0, -0.4 * period, 0.4 * period)
            print(f"{corner} {rate} clkb skew window {early * 1e12:.0f} to {late * 1e12:.0f} ps", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
