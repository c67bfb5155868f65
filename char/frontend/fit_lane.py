# ------------------------------------------------------------------
# fit_lane.py  clocked front end fitted at given codes
# ------------------------------------------------------------------
"""Pulse fitted to a transient of the clocked front end, for diagnosis outside CI.

The fit replays the transistor front end at the lane's codes, so it explains a gap
between the lane and the model but never stands in for the model.
"""
import argparse
import pathlib
import sys
from types import SimpleNamespace

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "char"))

import kit_header                                        # noqa: E402
from benches import model_bench                          # noqa: E402
from benches.aperture import run_aperture                # noqa: E402
from benches.pulse_fit import fit_at_codes               # noqa: E402
from model.parameters import FULL_RATE_BAUD              # noqa: E402

CELLS = ("rx_pad", "rx_term", "rx_bias", "ctle_peak", "ctle_shelf", "slicer_data", "slicer_err",
         "dac_ladder", "pi", "clkbuf", "deser")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit_header.CORNERS))
    parser.add_argument("--codes", required=True, help="gdc,gdc2,dac,range,pi as the lane prints them")
    parser.add_argument("--preset", default="B")
    args = parser.parse_args()
    try:
        gdc, gdc2, dac, dac_range, code = (int(item) for item in args.codes.split(","))
    except ValueError:
        parser.error(f"--codes wants five integers, got {args.codes!r}")

    workdir = ROOT / "build/char/fit_lane" / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(kit_header.header(args.corner))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / f"ip/{cell}.spice").read_text() for cell in CELLS))
    vdd = kit_header.CORNERS[args.corner][3]
    env = {"header": header, "netlist": netlist, "dir": workdir, "corner": args.corner, "vdd": vdd}

    # interpolator phases and the data slicer's aperture at the clock edge they give
    table = model_bench._pi_table(env, workdir)
    rise = model_bench.measured_clock_rise_s(table)
    aperture = {kind: run_aperture(header, netlist, workdir / f"aperture_{kind}", vdd, kind, clock_rise_s=rise)
                for kind in ("data", "error")}
    timing = SimpleNamespace(phases_ui=model_bench.sampling_phases(table, aperture), ui_s=1 / FULL_RATE_BAUD)
    even, odd = model_bench.clock_phases(timing, {"aperture_ps": aperture["data"] * 1e12}, code)

    codes = {"gdc": gdc, "gdc2": gdc2, "dac": dac, "dac_range": dac_range, "pi": code}
    fitted = fit_at_codes(header, netlist, workdir / "fit", vdd, codes, even, odd, rise, args.preset)
    print(f"fit_eye_height_mv = {fitted.eye.height_mv:.2f}")
    print(f"fit_eye_width_ui = {fitted.eye.width_ui:.4f}")
    print(f"residual_rms_mv = {fitted.fit.residual_rms_mv:.3f}")
    print(f"cpu_s = {fitted.fit.cpu_s:.0f}")


if __name__ == "__main__":
    main()
