# ------------------------------------------------------------------
# time_logic.py  unplaced setup slack of rx_logic
# ------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl"
FLOW = ROOT / "flow"

# ==================================================================
# Settings
# ==================================================================

# name              value
TOP               = "rx_logic"
MAP_CORNER        = "tt_025C_1v80"  # the stock flow's synthesis Liberty
CORNERS           = ("ss_n40C_1v60", "ss_100C_1v60")
CONSTRAINTS       = FLOW / "rx_logic.sdc"
FLOW_CONFIG       = FLOW / "config.mk"
ABC_SCRIPT        = ("scripts", "abc_speed.script")
AIM_NS            = 0.3           # left for wires and port buffers
GROUPS_SHOWN      = 5
REPORTED_PATHS    = 200           # written in full to each corner's log
ABC_DRIVER        = "sky130_fd_sc_hd__buf_1"
ABC_LOAD_FF       = 5
DONT_USE          = ("*probe*", "*lpflow*", "*clkdly*", "*dlygate*", "*dlymetal*")
YOSYS_TIMEOUT_S   = 600
STA_TIMEOUT_S     = 300

BEGIN, END = "timing begin", "timing end"
ENDPOINT   = re.compile(r"^endpoint (\S+) (\S+) (\S+)$")
SOURCE     = re.compile(r"(\w+)\.sv:\d")
CELLS      = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")
FLOPS      = re.compile(r"^\s*(\d+)\s+\S+\s+sky130_fd_sc_hd__(?:df|edf|sdf)\w*$")
INSTANCE   = re.compile(r"^\s*(rx_\w+)\s+(\w+)\s*\($")
PARAMETERS = re.compile(r"^\s*(rx_\w+)\s*#\s*\($")
NAMED      = re.compile(r"^\s*\)\s*(\w+)\s*\($")


class TimingError(RuntimeError):
    pass


def kit_file(variable, *parts):
    path = pathlib.Path(os.environ.get(variable, "/nonexistent"), *parts)
    if not path.is_file():
        raise TimingError(f"no {path.name} at {path}")
    return path


def liberty(corner):
    return kit_file("PDK_ROOT", "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                    f"sky130_fd_sc_hd__{corner}.lib")


def abc_period_ps(config=FLOW_CONFIG):
    """The delay target that the stock flow gives abc, from the flow's settings."""
    if not config.is_file():
        raise TimingError(f"no flow settings at {config}")
    found = re.findall(r"^\s*export\s+ABC_CLOCK_PERIOD_IN_PS\s*[:?]?=\s*(\d+)\s*$", config.read_text(), re.M)
    if len(found) != 1:
        raise TimingError(f"{config.name} sets ABC_CLOCK_PERIOD_IN_PS {len(found)} times, once expected")
    return int(found[0])


# ==================================================================
# Synthesis
# ==================================================================

def synthesis_script(sources, top, netlist, constraints, period_ps, kit_adders=False,
                     corner=MAP_CORNER):
    """Registers are named after their source line, so that each endpoint finds its module.
    The mapping is the stock flow's, abc's speed script at the tt Liberty and the flow's
    delay target. With kit_adders the adders become the kit's full and half adders first."""
    library = liberty(corner)
    script = kit_file("FLOW_HOME", *ABC_SCRIPT)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    files = " ".join(str(path) for path in sources)
    adders = ["extract_fa",
              f"techmap -map {kit_file('FLOW_HOME', 'platforms', 'sky130hd', 'cells_adders_hd.v')}",
              "techmap",
              "opt -fast -purge"]
    return "\n".join([
        f"read_slang {files} --top {top}",
        f"synth -top {top} -flatten",
        *(adders if kit_adders else []),
        f"dfflibmap -liberty {library} {dont_use}",
        "opt",
        f"abc -script {script} -liberty {library} -D {period_ps} -constr {constraints} {dont_use}",
        "opt_clean",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "rename -src t:sky130_fd_sc_hd__*df*",
        f"tee -o {netlist.with_suffix('.stat')} stat -liberty {library}",
        f"write_verilog -noattr {netlist}",
        "",
    ])


def parse_stat(text):
    """Cell and flip-flop counts from Yosys's statistics of the mapped design."""
    cells, flops = None, 0
    for line in text.splitlines():
        match = CELLS.match(line)
        if match:
            if cells is not None:
                raise TimingError("two cell counts in the synthesis statistics")
            cells = int(match.group(1))
            continue
        match = FLOPS.match(line)
        if match:
            flops += int(match.group(1))
    if cells is None:
        raise TimingError("no cell count in the synthesis statistics")
    if flops == 0:
        raise TimingError("no flip-flop in the synthesis statistics")
    return cells, flops


def synthesise(sources, workdir, top=TOP, kit_adders=False):
    if shutil.which("yosys") is None:
        raise TimingError("yosys is not on PATH")
    sources = [pathlib.Path(path) for path in sources]
    if not sources:
        raise TimingError("no sources")
    for path in sources:
        if not path.is_file():
            raise TimingError(f"missing source {path}")
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}.v"
    for stale in (netlist, netlist.with_suffix(".stat")):
        stale.unlink(missing_ok=True)
    constraints = workdir / "abc.constr"
    constraints.write_text(f"set_driving_cell {ABC_DRIVER}\nset_load {ABC_LOAD_FF}\n")
    script = workdir / "synthesis.ys"
    script.write_text(synthesis_script(sources, top, netlist, constraints, abc_period_ps(), kit_adders))
    run = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True,
                         timeout=YOSYS_TIMEOUT_S, cwd=ROOT)
    (workdir / "synthesis.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not netlist.is_file():
        raise TimingError(f"synthesis failed, see {workdir / 'synthesis.log'}:\n{run.stderr[-2000:]}")
    return netlist, parse_stat(netlist.with_suffix(".stat").read_text())


# ==================================================================
# Timing
# ==================================================================

def timing_script(netlist, top, corner, sdc):
    """OpenSTA script that prints the setup slack of every endpoint, with the register's
    cell and output net, or the port's name twice."""
    return f"""\
read_liberty {liberty(corner)}
read_verilog {netlist}
link_design {top}
set_wire_load_model -name Small
source {sdc}

# The reset net has no buffer tree before placement, so its recovery is left to the flow.
set sta_recovery_removal_checks_enabled 0

puts "{BEGIN}"
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {{
    set pin   [get_property $path endpoint]
    set slack [format %.4f [get_property $path slack]]
    if {{[llength [get_ports -quiet [get_full_name $pin]]]}} {{
        puts "endpoint [get_full_name $pin] [get_full_name $pin] $slack"
        continue
    }}
    set cell   [get_cells -of_objects $pin]
    set output [lindex [get_pins -of_objects $cell -filter "direction == output"] 0]
    set net    [get_full_name [get_nets -of_objects $output]]
    puts "endpoint [get_full_name $cell] $net $slack"
}}
puts "{END}"
report_checks -path_delay max -group_path_count {REPORTED_PATHS} -endpoint_path_count 1 -fields {{fanout cap slew net}} -digits 3
"""


def parse_timing(text):
    """(register cell, output net, slack ns) of every timed endpoint. Anything else between
    the markers raises."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TimingError("the timing report lacks its begin or end marker")
    first, last = lines.index(BEGIN), lines.index(END)
    endpoints = []
    for line in lines[first + 1:last]:
        match = ENDPOINT.match(line)
        try:
            slack = float(match.group(3)) if match else math.nan
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise TimingError(f"unparsed line in the timing report: {line!r}")
        endpoints.append((match.group(1), match.group(2), slack))
    if not endpoints:
        raise TimingError("the timing report holds no endpoint")
    return endpoints


def instances(top_source):
    """{instance: module} of the modules placed in the top file."""
    found, pending = {}, None
    for line in pathlib.Path(top_source).read_text().splitlines():
        line = line.split("//")[0]
        match = INSTANCE.match(line)
        if match:
            found[match.group(2)] = match.group(1)
            continue
        match = PARAMETERS.match(line)
        if match:
            pending = match.group(1)
            continue
        match = NAMED.match(line)
        if match and pending:
            found[match.group(1)] = pending
            pending = None
    return found


def module_of(cell, net, placed, top=TOP, ports=()):
    """The module of a register: from the source file in its cell name, else from the instance
    that names its output net. Registers merged from a case table keep no source. An output
    port is its own group."""
    if cell in ports:
        return "port"
    match = SOURCE.search(cell)
    if match:
        return match.group(1)
    name = net.replace("\\", "")
    if "." not in name:
        return top
    instance = name.split(".", 1)[0]
    if instance not in placed:
        raise TimingError(f"register {cell} drives {net}, whose instance {instance} is unknown")
    return placed[instance]


def worst_groups(endpoints, placed, aim_ns=AIM_NS):
    """(module, worst slack, endpoints below aim_ns) for every module, worst first. An
    endpoint whose cell and net are one name is an output port."""
    groups = {}
    for cell, net, slack in endpoints:
        name = module_of(cell, net, placed, ports={net} if cell == net else ())
        worst, short = groups.get(name, (math.inf, 0))
        groups[name] = (min(worst, slack), short + int(slack < aim_ns))
    return sorted(((name, worst, short) for name, (worst, short) in groups.items()),
                  key=lambda entry: (entry[1], entry[0]))


def time_corner(netlist, workdir, corner, top=TOP, sdc=CONSTRAINTS):
    if shutil.which("sta") is None:
        raise TimingError("sta is not on PATH")
    if not pathlib.Path(sdc).is_file():
        raise TimingError(f"no constraints at {sdc}")
    script = workdir / f"{corner}.tcl"
    script.write_text(timing_script(netlist, top, corner, sdc))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=STA_TIMEOUT_S, cwd=ROOT)
    (workdir / f"{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TimingError(f"sta failed at {corner}, see {workdir / f'{corner}.log'}")
    for line in (run.stdout + run.stderr).splitlines():
        if line.startswith("Error"):
            raise TimingError(f"sta at {corner}: {line}")
    return parse_timing(run.stdout)


# ==================================================================
# Command
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Unplaced setup slack of rx_logic at the slow Liberty corners.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "time_logic"))
    parser.add_argument("--rtl", default=str(RTL), help="folder of the SystemVerilog sources")
    parser.add_argument("--kit-adders", action="store_true",
                        help="map adders to the kit's full and half adders, as the stock flow does")
    args = parser.parse_args(argv)
    workdir = pathlib.Path(args.workdir).resolve()
    rtl = pathlib.Path(args.rtl).resolve()
    sources = sorted(rtl.glob("*.sv"))
    placed = instances(rtl / f"{TOP}.sv")

    netlist, (cells, flops) = synthesise(sources, workdir, kit_adders=args.kit_adders)
    adders = "the kit's adders" if args.kit_adders else "adders left to abc"
    print(f"mapped to {MAP_CORNER} with {adders}: cells = {cells}, flip_flops = {flops}")
    missed = []
    for corner in CORNERS:
        groups = worst_groups(time_corner(netlist, workdir, corner), placed)
        worst = groups[0][1]
        short = sum(entry[2] for entry in groups)
        print(f"{corner} worst_setup_slack_ns = {worst:.3f}, endpoints below {AIM_NS} ns = {short}")
        for name, slack, count in groups[:GROUPS_SHOWN]:
            print(f"{corner}   {name:<18} {slack:7.3f} ns  {count:4d} below {AIM_NS} ns")
        if worst < AIM_NS:
            missed.append(corner)
    if missed:
        print(f"aim of {AIM_NS} ns missed at {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, OSError, subprocess.TimeoutExpired) as error:
        print(f"time_logic: {error}", file=sys.stderr)
        sys.exit(2)
