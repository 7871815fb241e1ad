"""Table of the block figures at each crossing, from the run folders of `make crossings`."""

import re
import sys
import tomllib

COLUMNS = [
    ("gain", "gain_db", "chain gain (dB)"),
    ("headroom", "vds_margin", "chain headroom (V)"),
    ("lna", "pin_to_ngate_db", "LNA pin to N gate (dB)"),
    ("lna", "pin_to_pgate_db", "LNA pin to P gate (dB)"),
    ("lna", "en_nv", "LNA noise (nV/rtHz)"),
    ("lna", "cm_pm_deg", "LNA CM PM (deg)"),
    ("vga", "vds_margin", "VGA headroom (V)"),
    ("vga", "gain_db", "VGA gain (dB)"),
    ("mixer", "conv_gain_db", "mixer gain (dB)"),
    ("mixer", "vds_margin", "mixer headroom (V)"),
    ("mixer", "lo_overshoot_mv", "LO overshoot (mV)"),
    ("loops", "mixer_cm_pm_deg", "mixer CM PM (deg)"),
    ("iso", "ron_ohm", "switch (ohm)"),
    ("startup", "start_us", "start-up (us)"),
]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figures(folder, bench, corner):
    found = {}
    for log in ("run.log", "post.log"):
        try:
            with open(f"{folder}/{bench}/{corner}/{log}") as handle:
                for line in handle:
                    match = FIGURE.match(line.strip())
                    if match:
                        found[match[1]] = match[2]
        except FileNotFoundError:
            pass
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: crossing_table.py CONFIG RUN_FOLDER", file=sys.stderr)
        return 2
    with open(argv[1], "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    rows, missing = [], []
    for corner in corners:
        values = []
        for bench, name, _ in COLUMNS:
            value = read_figures(argv[2], bench, corner).get(name)
            try:
                values.append(f"{float(value):.4g}")
            except (TypeError, ValueError):
                missing.append(f"{bench}.{name} at {corner}")
        rows.append(f"| {corner} | " + " | ".join(values) + " |")
    if not corners or missing:
        print(f"crossing_table: no figure for {', '.join(missing[:5]) or 'any crossing'}", file=sys.stderr)
        return 1
    print("| crossing | " + " | ".join(title for _, _, title in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
