# ------------------------------------------------------------------
# run.py  block benches at the crossed corners
# ------------------------------------------------------------------
import argparse
import concurrent.futures
import fcntl
import json
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import tomllib
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import kit_header  # noqa: E402

WORK              = ROOT / "build" / "crossed"
PYTHON            = ROOT / "build" / "venv" / "bin" / "python"
SOURCE_CONFIG     = ROOT / "signoff" / "asabaudlink.toml"
SIGNOFF_BENCHES   = ("ctle", "pi", "slicer")
TIMEOUT_S         = 3600
DESER_BITS        = 160
OFFSET_SAMPLES    = 20

# The interpolator bench loads the clocks with the deserialiser's own inverters.
EXTRA_CELLS       = {"pi": ("deser",)}

# ==================================================================
# Corners
# ==================================================================
# name           fet   res     cap     vdd    temp
CROSSED = {
    "ss_cold":    ("ss", "high", "high", 1.71, -40),
    "ff_hot":     ("ff", "low",  "low",  1.71, 125),
    "ss_rc_low":  ("ss", "low",  "low",  1.71, 125),
    "ff_rc_high": ("ff", "high", "high", 1.89, -40),
}
CORNERS = {**kit_header.CORNERS, **CROSSED}


def register_corners():
    """Adds the crossed corners to the kit header, which the deserialiser bench reads too."""
    kit_header.CORNERS.update(CROSSED)


class CrossedError(RuntimeError):
    pass


# ==================================================================
# Benches and what they are held to
# ==================================================================
class Job(NamedTuple):
    kind: str        # deck, signoff, mismatch or deser
    source: str      # deck path, signoff bench name or rate
    figures: tuple


JOBS = {
    "pad_ac":        Job("deck", "char/frontend/rx_pad_ac.spice", ("cpad_ff",)),
    "term_dc":       Job("deck", "char/frontend/rx_term_dc.spice", ("rdiff_ohm",)),
    "bias_op":       Job("deck", "char/frontend/rx_bias_op.spice",
                         ("vcm_v", "nbias_error_mv", "mirror_ctle_ua", "mirror_clk_ua", "mirror_dac_ua",
                          "power_uw", "pd_nbias_ctle_v", "pd_mirror_clk_ua", "pd_mirror_dac_ua")),
    "ctle":          Job("signoff", "ctle",
                         ("boost_db", "half_rate_boost_delta_db", "gain_1ghz_db", "dc_gain_db",
                          "peak_current_ma", "shelf_current_ma")),
    "slicer":        Job("signoff", "slicer", ("offset_mv",)),
    "slicer_mc":     Job("mismatch", "slicer", ("offset_mv",)),
    "slicer_timing": Job("deck", "char/slicer/slicer_timing.sp",
                         ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "energy_per_decision_pj")),
    "err_timing":    Job("deck", "char/slicer/slicer_err_timing.sp", ("clk_to_q_rise_ps", "clk_to_q_fall_ps")),
    "threshold":     Job("deck", "char/crossed/threshold_gain.sp", ("nominal_mv", "threshold_mv", "gain")),
    "dac_settle":    Job("deck", "char/slicer/dac_settle.sp",
                         ("dac_current_ua", "dac_power_mw", "settle_error_up_full_lsb", "settle_error_down_full_lsb",
                          "settle_error_up_half_lsb", "settle_error_carry_up_lsb", "settle_error_carry_down_lsb")),
    "pi":            Job("signoff", "pi",
                         ("inl_lsb", "min_step_lsb", "dnl_lsb", "duty_pct", "spacing_error_ps", "error_skew_ps",
                          "pi_current_ma", "clkbuf_power_mw")),
    "deser_full":    Job("deser", "full",
                         ("data_errors", "error_bit_errors", "bits_compared", "power_mw", "input_setup_ps",
                          "input_hold_ps", "transfer_setup_ps", "transfer_hold_ps")),
    "deser_half":    Job("deser", "half",
                         ("data_errors", "error_bit_errors", "bits_compared", "power_mw", "input_setup_ps",
                          "input_hold_ps", "transfer_setup_ps", "transfer_hold_ps")),
}

BLOCKS = {
    "rx_pad":      ("pad_ac",),
    "rx_term":     ("term_dc",),
    "rx_bias":     ("bias_op",),
    "ctle_peak":   ("ctle",),
    "ctle_shelf":  ("ctle",),
    "slicer_data": ("slicer", "slicer_mc", "slicer_timing"),
    "slicer_err":  ("err_timing", "threshold", "dac_settle"),
    "dac_ladder":  ("threshold", "dac_settle"),
    "pi":          ("pi",),
    "clkbuf":      ("pi",),
    "deser":       ("deser_full", "deser_half"),
}


class Check(NamedTuple):
    block: str
    job: str
    figure: str
    low: float
    high: float
    basis: str       # row, budget (every corner), tt (a budget at tt) or info; the last two are not judged
    text: str


CHECKS = [
    #     block          job              figure                       low     high    basis     limit or budget
    Check("rx_pad",      "pad_ac",        "cpad_ff",                   None,   180,    "tt",     "180 fF a leg"),
    Check("rx_term",     "term_dc",       "rdiff_ohm",                 80,     120,    "budget", "100 ohm ±20 %"),
    Check("rx_bias",     "bias_op",       "power_uw",                  None,   300,    "tt",     "0.3 mW"),
    Check("rx_bias",     "bias_op",       "vcm_v",                     None,   None,   "info",   "0.69 vdd"),
    Check("rx_bias",     "bias_op",       "mirror_clk_ua",             None,   None,   "info",   "50 uA unit"),
    Check("rx_bias",     "bias_op",       "pd_mirror_clk_ua",          None,   None,   "info",   "stays on in pd"),
    Check("ctle_peak",   "ctle",          "boost_db",                  10,     None,   "row",    "10 dB (slow)"),
    Check("ctle_shelf",  "ctle",          "half_rate_boost_delta_db",  None,   1.5,    "row",    "1.5 dB (slow)"),
    Check("ctle_shelf",  "ctle",          "gain_1ghz_db",              6,      None,   "budget", "6 dB"),
    Check("ctle_peak",   "ctle",          "peak_current_ma",           None,   2.5,    "tt",     "2.5 mA"),
    Check("ctle_shelf",  "ctle",          "shelf_current_ma",          None,   2.5,    "tt",     "2.5 mA"),
    Check("slicer_data", "slicer",        "offset_mv",                 -15,    15,     "row",    "±15 mV"),
    Check("slicer_data", "slicer_mc",     "offset_low_mv",             -15,    15,     "row",    "±15 mV"),
    Check("slicer_data", "slicer_mc",     "offset_high_mv",            -15,    15,     "row",    "±15 mV"),
    Check("slicer_data", "slicer_timing", "clk_to_q_rise_ps",          None,   250,    "budget", "5 mV in 250 ps"),
    Check("slicer_data", "slicer_timing", "clk_to_q_fall_ps",          None,   250,    "budget", "5 mV in 250 ps"),
    Check("slicer_err",  "err_timing",    "clk_to_q_rise_ps",          None,   250,    "budget", "5 mV in 250 ps"),
    Check("slicer_err",  "err_timing",    "clk_to_q_fall_ps",          None,   250,    "budget", "5 mV in 250 ps"),
    Check("dac_ladder",  "threshold",     "nominal_mv",                None,   None,   "info",   "300 mV at code 63"),
    Check("dac_ladder",  "threshold",     "gain",                      0.8,    1.2,    "info",   "0.8 to 1.2"),
    Check("dac_ladder",  "dac_settle",    "settle_error_up_full_lsb",  -0.5,   0.5,    "budget", "1/2 LSB in 8 ns"),
    Check("dac_ladder",  "dac_settle",    "settle_error_down_full_lsb", -0.5,  0.5,    "budget", "1/2 LSB in 8 ns"),
    Check("dac_ladder",  "dac_settle",    "dac_power_mw",              None,   0.4,    "tt",     "0.4 mW"),
    Check("pi",          "pi",            "inl_lsb",                   None,   4,      "row",    "4 LSB"),
    Check("pi",          "pi",            "min_step_lsb",              0.05,   None,   "row",    "0.05 LSB"),
    Check("pi",          "pi",            "pi_current_ma",             None,   2,      "tt",     "2 mA"),
    Check("clkbuf",      "pi",            "spacing_error_ps",          -5,     5,      "budget", "±5 ps"),
    Check("clkbuf",      "pi",            "error_skew_ps",             -5,     5,      "budget", "±5 ps"),
    Check("clkbuf",      "pi",            "duty_pct",                  None,   None,   "info",   "50 %"),
    Check("clkbuf",      "pi",            "clkbuf_power_mw",           None,   3,      "tt",     "3 mW"),
    Check("deser",       "deser_full",    "data_errors",               None,   0,      "budget", "0 of 144 bits"),
    Check("deser",       "deser_full",    "error_bit_errors",          None,   0,      "budget", "0"),
    Check("deser",       "deser_half",    "data_errors",               None,   0,      "budget", "0 of 144 bits"),
    Check("deser",       "deser_half",    "error_bit_errors",          None,   0,      "budget", "0"),
    Check("deser",       "deser_full",    "power_mw",                  None,   1.5,    "tt",     "1.5 mW"),
]


def verdict(check, value):
    """pass or miss against the check's bounds; a budget at tt or a figure for information is not judged."""
    if value is None or not math.isfinite(value):
        return "no figure"
    if check.basis in ("tt", "info"):
        return "ref"
    if check.low is not None and value < check.low:
        return "miss"
    if check.high is not None and value > check.high:
        return "miss"
    return "pass"


# ==================================================================
# Logs and figures
# ==================================================================
FIGURE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")


def parse_figures(text, expected):
    """The expected name = number figures of a log; raises on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossedError(f"unparsed figure line: {line.strip()}") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise CrossedError(f"no figure {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise CrossedError(f"figure {', '.join(bad)} is not finite")
    return found


def spice_errors(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*error\b", line, re.I) or "aborted" in line.lower()
            or "failed!" in line.lower()]


def run_command(command, log, cwd=ROOT, timeout=TIMEOUT_S):
    """Runs a command into log and returns its text; a crash or time-out raises."""
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except FileNotFoundError as error:
        raise CrossedError(f"cannot start {command[0]}: {error}") from None

    # A time-out ends the whole process group, so no ngspice of a bench script is left running.
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CrossedError(f"{command[0]} timed out after {timeout} s") from None

    text = stdout + stderr
    log.write_text(text)
    if process.returncode != 0:
        raise CrossedError(f"{pathlib.Path(command[0]).name} exited with {process.returncode}, see {log}")
    return text


# ==================================================================
# Design decks
# ==================================================================
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)


def localise(text, header):
    """Deck text with its kit header replaced and every other include made absolute."""
    headers = 0

    def include(match):
        nonlocal headers
        path = match.group(1).strip("\"'")
        if pathlib.PurePath(path).name == "header_tt.spice":
            headers += 1
            return f".include {header}"
        resolved = ROOT / re.sub(r"^(\.\./)+", "", path)
        if not resolved.is_file():
            raise CrossedError(f"include {path} not found as {resolved}")
        return f".include {resolved}"

    text = INCLUDE.sub(include, text)
    if headers != 1:
        raise CrossedError(f"deck has {headers} kit headers, one expected")
    return text


def run_deck(job, corner, folder):
    header = folder / f"header_{corner}.spice"
    header.write_text(kit_header.header(corner))
    deck = folder / pathlib.Path(job.source).name
    deck.write_text(localise((ROOT / job.source).read_text(), header))
    text = run_command(["ngspice", "-b", deck.name], folder / "run.log", cwd=folder)
    command = f"ngspice -b {deck.relative_to(ROOT)}"
    return text, command


# ==================================================================
# signoff benches
# ==================================================================
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CrossedError(f"cannot write {value!r} to TOML")


def config_text(corners):
    """A models configuration with the given corners, the project's cells and its block benches."""
    source = tomllib.loads(SOURCE_CONFIG.read_text())
    benches = [bench for bench in source.get("bench", []) if bench.get("name") in SIGNOFF_BENCHES]
    if sorted(bench["name"] for bench in benches) != sorted(SIGNOFF_BENCHES):
        raise CrossedError(f"{SOURCE_CONFIG.name} lacks one of the benches {', '.join(SIGNOFF_BENCHES)}")
    lines = ['name = "asabaudlink_crossed"', 'kind = "models"', 'kit = "sky130"', "",
             "[models]", 'no_liberty = "block benches at the crossed corners, outside sign-off"', ""]
    for name in corners:
        fet, res, cap, vdd, temp = CORNERS[name]
        lines += ["[[corner]]", f"name = {toml_value(name)}", f"process = {toml_value(fet)}",
                  f"vdd = {vdd!r}", f"temp = {temp!r}"]
        if res != "typical":
            lines += [f"res = {toml_value(res)}", f"cap = {toml_value(cap)}"]
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {toml_value(value)}" for key, value in source["library"].items()]
    for bench in benches:
        bench = dict(bench)
        extra = EXTRA_CELLS.get(bench["name"], ())
        if extra:
            cells = [bench["cell"]] if isinstance(bench.get("cell"), str) else list(bench.get("cell", []))
            bench["cell"] = cells + [cell for cell in extra if cell not in cells]
        lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n"


def run_signoff(job, corner, folder, config, samples=0):
    """Log text of each run that signoff sim made, by run folder, and the command."""
    out = folder / "signoff"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), job.source, "--corner", corner,
               "--samples", str(samples), "-j", "1", "--out", str(out.relative_to(ROOT))]
    run_command(command, folder / "signoff.log")
    runs = {}
    for run in sorted((out / "spec" / job.source).glob(f"{corner}*")):
        logs = sorted(run.glob("*.log"))
        if logs:
            runs[run.name] = "\n".join(log.read_text(errors="replace") for log in logs)
    if not runs:
        raise CrossedError(f"signoff left no log in {out / 'spec' / job.source}")
    return runs, " ".join(command)


def offset_statistics(offsets):
    """Mean, sigma and mean -+ 3 sigma of the sampled offsets in mV."""
    values = [float(value) for value in offsets]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise CrossedError("need at least two finite offset samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"offset_mean_mv": mean, "offset_sigma_mv": sigma, "offset_low_mv": mean - 3 * sigma,
            "offset_high_mv": mean + 3 * sigma, "offset_samples": float(len(values))}


def run_mismatch(job, corner, folder, config):
    runs, command = run_signoff(job, corner, folder, config, OFFSET_SAMPLES)
    samples = {name: text for name, text in runs.items() if re.fullmatch(rf"{corner}_sample_\d+", name)}
    if len(samples) != OFFSET_SAMPLES:
        raise CrossedError(f"{len(samples)} mismatch samples, {OFFSET_SAMPLES} expected")
    offsets = [parse_figures(text, job.figures)["offset_mv"] for text in samples.values()]
    return offset_statistics(offsets), command


# ==================================================================
# Deserialiser
# ==================================================================
def deser_case(corner, rate, folder):
    """One deserialiser run, printed as name = number."""
    register_corners()
    sys.path.insert(0, str(ROOT / "char" / "deser"))
    import deser_bench
    result = deser_bench.run(corner, rate, DESER_BITS, pathlib.Path(folder))
    for name, value in result._asdict().items():
        print(f"{name} = {float(value):.6g}")
    print(f"passed = {int(result.passed)}")


def run_deser(job, corner, folder):
    command = [str(PYTHON), str(pathlib.Path(__file__).resolve()), "--deser-case", corner, job.source,
               str(folder / "bench")]
    text = run_command(command, folder / "run.log")
    return text, f"char/crossed/run.py --deser-case {corner} {job.source} DIR"


# ==================================================================
# Runs and results
# ==================================================================
def run_job(name, corner, config):
    job = JOBS[name]
    folder = WORK / "runs" / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"job": name, "corner": corner, "figures": {}, "problems": [], "command": ""}
    try:
        if job.kind == "deck":
            text, entry["command"] = run_deck(job, corner, folder)
            entry["problems"] = spice_errors(text)
        elif job.kind == "signoff":
            runs, entry["command"] = run_signoff(job, corner, folder, config)
            if list(runs) != [corner]:
                raise CrossedError(f"signoff made the runs {', '.join(runs)}, one expected")
            text = runs[corner]
        elif job.kind == "mismatch":
            entry["figures"], entry["command"] = run_mismatch(job, corner, folder, config)
            return entry
        else:
            text, entry["command"] = run_deser(job, corner, folder)
        entry["figures"] = parse_figures(text, job.figures)
    except CrossedError as error:
        entry["problems"].append(str(error))
    return entry


def load_results(path):
    if not path.is_file():
        return {}
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CrossedError(f"{path} is garbled: {error}") from None
    return {(entry["job"], entry["corner"]): entry for entry in stored if entry["job"] in JOBS}


def format_value(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table_rows(results, corners):
    """Rows of block, bench, figure, limit, basis, one value and verdict per corner."""
    rows = []
    for check in CHECKS:
        cells = []
        for corner in corners:
            entry = results.get((check.job, corner))
            if entry is None:
                cells.append(("not run", "-"))
                continue
            value = entry["figures"].get(check.figure)
            cells.append((format_value(value) if value is not None else "failed", verdict(check, value)))
        rows.append((check, cells))
    return rows


def write_table(results, corners, path):
    rows = table_rows(results, corners)
    lines = ["| Block | Bench | Figure | Limit or budget | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for check, cells in rows:
        kind = {"row": "row", "budget": "budget", "tt": "at tt", "info": "for comparison"}[check.basis]
        values = " | ".join(f"{value} {mark}" for value, mark in cells)
        lines.append(f"| {check.block} | {check.job} | {check.figure} | {check.text} ({kind}) | {values} |")
    lines.append("")
    lines.append("| Bench | Corner | Command | Problems |")
    lines.append("|---|---|---|---|")
    for (job, corner), entry in sorted(results.items()):
        problems = "; ".join(entry["problems"]) or "none"
        lines.append(f"| {job} | {corner} | `{entry['command']}` | {problems} |")
    path.write_text("\n".join(lines) + "\n")
    return rows


def write_list_table(results, corners, path):
    """The results as a reStructuredText list-table, for the notes."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Bench", "     - Figure", "     - Limit or budget"]
    lines += [f"     - {corner}" for corner in corners]
    for check, cells in table_rows(results, corners):
        kind = {"row": "row", "budget": "budget", "tt": "budget at tt", "info": "for comparison"}[check.basis]
        lines += [f"   * - {check.block}", f"     - {check.job}", f"     - {check.figure}",
                  f"     - {check.text}, {kind}"]
        lines += [f"     - {value}" if mark in ("ref", "-") else f"     - {value} {mark}" for value, mark in cells]
    path.write_text("\n".join(lines) + "\n")


def selected_jobs(blocks):
    jobs = []
    for block in blocks:
        if block not in BLOCKS:
            raise CrossedError(f"unknown block {block}; blocks are {', '.join(BLOCKS)}")
        jobs += [job for job in BLOCKS[block] if job not in jobs]
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks, with commas between them")
    parser.add_argument("--benches", default="", help="benches in place of the blocks' own, with commas between them")
    parser.add_argument("--corners", default=",".join(CROSSED), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--deser-case", nargs=3, metavar=("CORNER", "RATE", "DIR"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.deser_case:
        deser_case(*args.deser_case)
        return 0

    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        raise CrossedError(f"unknown corner {', '.join(unknown)}; corners are {', '.join(CORNERS)}")
    jobs = selected_jobs([name for name in args.blocks.split(",") if name])
    if args.benches:
        jobs = [name for name in args.benches.split(",") if name]
        unknown = [name for name in jobs if name not in JOBS]
        if unknown:
            raise CrossedError(f"unknown bench {', '.join(unknown)}; benches are {', '.join(JOBS)}")

    register_corners()
    WORK.mkdir(parents=True, exist_ok=True)
    lock = (WORK / "run.lock").open("w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise CrossedError("another run writes build/crossed; wait for it to end") from None
    config = WORK / "asabaudlink_crossed.toml"
    config.write_text(config_text(list(CORNERS)))

    store = WORK / "results.json"
    results = load_results(store)
    cases = [(job, corner) for job in jobs for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_job, job, corner, config): (job, corner) for job, corner in cases}
        for future in concurrent.futures.as_completed(futures):
            entry = future.result()
            results[(entry["job"], entry["corner"])] = entry
            store.write_text(json.dumps(sorted(results.values(), key=lambda e: (e["job"], e["corner"])),
                                        indent=1))
            state = "; ".join(entry["problems"]) or "ok"
            print(f"{entry['job']} {entry['corner']}: {state}", flush=True)
            for name, value in entry["figures"].items():
                print(f"{entry['job']}.{name}.{entry['corner']} = {value:.6g}", flush=True)

    order = list(CROSSED) + [name for name in CORNERS if name not in CROSSED]
    shown = [name for name in order if any(corner == name for _, corner in results)]
    write_table(results, shown, WORK / "results.md")
    write_list_table(results, shown, WORK / "results.rst")
    failed = [f"{job} {corner}" for job, corner in cases if results[(job, corner)]["problems"]]
    misses = sum(1 for _, cells in table_rows(results, corners) for _, mark in cells if mark == "miss")
    print(f"misses = {misses}")
    print(f"failed_runs = {len(failed)}")
    print(f"table: {(WORK / 'results.md').relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(2)
