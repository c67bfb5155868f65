# ------------------------------------------------------------------
# plot_training.py  training trace of the logic on the model
# ------------------------------------------------------------------
import argparse
import pathlib

import numpy as np

COLUMNS = ("cycle", "gdc", "gdc2", "dac", "dac_range", "pi_code", "phase_error_ui", "pd", "word_valid")


def read_trace(path):
    """Columns of a trace.csv written by benches/train.py, as arrays."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        rows = np.array([[float(item) for item in line.split(",")] for line in lines[1:] if line], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: needs at least two rows of {len(COLUMNS)} values")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: values must be finite and cycles increasing")
    return {name: rows[:, k] for k, name in enumerate(COLUMNS)}


def plot(trace, run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = trace["cycle"] / 1e3
    figure, (codes, dac, phase) = plt.subplots(3, 1, figsize=(6, 6), sharex=True, layout="constrained")
    codes.step(cycles, trace["gdc"], where="post", label="gDC code")
    codes.step(cycles, trace["gdc2"], where="post", label="gDC2 code")
    codes.set_ylabel("CTLE code")
    codes.legend(loc="upper right", fontsize="small")
    codes.set_title(run, fontsize="small")

    dac.step(cycles, trace["dac"] + 64 * trace["dac_range"], where="post", color="tab:green")
    dac.set_ylabel("threshold code\n(+64 in range)")

    phase.plot(cycles, trace["pi_code"], color="tab:purple", linewidth=0.8, label="interpolator code")
    phase.set_ylabel("interpolator code")
    error = phase.twinx()
    error.plot(cycles, trace["phase_error_ui"], color="tab:red", linewidth=0.6)
    error.set_ylabel("phase error (UI)", color="tab:red")
    phase.set_xlabel("clk_div cycles (thousands)")

    valid = np.nonzero(trace["word_valid"] > 0)[0]
    if valid.size:
        for axis in (codes, dac, phase):
            axis.axvline(cycles[valid[0]], color="grey", linestyle=":", linewidth=0.8)
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a training trace of the logic on the model.")
    parser.add_argument("trace", help="trace.csv from a training run")
    parser.add_argument("--run", required=True, help="the run that made the trace, for the title")
    parser.add_argument("--output", default="doc/training_tt.png")
    args = parser.parse_args(argv)
    plot(read_trace(args.trace), args.run, args.output)


if __name__ == "__main__":
    main()
