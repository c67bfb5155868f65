# ------------------------------------------------------------------
# flow.py  stock OpenROAD flow of rx_logic and its sign-off figures
# ------------------------------------------------------------------
import argparse
import contextlib
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import workers  # noqa: E402
from benches.spice import bench_cpu_s  # noqa: E402

# ==================================================================
# Settings
# ==================================================================

# name                value
THREADS             = 2
FLOW_TIMEOUT_S      = 3 * 3600
SESSION_TIMEOUT_S   = 1800
ACTIVITY            = 0.2          # transitions a clk_div cycle on every net but the clocks
CLOCK               = "clk_div"
PLATFORM            = "sky130hd"
DESIGN              = "rx_logic"
VARIANT             = "base"
SLACK_AGREEMENT_NS  = 1e-3         # end report against report_worst_slack, both at 4 digits
RECURRENCE          = "loop_filter.phase_high"   # register whose one-cycle recurrence is reported

# Liberty corner and the RC corner of its extraction
CORNERS = {
    "ss_100C_1v60": "max",
    "ss_n40C_1v60": "max",
    "ff_n40C_1v95": "min",
}
TYPICAL = ("tt_025C_1v80", "nom")

# Path groups that each corner's reports must hold, so that a check that did not run shows
SETUP_GROUPS = {CLOCK, "word_clk", "asynchronous", "path delay"}
HOLD_GROUPS  = {CLOCK, "word_clk", "asynchronous"}

KIT      = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY  = KIT + "/lib/sky130_fd_sc_hd__{corner}.lib"
TECH_LEF = KIT + "/techlef/sky130_fd_sc_hd__{rc}.tlef"
RULES    = "$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"


class FlowError(RuntimeError):
    pass


# ==================================================================
# Report parsers
# ==================================================================

def drc_count(text):
    """Violations in the detailed router's DRC report; every line must belong to one."""
    count, inside = 0, False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count, inside = count + 1, True
        elif inside and re.match(r"\s+(srcs:|bbox = |comment:)", line):
            continue
        else:
            raise FlowError(f"DRC report line {number} is not part of a violation: {line.strip()!r}")
    return count


def router_count(text):
    """The detailed router's last count of violations, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not found:
        raise FlowError("the router's log holds no count of violations")
    return int(found[-1])


def antenna_count(text):
    """(nets, pins) that break the antenna rule, from check_antennas in a session's log."""
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"^\[INFO ANT-000[12]\] Found (\d+) {kind} violations\.\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"check_antennas reported its {kind} violations {len(found)} times, once expected")
        counts[kind] = int(found[0])
    return counts["net"], counts["pin"]


END_ENTRY = re.compile(r"^(\S+) \((.+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
END_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")


def endpoints(text, check):
    """[(group, endpoint, slack)] from report_checks -format end of one check, "setup" or "hold"."""
    wanted = {"setup": "max_delay/setup", "hold": "min_delay/hold"}[check]
    rows, group = [], None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        match = END_GROUP.match(stripped)
        if match:
            if match.group(1) != wanted:
                raise FlowError(f"line {number}: a {match.group(1)} group in the {check} report")
            group = match.group(2)
            continue
        if re.fullmatch(r"Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack", stripped):
            continue
        match = END_ENTRY.match(stripped)
        if not match or group is None:
            raise FlowError(f"line {number} of the {check} report can't be read: {stripped!r}")
        slack = float(match.group(5))
        if (slack < 0) != (match.group(6) == "VIOLATED"):
            raise FlowError(f"line {number}: slack {slack} marked {match.group(6)}")
        rows.append((group, match.group(1), slack))
    if not rows:
        raise FlowError(f"the {check} report holds no endpoint")
    return rows


def worst_slacks(text):
    """{"max": ns, "min": ns} from report_worst_slack -max and -min."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", line.strip())
        if not match or match.group(1) in found:
            raise FlowError(f"line {number} of the worst-slack report can't be read: {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"max", "min"}:
        raise FlowError(f"the worst-slack report holds {sorted(found)}, max and min expected")
    if any(abs(value) >= 1e29 for value in found.values()):
        raise FlowError("the timer found no constrained path")
    return found


def sdc_commands(text):
    """Commands of a written SDC, continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def clock_period(text, clock=CLOCK):
    """Period of the clock as write_sdc gives it back from the timer."""
    found = []
    for command in sdc_commands(text):
        words = command.split()
        if words[0] == "create_clock" and "-name" in words and words[words.index("-name") + 1] == clock:
            found.append(float(words[words.index("-period") + 1]))
    if len(found) != 1:
        raise FlowError(f"the written constraints create {clock} {len(found)} times, once expected")
    return found[0]


DERATE_TYPES = {"-cell_delay": "cell", "-net_delay": "net"}
DERATE_FLAGS = {"-cell_check", "-rise", "-fall", "-clock", "-data"} | set(DERATE_TYPES)


def derate_pct(text):
    """Least on-chip variation derate in percent, early and late, on cell and net delays.

    Only derates on the whole design count. Each of the 16 kinds (cell or net, early or
    late, clock or data, rise or fall) must be set, or the figure can't be given.
    """
    factors = {}
    for command in sdc_commands(text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) > 1:
            continue  # a derate on named instances or cells
        if set(flags) - DERATE_FLAGS - {"-early", "-late"} or len(values) != 1:
            raise FlowError(f"derate can't be read: {command!r}")
        if "-cell_check" in flags:
            continue
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")] or ["early", "late"]
        types = [DERATE_TYPES[flag] for flag in flags if flag in DERATE_TYPES] or ["cell", "net"]
        paths = [flag[1:] for flag in flags if flag in ("-clock", "-data")] or ["clock", "data"]
        edges = [flag[1:] for flag in flags if flag in ("-rise", "-fall")] or ["rise", "fall"]
        factor = float(values[0])
        for kind in types:
            for side in sides:
                for path in paths:
                    for edge in edges:
                        factors[(kind, side, path, edge)] = factor
    missing = [key for key in _derate_kinds() if key not in factors]
    if missing:
        raise FlowError(f"no derate for {', '.join(' '.join(key) for key in missing[:4])}")
    margins = [(factor - 1.0) if side == "late" else (1.0 - factor)
               for (_, side, _, _), factor in factors.items()]
    return 100.0 * min(margins)


def _derate_kinds():
    return [(kind, side, path, edge) for kind in ("cell", "net") for side in ("early", "late")
            for path in ("clock", "data") for edge in ("rise", "fall")]


def power_mw(text):
    """Total power in mW from report_power."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the power report holds {len(found)} total lines, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise FlowError(f"the power report's total can't be read: {found[0]}") from None
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3) or total <= 0:
        raise FlowError(f"the power report's total {total} is not the sum of its parts")
    return total * 1e3


def synthesis_cells(text):
    """Cells of the synthesised netlist from yosys stat."""
    found = re.findall(r"^\s*(\d+)\s+(?:[-+.\dEe]+\s+)?cells\s*$|^\s*Number of cells:\s+(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the synthesis report gives {len(found)} cell counts, one expected")
    return int(found[0][0] or found[0][1])


def session_values(text):
    """{name: number} of the lines that flow/corner.tcl prints as `name value`."""
    found = {}
    for name, value in re.findall(r"^(cells_placed|core_area_um2|mean_clock_arrival_ns|unannotated_loaded) (\S+)\s*$",
                                  text, re.M):
        if name in found:
            raise FlowError(f"the session printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"the session's {name} is not a number: {value!r}") from None
    return found


def unannotated(text):
    """Drivers that the parasitics left unannotated, from report_parasitic_annotation."""
    found = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.M)
    partly = re.findall(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.M)
    if len(found) != 1 or len(partly) != 1:
        raise FlowError("the annotation report can't be read")
    return int(found[0]), int(partly[0])


ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) \(\d+%\)\.", re.M)


def step_time(text):
    """(wall s, CPU s) of one flow step from the time line in its log."""
    found = ELAPSED.findall(text)
    if len(found) != 1:
        raise FlowError(f"the step log holds {len(found)} time lines, one expected")
    hours, minutes, seconds, user, system = found[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds), float(user) + float(system)


def cut_resistances(text):
    """{cut layer: ohms} from a technology LEF."""
    found, layer, kind = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2:
            layer, kind = words[1], None
        elif words[0] == "TYPE" and layer:
            kind = words[1]
        elif words[0] == "RESISTANCE" and kind == "CUT":
            try:
                found[layer] = float(words[1])
            except (IndexError, ValueError):
                raise FlowError(f"the resistance of cut {layer} can't be read: {line.strip()!r}") from None
        elif words[0] == "END" and len(words) == 2 and words[1] == layer:
            layer, kind = None, None
    if not found:
        raise FlowError("the technology LEF gives no cut a resistance")
    return found


# ==================================================================
# Corner results
# ==================================================================

def block_of(endpoint):
    """Module that an endpoint's register came from, "top" for rx_logic's own, or "port"."""
    if "/" not in endpoint:
        return "port"
    instance = endpoint.rsplit("/", 1)[0].lstrip("\\")
    return instance.split(".", 1)[0] if "." in instance else "top"


def recurrence_slack(text):
    """Worst setup slack of the phase register into itself, from report_checks -format end."""
    rows = endpoints(text, "setup")
    stray = [name for group, name, _ in rows if group != CLOCK or not name.startswith(RECURRENCE)]
    if stray:
        raise FlowError(f"the recurrence report ends at {stray[0]}, outside the phase register")
    return min(slack for _, _, slack in rows)


def corner_slacks(setup_text, hold_text, worst_text):
    """Worst setup and hold slack of one corner, each checked against report_worst_slack."""
    setup, hold = endpoints(setup_text, "setup"), endpoints(hold_text, "hold")
    for rows, wanted, check in ((setup, SETUP_GROUPS, "setup"), (hold, HOLD_GROUPS, "hold")):
        missing = wanted - {group for group, _, _ in rows}
        if missing:
            raise FlowError(f"the {check} report has no group {', '.join(sorted(missing))}")
    worst = worst_slacks(worst_text)
    result = {"setup": min(slack for _, _, slack in setup), "hold": min(slack for _, _, slack in hold)}
    for check, side in (("setup", "max"), ("hold", "min")):
        if abs(result[check] - worst[side]) > SLACK_AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {result[check]} of the end report against {worst[side]}")
    result["failing"] = {check: [(group, name, slack) for group, name, slack in rows if slack < 0]
                         for check, rows in (("setup", setup), ("hold", hold))}
    return result


def corner_result(folder, log):
    """Slacks of one corner's session, once every loaded net is known to carry parasitics."""
    loaded = session_values(log).get("unannotated_loaded")
    if loaded is None:
        raise FlowError("the session did not count the nets without parasitics")
    _, partly = unannotated(read(folder / "annotation.rpt"))
    if loaded or partly:
        raise FlowError(f"{int(loaded)} loaded nets and {partly} partly extracted nets have no parasitics")
    return corner_slacks(read(folder / "setup.rpt"), read(folder / "hold.rpt"), read(folder / "worst.rpt"))


def worst_over(results, check):
    """Least slack of one check over the corners, with its corner."""
    corner = min(results, key=lambda name: results[name][check])
    return results[corner][check], corner


# ==================================================================
# Runs
# ==================================================================

def expand(path):
    text = os.path.expandvars(path)
    if "$" in text:
        raise FlowError(f"{path}: an environment variable is not set")
    return pathlib.Path(text)


def stop(root):
    """SIGTERM to a process and to every process below it, found before any is stopped."""
    below = [int(entry.name) for entry in pathlib.Path("/proc").iterdir()
             if entry.name.isdigit() and int(entry.name) != root and workers.descends(int(entry.name), root)]
    for pid in [root, *below]:
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGTERM)


def run(command, log, cwd, timeout_s, env=None):
    """Run a command with its output in log; returns (wall s, CPU s).

    The command stays in the bench's process group, so that a time-out of signoff's,
    which ends that group, ends the flow's tools too.
    """
    before = bench_cpu_s()
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError as error:
            raise FlowError(f"{command[0]} is not on the path") from error
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            stop(process.pid)
            process.wait()
            raise FlowError(f"{command[0]} passed its {timeout_s} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {status}, see {log}")
    return time.monotonic() - started, bench_cpu_s() - before


def orfs_folders(work):
    tail = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / "orfs" / kind / tail for kind in ("logs", "reports", "results")}


def run_flow(work, threads):
    """The stock flow from a clean folder; returns (wall s, CPU s)."""
    home = expand("$FLOW_HOME")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={orfs}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={threads}", "finish"]
    return run(command, work / "flow.log", orfs, FLOW_TIMEOUT_S)


def run_session(work, corner, rc, threads, typical=False):
    """One openroad session on the routed layout at one Liberty corner; returns its log's text."""
    folders = orfs_folders(work)
    out = work / "timing" / corner
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    cuts = cut_resistances(expand(TECH_LEF.format(rc=rc)).read_text())
    env = dict(os.environ,
               FLOW_ODB=str(folders["results"] / "6_final.odb"),
               FLOW_LIBERTY=str(expand(LIBERTY.format(corner=corner))),
               FLOW_RULES=str(expand(RULES.format(rc=rc))),
               FLOW_CUTS=" ".join(f"{layer} {ohms}" for layer, ohms in cuts.items()),
               FLOW_SDC=str(ROOT / "flow" / "rx_logic.sdc"),
               FLOW_OUT=str(out))
    if typical:
        env["FLOW_ACTIVITY"] = str(ACTIVITY)
    for name in ("FLOW_ODB", "FLOW_LIBERTY", "FLOW_RULES"):
        if not pathlib.Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    log = out / "session.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit",
         str(ROOT / "flow" / "corner.tcl")], log, ROOT, SESSION_TIMEOUT_S, env)
    return log.read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# ==================================================================
# Command
# ==================================================================

class Figures:
    """Figures in order; an item that raised prints nothing and fails the bench."""

    def __init__(self):
        self.values, self.errors = [], []

    def add(self, name, compute):
        try:
            value = compute()
        except (FlowError, OSError, ValueError, KeyError) as error:
            self.errors.append(f"{name}: {error}")
            return None
        self.values.append((name, value))
        return value

    def print(self):
        for name, value in self.values:
            text = f"{value:.4f}".rstrip("0").rstrip(".") if isinstance(value, float) else str(value)
            print(f"{name} = {text}")


def step_table(folder):
    """[(step, wall s, CPU s)] from the step logs of the flow."""
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise FlowError(f"no step log under {folder}")
    return [(log.stem, *step_time(log.read_text(errors="replace"))) for log in logs]


def summary(work, steps, results):
    lines = ["step,wall_s,cpu_s"] + [f"{step},{wall:.1f},{cpu:.1f}" for step, wall, cpu in steps]
    (work / "flow_steps.csv").write_text("\n".join(lines) + "\n")
    for step, wall, cpu in steps:
        print(f"flow: step {step:<28} {wall:8.1f} s wall {cpu:8.1f} s CPU", file=sys.stderr)
    for corner, result in results.items():
        for check in ("setup", "hold"):
            failing = result["failing"][check]
            blocks = {}
            for _, name, _ in failing:
                blocks[block_of(name)] = blocks.get(block_of(name), 0) + 1
            groups = ", ".join(f"{block} {count}" for block, count in sorted(blocks.items(), key=lambda item: -item[1]))
            print(f"flow: {corner} {check} worst {result[check]:.3f} ns, {len(failing)} failing endpoints"
                  + (f" ({groups})" if groups else ""), file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of rx_logic and its sign-off figures.")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    figures = Figures()
    threads = workers.worker_count(THREADS)

    # The flow and its sessions hold their threads' slots throughout, so that the flow
    # never runs beside more simulator runs than the budget has.
    with contextlib.ExitStack() as stack:
        for _ in range(threads):
            stack.enter_context(workers.slot())
        try:
            flow_wall, flow_cpu = run_flow(work, threads)
        except FlowError as error:
            tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
            print("\n".join(["flow: the flow's last lines:", *tail, f"flow: {error}"]), file=sys.stderr)
            print(f"bench_cpu_s = {bench_cpu_s():.1f}")
            return 1
        folders = orfs_folders(work)
        logs = {}
        for corner, rc in [*CORNERS.items(), TYPICAL]:
            try:
                logs[corner] = run_session(work, corner, rc, threads, typical=(corner, rc) == TYPICAL)
            except FlowError as error:
                figures.errors.append(f"{corner}: {error}")

    results = {}
    for corner in CORNERS:
        if corner not in logs:
            continue
        try:
            results[corner] = corner_result(work / "timing" / corner, logs[corner])
        except FlowError as error:
            figures.errors.append(f"{corner}: {error}")
    timed = len(results) == len(CORNERS)

    def routed():
        reported = drc_count(read(folders["reports"] / "5_route_drc.rpt"))
        logged = router_count(read(folders["logs"] / "5_2_route.log"))
        if reported != logged:
            raise FlowError(f"the DRC report holds {reported} violations and the router's log {logged}")
        return reported

    def every_corner(compute):
        if not timed:
            raise FlowError("not every corner was timed")
        return compute()

    def session(corner):
        if corner not in logs:
            raise FlowError(f"the session at {corner} did not run")
        return logs[corner]

    typical = work / "timing" / TYPICAL[0]
    figures.add("drc_violations", routed)
    figures.add("antenna_violations", lambda: antenna_count(session(TYPICAL[0]))[0])
    figures.add("setup_slack_ns", lambda: every_corner(lambda: worst_over(results, "setup")[0]))
    figures.add("hold_slack_ns", lambda: every_corner(lambda: worst_over(results, "hold")[0]))
    figures.add("derate_pct", lambda: min(derate_pct(read(work / "timing" / corner / "constraints.sdc"))
                                          for corner in CORNERS))
    figures.add("clock_period_ns", lambda: max(clock_period(read(work / "timing" / corner / "constraints.sdc"))
                                               for corner in CORNERS))
    for corner, result in results.items():
        figures.add(f"setup_slack_{corner}_ns", lambda: result["setup"])
        figures.add(f"hold_slack_{corner}_ns", lambda: result["hold"])
        figures.add(f"setup_failing_{corner}", lambda: len(result["failing"]["setup"]))
        figures.add(f"hold_failing_{corner}", lambda: len(result["failing"]["hold"]))
        figures.add(f"phase_recurrence_slack_{corner}_ns",
                    lambda: recurrence_slack(read(work / "timing" / corner / "recurrence.rpt")))
    for corner in CORNERS:
        figures.add(f"clock_latency_{corner}_ns",
                    lambda: session_values(session(corner))["mean_clock_arrival_ns"])
    figures.add("antenna_pin_violations", lambda: antenna_count(session(TYPICAL[0]))[1])
    figures.add("synth_cells", lambda: synthesis_cells(read(folders["reports"] / "synth_stat.txt")))
    figures.add("placed_cells", lambda: int(session_values(session(TYPICAL[0]))["cells_placed"]))
    figures.add("core_area_um2", lambda: session_values(session(TYPICAL[0]))["core_area_um2"])
    figures.add("power_mw", lambda: power_mw(read(typical / "power.rpt")))
    figures.add("power_activity", lambda: ACTIVITY)
    figures.add("flow_wall_s", lambda: round(flow_wall, 1))
    figures.add("flow_cpu_s", lambda: round(flow_cpu, 1))
    steps = figures.add("flow_steps", lambda: len(step_table(folders["logs"])))
    if steps:
        summary(work, step_table(folders["logs"]), results)

    figures.print()
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    for error in figures.errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if figures.errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, workers.WorkerError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
