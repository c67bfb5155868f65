# ------------------------------------------------------------------
# plot_lane_eye.py  eye at the slicer inputs of a lane run
# ------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

UI_S        = 500e-12
SETTLE_UI   = 60
NAMES       = ("v(xlane.slp)", "v(xlane.sln)", "v(xlane.clk_e)", "v(xlane.clk_o)")


def traces(run_folder):
    """Slicer input difference folded over 2 UI around each rising edge of clk_e, and the edges of clk_o."""
    data = measure.read_wrdata(pathlib.Path(run_folder) / "lane.txt", NAMES)
    time = data["time"]
    keep = np.concatenate([np.diff(time) > 0, [True]])
    time = time[keep]
    difference = (data["v(xlane.slp)"] - data["v(xlane.sln)"])[keep] * 1e3
    vdd = float(np.max(data["v(xlane.clk_e)"]))
    edges = {}
    for name in ("v(xlane.clk_e)", "v(xlane.clk_o)"):
        clock = data[name][keep]
        above = clock > vdd / 2
        index = np.flatnonzero(~above[:-1] & above[1:])
        edges[name] = time[index]
    even = edges["v(xlane.clk_e)"]
    even = even[(even > SETTLE_UI * UI_S) & (even < time[-1] - 2 * UI_S)]
    if even.size < 4:
        raise ValueError(f"{run_folder}: too few clock edges after settling")
    axis = np.linspace(-UI_S, UI_S, 401)
    folded = np.array([np.interp(edge + axis, time, difference) for edge in even])
    odd = np.median([edges["v(xlane.clk_o)"][np.searchsorted(edges["v(xlane.clk_o)"], edge)] - edge
                     for edge in even[:-1]])
    return axis / UI_S, folded, odd / UI_S


def plot(axis, folded, odd_ui, run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panel = plt.subplots(figsize=(6, 3.6), layout="constrained")
    panel.plot(axis, folded.T, color="tab:blue", linewidth=0.4, alpha=0.4)
    for instant, label in ((0.0, "clk_e"), (odd_ui, "clk_o")):
        panel.axvline(instant, color="tab:red", linewidth=0.8)
        panel.text(instant, panel.get_ylim()[1], f" {label}", color="tab:red", va="top", fontsize=8)
    panel.set_xlabel("time from the rising edge of clk_e (UI)")
    panel.set_ylabel("slp - sln (mV)")
    panel.set_title(f"Lane eye at the slicer inputs, transistors, schematic\nrun {run}", fontsize=8)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye at the slicer inputs from a lane bench run folder.")
    parser.add_argument("run_folder", help="the lane bench's $SIGNOFF_DIR")
    parser.add_argument("--run", default="", help="what made the run, for the title")
    parser.add_argument("--output", default=str(ROOT / "doc" / "eye_lane_tt.png"))
    args = parser.parse_args(argv)
    axis, folded, odd = traces(args.run_folder)
    plot(axis, folded, odd, args.run or args.run_folder, args.output)


if __name__ == "__main__":
    main()
