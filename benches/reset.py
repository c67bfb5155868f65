# ------------------------------------------------------------------
# reset.py  unknown rx_logic outputs under reset in Icarus
# ------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT      = pathlib.Path(__file__).resolve().parents[1]
RTL       = ROOT / "rtl"
BENCH     = pathlib.Path(__file__).resolve().parent / "reset_tb.sv"
TOP       = RTL / "rx_logic.sv"
LEVELS    = (0, 1)
TIMEOUT_S = 120

OUTPUT_LINE = re.compile(r"^output\s+(\w+)\s+(\d+)\s+([01xzXZ]+)$")
PORT        = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*([\w\s,]+?)\s*,?\s*$")


def output_ports(top=TOP):
    """Output names and widths of rx_logic, read from its port list."""
    ports = {}
    header = top.read_text().split(");", 1)[0]
    for line in header.splitlines():
        match = PORT.match(line.split("//")[0])
        if match:
            width = int(match.group(1)) + 1 if match.group(1) else 1
            for name in match.group(2).split(","):
                ports[name.strip()] = width
    if not ports:
        raise RuntimeError(f"no output ports found in {top}")
    return ports


def parse(text, ports):
    """Return {name: value string} from the bench's printout. Anything else raises."""
    values = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "done":
            finished = True
            continue
        match = OUTPUT_LINE.match(line)
        if match is None:
            raise RuntimeError(f"unparsed line from the reset bench: {line!r}")
        name, width, value = match.group(1), int(match.group(2)), match.group(3)
        if len(value) != width:
            raise RuntimeError(f"{name}: {len(value)} bits printed for a width of {width}")
        values[name] = value
    if not finished:
        raise RuntimeError("the reset bench did not finish")
    if {name: len(value) for name, value in values.items()} != ports:
        raise RuntimeError(f"the reset bench printed {sorted(values)}, rx_logic has {sorted(ports)}")
    return values


def simulate(workdir, rtl, level):
    image = workdir / f"reset_{level}.vvp"
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog in {rtl}")
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", f"-Preset_tb.CLOCK_LEVEL={level}",
                            "-o", str(image), *sources, str(BENCH)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT_S, cwd=workdir)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{run.stderr}")
    (workdir / f"reset_{level}.log").write_text(run.stdout)
    return run.stdout


def reset_unknown_outputs(workdir, rtl=RTL):
    """Simulate with clk_div held at 0 and at 1, and return (count, names) of the output bits
    that are X or Z in either run, named as "port[bit] (clk_div=level)"."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rtl = pathlib.Path(rtl)
    ports = output_ports(rtl / "rx_logic.sv")

    names = []
    for level in LEVELS:
        values = parse(simulate(workdir, rtl, level), ports)
        for name, value in values.items():
            for position, char in enumerate(value):
                if char in "xzXZ":
                    names.append(f"{name}[{len(value) - 1 - position}] (clk_div={level})")
    return len(names), names


def main():
    (ROOT / "build").mkdir(exist_ok=True)
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_", dir=ROOT / "build")
    count, names = reset_unknown_outputs(workdir)
    for name in names:
        print(f"unknown {name}")
    print(f"reset_unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
