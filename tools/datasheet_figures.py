"""Per-corner figure table of the datasheet, from one signoff run's spec folder."""

import csv
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
ROWS = [
    ("function", "Echo gain of one assay (dB)"),
    ("gain", "Conversion gain, steady state (dB)"),
    ("noise", "Noise at 21 MHz, LNA and VGA (nV/rtHz)"),
    ("recovery", "Recovery after the burst (us)"),
    ("wakeup", "Wake-up from power-down (us)"),
    ("lna_cm_stability", "LNA CM loop phase margin (deg)"),
    ("mixer_cm_stability", "Mixer CMFB phase margin (deg)"),
    ("startup", "Bias start-up (us)"),
    ("standby_corners", "Standby current, LO running (uA)"),
    ("headroom_corners", "Lowest Vds - Vdsat of a saturated signal device (V)"),
    ("lo_overshoot", "LO buffer overshoot above VDDA (mV)"),
    ("burst_rejection", "Burst at the pins over the IF, whole band (dB)"),
    ("model_gain", "Model conversion gain (dB)"),
    ("model_agreement", "Model gain error against the transistors (dB)"),
]
LOGGED = [
    ("noise", "run", "en_folded_nv", "Folded noise, 19/21/59/61 MHz, estimate (nV/rtHz)"),
    ("noise", "run", "lna_vga_gain_db", "LNA and VGA gain, pins to VGA output (dB)"),
    ("assay", "post", "burst_mvpp", "Burst at the pins (mVpp)"),
    ("gain", "run", "power_mw", "Supply power, receiving (mW)"),
    ("gain", "post", "pin_uv", "Standard tone at the pins (uV)"),
    ("mixer", "run", "en_nv", "Mixer input noise, static LO, estimate (nV/rtHz)"),
    ("model", "command", "transistor_gain_db", "Transistor conversion gain in the model bench (dB)"),
]


def logged(folder, bench, corner, kind, name):
    path = os.path.join(folder, bench, corner, {"post": "post.log", "command": "command.log"}.get(kind, "run.log"))
    if not os.path.exists(path):
        return ""
    with open(path) as handle:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", handle.read(), re.M)
    return f"{float(found[-1]):.3g}" if found else ""


def main(folder):
    values = {}
    with open(os.path.join(folder, "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values[entry["row"], entry["where"]] = float(entry["value"])
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for row, label in ROWS:
        cells = [f"{values[row, corner]:.3g}" if (row, corner) in values else "" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for bench, kind, name, label in LOGGED:
        lines.append(f"| {label} | " + " | ".join(logged(folder, bench, corner, kind, name) for corner in CORNERS) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_figures.py SIGNOFF_SPEC_FOLDER")
    main(sys.argv[1])
