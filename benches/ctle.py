# ------------------------------------------------------------------
# ctle.py  CTLE AC responses over every code pair
# ------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.environment import bench_environment  # noqa: E402
from benches.spice import bench_cpu_s, run_timed  # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
GDC_CODES          = 32
GDC2_CODES         = 8
FREQ_START_HZ      = 1e5
FREQ_STOP_HZ       = 1e10
POINTS_PER_DECADE  = 20
DC_LIMIT_HZ        = 1e6        # the lowest point stands for DC only below this
FULL_RATE_HZ       = 1e9
HALF_RATE_HZ       = 5e8
SLICERS            = 3
SLICER_INPUT_F     = 15e-15     # per side, when the slicers are not in the netlist
SLICER_WIRE_F      = 10e-15     # per side, route to the three slicers
THRESHOLD_CM_FRACTION = 0.714  # of vdd, the ladder's common-mode loop target
LADDER_OUTPUT_OHM  = 300        # ladder follower output to vthp and vthn
IREF_A             = 100e-6
IREF_SOURCE_OHM    = 1e6
PAD_SOURCE_OHM     = 50
COUPLING_F         = 1e-6
NGSPICE_TIMEOUT_S  = 600

GDC_PORTS  = [f"gdc{k}" for k in range(4, -1, -1)]
GDC2_PORTS = [f"gdc2_{k}" for k in range(2, -1, -1)]
ALL_PAIRS  = [(gdc, gdc2) for gdc in range(GDC_CODES) for gdc2 in range(GDC2_CODES)]


class CtleError(RuntimeError):
    pass


# ------------------------------------------------------------------
# frequency grid and figures
# ------------------------------------------------------------------

def frequency_grid():
    decades = np.log10(FREQ_STOP_HZ / FREQ_START_HZ)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    return FREQ_START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)


def gain_db(freq, h, at_hz):
    """|H| in dB at one frequency, interpolated in dB over log frequency."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise CtleError("frequency and response must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise CtleError("response contains NaN or infinity")
    if not np.all(np.diff(freq) > 0):
        raise CtleError("frequencies must increase")
    if np.any(h == 0):
        raise CtleError("response has a zero magnitude point")
    if not freq[0] <= at_hz <= freq[-1]:
        raise CtleError(f"{at_hz:.3g} Hz lies outside the simulated band")
    return float(np.interp(np.log(at_hz), np.log(freq), 20 * np.log10(np.abs(h))))


def dc_gain_db(freq, h):
    if freq[0] > DC_LIMIT_HZ:
        raise CtleError(f"lowest frequency {freq[0]:.3g} Hz is too high to stand for DC")
    return gain_db(freq, h, freq[0])


def boost_db(freq, h, at_hz):
    """Gain at at_hz over the DC gain."""
    return gain_db(freq, h, at_hz) - dc_gain_db(freq, h)


def figures(freq, full, half):
    """Bench figures from {(gdc, gdc2): H} at full and half rate over the same pairs."""
    if not full:
        raise CtleError("no full-rate responses")
    if set(full) != set(half):
        raise CtleError("full-rate and half-rate responses cover different code pairs")
    if (0, 0) not in full:
        raise CtleError("code pair 0,0 is missing")

    full_boost = {pair: boost_db(freq, h, FULL_RATE_HZ) for pair, h in full.items()}
    half_boost = {pair: boost_db(freq, h, HALF_RATE_HZ) for pair, h in half.items()}
    strongest = max(sorted(full_boost), key=lambda pair: full_boost[pair])
    deltas = {pair: abs(half_boost[pair] - full_boost[pair]) for pair in full}
    worst_delta = max(sorted(deltas), key=lambda pair: deltas[pair])
    return {
        "boost_db": full_boost[strongest],
        "half_rate_boost_delta_db": deltas[worst_delta],
        "gain_1ghz_db": gain_db(freq, full[strongest], FULL_RATE_HZ),
        "dc_gain_db": dc_gain_db(freq, full[(0, 0)]),
        "strongest_gdc": strongest[0],
        "strongest_gdc2": strongest[1],
        "worst_delta_gdc": worst_delta[0],
        "worst_delta_gdc2": worst_delta[1],
        "half_rate_boost_db": half_boost[strongest],
    }


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def bus(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def has_subckt(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text, re.M | re.I) is not None


def response_file(workdir, half, pair):
    return pathlib.Path(workdir) / f"h_{int(half)}_{pair[0]:02d}_{pair[1]}.txt"


def impedance_file(workdir, half):
    return pathlib.Path(workdir) / f"z_{int(half)}.txt"


def write_deck(header, netlist, workdir, pairs, modes, vdd):
    netlist_text = pathlib.Path(netlist).read_text()
    missing = [name for name in ("rx_pad", "rx_term", "rx_bias", "ctle_peak", "ctle_shelf")
               if not has_subckt(netlist_text, name)]
    if missing:
        raise CtleError(f"netlist lacks {', '.join(missing)}")
    slicers = all(has_subckt(netlist_text, name) for name in ("slicer_data", "slicer_err"))

    # The error slicer couples its threshold nets to both inputs, so it loads them more than a
    # data slicer does. Its threshold nets carry no differential signal, so the ladder is
    # stood in for by its output resistance to a source at its common mode; the whole ladder
    # made the sweep over every code pair take 530 s at tt, against 46 s without it.
    if slicers:
        load = "\n".join([
            "* slicers in reset, clk held low",
            "xeven slp sln clk qe qbe vdd 0 slicer_data",
            "xodd  slp sln clk qo qbo vdd 0 slicer_data",
            "xerr  slp sln vthp vthn clk qx vdd 0 slicer_err",
            f"v_vth vth 0 {THRESHOLD_CM_FRACTION * vdd:.4g}",
            f"r_vthp vth vthp {LADDER_OUTPUT_OHM:g}",
            f"r_vthn vth vthn {LADDER_OUTPUT_OHM:g}",
        ])
    else:
        load = (f"c_slicer_p slp 0 {SLICERS * SLICER_INPUT_F:g}\n"
                f"c_slicer_n sln 0 {SLICERS * SLICER_INPUT_F:g}")

    # The receiver's differential input impedance at the pads is written once a mode, at
    # the first pair, for the model's channel load.
    steps = []
    for half in modes:
        for index, (gdc, gdc2) in enumerate(pairs):
            levels = dict(zip(GDC_PORTS, bus(gdc, 5)))
            levels.update(zip(GDC2_PORTS, bus(gdc2, 3)))
            levels["half"] = int(half)
            steps += [f"alter v_{name} dc = {vdd * level:g}" for name, level in levels.items()]
            steps += [
                f"ac dec {POINTS_PER_DECADE} {FREQ_START_HZ:g} {FREQ_STOP_HZ:g}",
                "let h = (v(slp) - v(sln)) / (v(padp) - v(padn))",
                f"wrdata {response_file(workdir, half, (gdc, gdc2))} h",
            ]
            if index == 0:
                steps += [
                    f"let z = {2 * PAD_SOURCE_OHM} * (v(padp) - v(padn)) "
                    "/ (v(srcp) - v(cpl_p) - v(srcn) + v(cpl_n))",
                    f"wrdata {impedance_file(workdir, half)} z",
                ]
            steps.append("destroy all")

    code_sources = "\n".join(f"v_{name} {name} 0 0" for name in GDC_PORTS + GDC2_PORTS + ["half"])
    deck = f"""* CTLE AC responses, {len(pairs)} code pairs, modes {','.join(str(int(m)) for m in modes)}
.include {header}
.include {netlist}

* supplies, the two stages apart to report their currents
v_vdd vdd 0 {vdd}
v_vdd_peak vdd_peak 0 {vdd}
v_vdd_shelf vdd_shelf 0 {vdd}
i_ref vdd iref {IREF_A:g}
r_ref vdd iref {IREF_SOURCE_OHM:g}
v_pd pd 0 0
v_clk clk_s 0 0
r_clk clk_s clk 100

* codes
{code_sources}

* differential drive through the channel impedance, AC coupled
v_srcp srcp 0 dc 0 ac 0.5
v_srcn srcn 0 dc 0 ac 0.5 180
r_srcp srcp cpl_p {PAD_SOURCE_OHM}
r_srcn srcn cpl_n {PAD_SOURCE_OHM}
c_cplp cpl_p padp {COUPLING_F:g}
c_cpln cpl_n padn {COUPLING_F:g}

* front end as wired in the lane
xpadp padp inp vdd 0 rx_pad
xpadn padn inn vdd 0 rx_pad
xterm inp inn vcm vdd 0 rx_term
xbias iref pd nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias
xpeak inp inn midp midn {' '.join(GDC_PORTS)} half pd nbias_ctle vdd_peak 0 ctle_peak
xshelf midp midn slp sln {' '.join(GDC2_PORTS)} half pd nbias_ctle vdd_shelf 0 ctle_shelf

* slicer inputs and their route
{load}
cw_slp slp 0 {SLICER_WIRE_F:g}
cw_sln sln 0 {SLICER_WIRE_F:g}

* Source stepping alone finds every operating point. With dynamic gmin
* stepping first, the half-rate points at the fast corner cost 4 times the CPU.
.option gminsteps=0 noopiter

.control
set num_threads=1
set wr_singlescale
op
print v(midp) v(midn) v(slp) v(sln) v(inp) i(v_vdd_peak) i(v_vdd_shelf)
destroy all
{chr(10).join(steps)}
quit 0
.endc
.end
"""
    path = pathlib.Path(workdir) / "ctle.sp"
    path.write_text(deck)
    return path, slicers


# ------------------------------------------------------------------
# simulation and parsing
# ------------------------------------------------------------------

def run_ngspice(deck, timeout=NGSPICE_TIMEOUT_S):
    log, _ = run_timed(deck, CtleError, timeout)
    return log.read_text(errors="replace")


def operating_point(log_text):
    """Common modes and stage currents printed by the deck's op."""
    names = {
        "peak_out_cm_v": ("v(midp)", "v(midn)"),
        "shelf_out_cm_v": ("v(slp)", "v(sln)"),
    }
    values = {}
    for match in re.finditer(r"^\s*(v\(\w+\)|i\(\w+\))\s*=\s*(\S+)", log_text, re.M):
        values[match.group(1)] = float(match.group(2))
    try:
        result = {name: (values[a] + values[b]) / 2 for name, (a, b) in names.items()}
        result["ctle_in_cm_v"] = values["v(inp)"]
        result["peak_current_ma"] = -1e3 * values["i(v_vdd_peak)"]
        result["shelf_current_ma"] = -1e3 * values["i(v_vdd_shelf)"]
    except KeyError as error:
        raise CtleError(f"operating point lacks {error}") from None
    return result


def read_impedance(workdir, half):
    """Receiver input impedance per leg at the pads, (freq_hz, Z), from the run of one mode."""
    freq = frequency_grid()
    differential = read_response(impedance_file(workdir, half), freq)
    if np.any(differential.real <= 0):
        raise CtleError("the receiver's input impedance has a part that is not passive")
    return freq, differential / 2


def read_response(path, freq):
    """Complex H from a wrdata file of one vector, checked against the grid."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CtleError(f"missing response {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CtleError(f"garbled response {path.name}: {error}") from None
    if table.shape != (freq.size, 3):
        raise CtleError(f"response {path.name} has shape {table.shape}, expected {(freq.size, 3)}")
    if not np.all(np.isfinite(table)):
        raise CtleError(f"response {path.name} contains NaN or infinity")
    if not np.allclose(table[:, 0], freq, rtol=1e-6):
        raise CtleError(f"response {path.name} is not on the bench's frequency grid")
    return table[:, 1] + 1j * table[:, 2]


def simulate(header, netlist, workdir, pairs, modes, vdd):
    """Responses {(half, gdc, gdc2): H}, the grid, the operating point and the slicer flag."""
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pairs = [tuple(int(code) for code in pair) for pair in pairs]
    for gdc, gdc2 in pairs:
        if not (0 <= gdc < GDC_CODES and 0 <= gdc2 < GDC2_CODES):
            raise CtleError(f"code pair {gdc},{gdc2} out of range")
    for half in modes:
        impedance_file(workdir, half).unlink(missing_ok=True)
        for pair in pairs:
            response_file(workdir, half, pair).unlink(missing_ok=True)

    deck, slicers = write_deck(header, netlist, workdir, pairs, modes, vdd)
    log_text = run_ngspice(deck)
    freq = frequency_grid()
    responses = {(int(half), *pair): read_response(response_file(workdir, half, pair), freq)
                 for half in modes for pair in pairs}
    return freq, responses, operating_point(log_text), slicers


def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
    if not match:
        raise CtleError(f"{header} sets no vdd")
    return float(match.group(1))


def run_ctle_ac(header, netlist, workdir, code_pairs, half):
    """{(gdc, gdc2): (freq_hz, H)} for the given pairs in one mode, H from pads to slicer inputs."""
    freq, responses, _, _ = simulate(header, netlist, workdir, code_pairs, (int(half),), header_vdd(header))
    return {(gdc, gdc2): (freq, h) for (_, gdc, gdc2), h in responses.items()}


def save_npz(path, freq, responses):
    """freq and H as [gdc, gdc2, frequency] arrays, one for each mode, NaN where not simulated."""
    arrays = {"freq": freq, "gdc": np.arange(GDC_CODES), "gdc2": np.arange(GDC2_CODES)}
    for half, name in ((0, "h_full"), (1, "h_half")):
        table = np.full((GDC_CODES, GDC2_CODES, freq.size), np.nan, dtype=np.complex64)
        for (mode, gdc, gdc2), h in responses.items():
            if mode == half:
                table[gdc, gdc2] = h
        arrays[name] = table
    np.savez_compressed(path, **arrays)


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def environment():
    return bench_environment(CtleError)


def main():
    env = environment()
    freq, responses, op, slicers = simulate(env["header"], env["netlist"], env["dir"] / "ctle_ac",
                                            ALL_PAIRS, (0, 1), env["vdd"])
    save_npz(env["dir"] / "ctle_ac.npz", freq, responses)
    full = {(gdc, gdc2): h for (half, gdc, gdc2), h in responses.items() if half == 0}
    half = {(gdc, gdc2): h for (half, gdc, gdc2), h in responses.items() if half == 1}
    results = {**figures(freq, full, half), **op}
    results["slicer_instances"] = SLICERS if slicers else 0
    results["bench_cpu_s"] = bench_cpu_s()
    for name, value in results.items():
        if not np.isfinite(value):
            raise CtleError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CtleError, OSError, ValueError) as error:
        print(f"ctle: {error}", file=sys.stderr)
        sys.exit(1)
