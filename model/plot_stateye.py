# ------------------------------------------------------------------
# plot_stateye.py  statistical eye plot for the datasheet
# ------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import stateye  # noqa: E402

PHASE_STEP_UI  = 0.01
THRESHOLD_MV   = 2.0
LEVELS         = np.arange(-16, 1, 2)


def eye_from(inputs_path):
    with np.load(inputs_path) as data:
        inputs = {name: data[name] for name in data.files}
    needed = ("t", "v", "ui_s", "delay_ui", "noise_rms_mv", "offset_sigma_mv", "tracking_ui", "run")
    missing = [name for name in needed if name not in inputs]
    if missing:
        raise ValueError(f"{inputs_path} lacks {', '.join(missing)}")
    eye = stateye.StatisticalEye(inputs["t"], inputs["v"], float(inputs["ui_s"]), float(inputs["delay_ui"]),
                                 float(inputs["noise_rms_mv"]), float(inputs["offset_sigma_mv"]),
                                 tracking_ui=inputs["tracking_ui"])
    return eye, str(inputs["run"])


def plot(eye, run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = np.arange(-0.5, 0.5 + PHASE_STEP_UI / 2, PHASE_STEP_UI)
    reach = 1e3 * np.max(np.abs(eye.samples))
    thresholds = np.arange(-reach, reach + THRESHOLD_MV, THRESHOLD_MV)
    logs = np.log10(np.maximum(eye.ber(phases, thresholds), stateye.BER_FLOOR))
    bathtub_phases, bathtub = eye.bathtub()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), height_ratios=(2, 1), sharex=True,
                                         layout="constrained")
    filled = top.contourf(phases, thresholds, logs.T, levels=LEVELS, cmap="viridis", extend="min")
    top.contour(phases, thresholds, logs.T, levels=[np.log10(stateye.TARGET_BER)], colors="white")
    figure.colorbar(filled, ax=(top, bottom), label="log10 BER", shrink=0.6, anchor=(0.0, 1.0))
    top.plot([0.0], [0.0], marker="+", color="red", markersize=12)
    top.set_ylabel("threshold (mV)")
    top.set_title(f"Statistical eye, preset B, {eye.height_mv(phase_ui=0.0):.0f} mV and "
                  f"{eye.width_ui(phase_ui=0.0):.2f} UI at 1e-12 and log10 BER {eye.log10_ber():.1f} "
                  f"at the held sample (+)\nrun {run}", fontsize=8)

    bottom.semilogy(bathtub_phases, np.maximum(bathtub, 1e-20))
    bottom.axhline(stateye.TARGET_BER, color="grey", linestyle="--")
    bottom.set_ylim(1e-20, 1)
    bottom.set_xlim(-0.5, 0.5)
    bottom.set_xlabel("phase from the peak-distortion eye centre (UI)")
    bottom.set_ylabel("BER at zero")
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye plot from a model bench run folder.")
    parser.add_argument("run_folder", help="the model bench's $SIGNOFF_DIR")
    parser.add_argument("--output", default=str(ROOT / "doc" / "stateye_tt.png"))
    args = parser.parse_args(argv)
    eye, run = eye_from(pathlib.Path(args.run_folder) / "stateye_inputs.npz")
    plot(eye, run, args.output)


if __name__ == "__main__":
    main()
