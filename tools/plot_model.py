"""Datasheet plots of the real-number model: model against transistors at each corner, gain for each
VGA code, and gain against tone level with the transistor sweep beside it."""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = ["11", "10", "01", "00"]


def figures(path, names):
    """Last value printed under each name in a log; a missing name stops the script."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not values:
            sys.exit(f"{path} prints no {name}")
        found[name] = float(values[-1])
    return found


def model_against_transistors(spec, output):
    model, transistor = [], []
    for corner in CORNERS:
        values = figures(os.path.join(spec, "model", corner, "command.log"), ["gain_db", "transistor_gain_db"])
        model.append(values["gain_db"])
        transistor.append(values["transistor_gain_db"])
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    places = range(len(CORNERS))
    axis.bar([p - 0.2 for p in places], transistor, 0.4, label="transistors, extracted LNA")
    axis.bar([p + 0.2 for p in places], model, 0.4, label="real-number model")
    for place, (low, high) in enumerate(zip(transistor, model)):
        axis.text(place, max(low, high) + 0.3, f"{high - low:+.2f} dB", ha="center", fontsize=8)
    axis.set_xticks(list(places), CORNERS)
    axis.set_ylim(min(model + transistor) - 6, max(model + transistor) + 2)
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Standard tone, maximum gain: model bench at each corner", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def read_sweep(path):
    rows = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            rows.setdefault((entry["corner"], entry["code"]), []).append(
                (float(entry["tone_uv"]), float(entry["gain_db"])))
    for key in rows:
        rows[key].sort()
    missing = [(c, k) for c in CORNERS for k in CODES if (c, k) not in rows]
    if missing:
        sys.exit(f"{path} lacks {missing[0]}")
    return rows


def codes(rows, output):
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        axis.plot(CODES, [rows[corner, code][0][1] for code in CODES], marker="o", label=corner)
    axis.set_xlabel("G1 G0")
    axis.set_ylabel("small-signal conversion gain (dB)")
    axis.set_title("Gain for each VGA code: model with each corner's parameters, 1 uV tone", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def tone_level(rows, post_log, output):
    with open(post_log) as handle:
        text = handle.read()
    tones = [float(v) for v in re.findall(r"^tone_\d+_uv\s*=\s*(\S+)", text, re.M)]
    gains = [float(v) for v in re.findall(r"^gain_\d+_db\s*=\s*(\S+)", text, re.M)]
    if len(tones) < 2 or len(tones) != len(gains):
        sys.exit(f"{post_log} holds no transistor level sweep")
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for code in CODES:
        points = rows["tt", code]
        axis.semilogx([t for t, _ in points], [g for _, g in points], label=f"model, G1 G0 = {code}")
    axis.semilogx(tones, gains, "ko", markersize=4, label="transistors, G1 G0 = 11")
    axis.set_xlabel("tone at the pins, peak differential (uV)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Gain against tone level at tt", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def main(spec, sweep, post_log, plots):
    model_against_transistors(spec, os.path.join(plots, "model_vs_transistors.png"))
    rows = read_sweep(sweep)
    codes(rows, os.path.join(plots, "vga_codes.png"))
    tone_level(rows, post_log, os.path.join(plots, "tone_level.png"))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_model.py SPEC_FOLDER SWEEP_CSV COMPRESSION_POST_LOG PLOT_FOLDER")
    main(*sys.argv[1:])
