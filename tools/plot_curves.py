"""Datasheet curves from one signoff run's spec folder: gain and noise against frequency at each corner."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_pairs(path):
    """Two-column wrdata file (frequency, value); a missing or garbled file stops the script."""
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                sys.exit(f"{path}, line {number}: {len(words)} columns, wanted 2")
            pairs.append((float(words[0]), float(words[1])))
    if not pairs:
        sys.exit(f"{path} holds no data")
    return pairs


def plot(folder, name, output, ylabel, title, scale, logx):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        pairs = read_pairs(os.path.join(folder, "noise", corner, name))
        axis.plot([f * 1e-6 for f, _ in pairs], [v * scale for _, v in pairs], label=corner)
    if logx:
        axis.set_xscale("log")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.axvline(21, color="gray", lw=0.8, ls="--")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def main(folder, plots):
    plot(folder, "rf_gain.txt", os.path.join(plots, "rf_gain.png"), "gain, pins to VGA output (dB)",
         "LNA and VGA gain at maximum gain, extracted LNA, noise bench .ac", 1, True)
    plot(folder, "noise_density.txt", os.path.join(plots, "noise_density.png"), "input-referred density (nV/rtHz)",
         "LNA and VGA noise referred to the pins, extracted LNA, noise bench .noise", 1, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py SPEC_FOLDER PLOT_FOLDER")
    main(*sys.argv[1:])
