# ------------------------------------------------------------------
# deck.py  plain block deck run inside the worker budget
# ------------------------------------------------------------------
"""Command bench that runs one plain ngspice deck of benches/ at signoff's corner or sample.

The deck carries no models and no cells. The run deck is the deck's title line, the
corner's header and netlist, then the deck's body with its own includes made absolute.
ngspice's whole output is printed, so its `name = value` lines are the bench's figures.
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.environment import bench_environment  # noqa: E402
from benches.spice import bench_cpu_s, run_timed   # noqa: E402

NGSPICE_TIMEOUT_S = 900
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.I)
OWN_MODELS = re.compile(r"^\s*\.(lib|temp)\b|^\s*\.param\s+vdd\s*=", re.I)


class DeckError(RuntimeError):
    pass


def run_deck(source, header, netlist):
    """Text of the run deck for the deck file source, at the given header and netlist."""
    source = pathlib.Path(source).resolve()
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{source} has no title line")
    body = []
    for line in lines[1:]:
        if OWN_MODELS.match(line):
            raise DeckError(f"{source} sets its own models, temperature or vdd: {line.strip()}")
        match = INCLUDE.match(line)
        if match:
            path = pathlib.Path(match.group(2).strip("'\""))
            if not path.is_absolute():
                path = (source.parent / path).resolve()
            if not path.is_file():
                raise DeckError(f"{source} includes {path}, which is missing")
            if path.is_relative_to(ROOT / "ip"):
                raise DeckError(f"{source} includes the cell file {path}; cells come from the netlist")
            line = f"{match.group(1)}{path}{match.group(3)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise DeckError("usage: deck.py DECK")
    env = bench_environment(DeckError)
    source = pathlib.Path(argv[0])
    deck = env["dir"] / source.name
    deck.write_text(run_deck(source, env["header"], env["netlist"]))
    log, _ = run_timed(deck, DeckError, NGSPICE_TIMEOUT_S)
    sys.stdout.write(log.read_text(errors="replace"))
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, OSError) as error:
        print(f"deck: {error}", file=sys.stderr)
        sys.exit(1)
