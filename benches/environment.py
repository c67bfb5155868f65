# ------------------------------------------------------------------
# environment.py  run settings that signoff gives a command bench
# ------------------------------------------------------------------
import os
import pathlib

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


def bench_environment(error=RuntimeError):
    """Header, netlist, run folder, corner and vdd of this run; raises error when one is missing."""
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise error(f"missing environment: {', '.join(missing)}")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
