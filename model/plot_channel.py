# ------------------------------------------------------------------
# plot_channel.py  channel loss and pulse response figure
# ------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import channel, transmitter

BAUD = 2e9
MARKER_FREQUENCY = 1e9


def ffe_gain(freq_hz, preset, baud=BAUD):
    """FFE magnitude over its DC value."""
    taps = np.array(transmitter.preset_taps(preset))
    offsets = np.array(transmitter.TAP_OFFSETS)
    phase = np.exp(-2j * np.pi * np.outer(freq_hz, offsets) / baud)
    return np.abs(phase @ taps) / abs(taps.sum())


def draw(path):
    freq = np.linspace(10e6, 6e9, 600)
    loss_db = 20 * np.log10(np.abs(channel.channel_network(True, freq).s[:, 1, 0]))
    marker_db = -channel.insertion_loss_db(MARKER_FREQUENCY)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # insertion loss
    left.plot(freq / 1e9, loss_db, color="black", label="channel")
    left.plot(MARKER_FREQUENCY / 1e9, marker_db, "o", color="black")
    left.annotate(f"{marker_db:.1f} dB", (MARKER_FREQUENCY / 1e9, marker_db),
                  textcoords="offset points", xytext=(8, -12), fontsize=8)
    for preset, color, offset in (("A", "tab:blue", 6), ("B", "tab:red", -10)):
        with_ffe = loss_db + 20 * np.log10(ffe_gain(freq, preset))
        value = marker_db + 20 * np.log10(ffe_gain([MARKER_FREQUENCY], preset)[0])
        left.plot(freq / 1e9, with_ffe, color=color, label=f"with preset {preset}")
        left.plot(MARKER_FREQUENCY / 1e9, value, "o", color=color)
        left.annotate(f"{value:.1f} dB", (MARKER_FREQUENCY / 1e9, value),
                      textcoords="offset points", xytext=(8, offset), fontsize=8,
                      color=color)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("S21 (dB)")
    left.set_xlim(0, 6)
    left.grid(alpha=0.3)
    left.legend(fontsize=8)

    # pulse response
    t, volts = channel.pulse_response(baud=BAUD, preset="B", ui_count=40)
    main, samples = channel.cursors(t, volts, BAUD, pre=2, post=10)
    times = main + np.arange(-2, 11) / BAUD
    right.plot(t * 1e9, volts * 1e3, color="tab:red")
    right.plot(times * 1e9, samples * 1e3, "o", color="black", markersize=3)
    right.set_xlim((main - 4e-9) * 1e9, (main + 8e-9) * 1e9)
    right.set_xlabel("time (ns)")
    right.set_ylabel("differential (mV)")
    right.set_title("pulse response, 2 GBd, preset B", fontsize=9)
    right.grid(alpha=0.3)

    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the channel figure.")
    parser.add_argument("--output", default="doc/channel_loss.png")
    args = parser.parse_args(argv)
    draw(args.output)


if __name__ == "__main__":
    main()
