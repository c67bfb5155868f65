# ------------------------------------------------------------------
# plot_lane.py  eye at the slicer inputs from a lane run
# ------------------------------------------------------------------
"""Writes a PNG of the transistor lane's eye from the folder of one lane run.

Usage: python model/plot_lane.py RUN_FOLDER OUTPUT.png [--title TEXT]
"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane      # noqa: E402
from model import measure     # noqa: E402

NAMES = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.clk_e)", "v(xlane.clk_o)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    data = lane.strictly_increasing(measure.read_wrdata(pathlib.Path(args.run) / "lane.txt", NAMES))
    t = data["time"]
    v = (data["v(xlane.slp)"] - data["v(xlane.sln)"]) * 1e3
    edges = lane.rising_edges(t, data["v(xlane.clk_e)"], args.vdd / 2)
    edges = edges[edges > lane.SETTLE_BITS * lane.UI]

    # fold on the even slicer's clock, one clock period centred on its edge
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for start in edges[:-1]:
        window = (t >= start - lane.UI) & (t <= start + lane.UI)
        axis.plot((t[window] - start) / lane.UI, v[window], color="tab:blue", linewidth=0.3, alpha=0.4)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.axvline(1, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from the rising edge of clk_e (UI)")
    axis.set_ylabel("slicer input (mV differential)")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
