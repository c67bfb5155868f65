# ------------------------------------------------------------------
# pi_modes.py  interpolator phase table in each clock mode
# ------------------------------------------------------------------
"""Runs the interpolator bench at one corner for 1 GHz, 500 MHz with half = 1 and 500 MHz with half = 0."""
import argparse
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("pi_bench", ROOT / "benches" / "pi.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# name            period  half pin
MODES = {
    "full":       (0,     True),
    "half":       (1,     True),
    "half_off":   (1,     False),
}
CELLS = ("pi", "clkbuf", "rx_bias", "slicer_data", "slicer_err", "deser")


def run_mode(mode, header, netlist, workdir):
    slow_clock, half_pin = MODES[mode]
    original = bench.deck
    if not half_pin:
        # 500 MHz clocks with the slew capacitors left off, to show what half = 1 buys
        bench.deck = lambda *args: original(*args).replace("vhalf half 0 {vdd}", "vhalf half 0 0")
    try:
        return bench.run_pi_table(header, netlist, workdir / mode, half=slow_clock)
    finally:
        bench.deck = original


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--modes", nargs="+", default=list(MODES), choices=list(MODES))
    parser.add_argument("--out", default="build/char/pi")
    args = parser.parse_args()

    workdir = (ROOT / args.out / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "netlist.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS))
    header = ROOT / "build" / "char" / f"header_{args.corner}.spice"

    print("mode      " + " ".join(f"{name:>20s}" for name in bench.FIGURES))
    for mode in args.modes:
        table = run_mode(mode, header, netlist, workdir)
        bench.write_csv(table, workdir / f"pi_phase_{mode}.csv")
        print(f"{mode:9s} " + " ".join(f"{table['figures'][name]:20.4g}" for name in bench.FIGURES))


if __name__ == "__main__":
    main()
