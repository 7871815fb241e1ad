"""Table of the block figures at each crossing, from the run folders of `make crossings`.

A headroom under HEADROOM_V, nominal or in any mismatch sample, is marked in the table and makes the exit status 1.
"""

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
HEADROOM_V = 0.1
SAMPLES = 8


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


def worst_sample(folder, corner):
    """Lowest chain headroom over the mismatch samples of one crossing."""
    values = []
    for sample in range(1, SAMPLES + 1):
        value = read_figures(f"{folder}/{corner}/spec", "headroom", f"{corner}_sample_{sample}").get("vds_margin")
        if value is None:
            raise ValueError(f"no headroom in sample {sample} at {corner}")
        values.append(float(value))
    return min(values)


def cell(value, floor=None):
    text = f"{value:.4g}"
    return f"{text} (under {floor})" if floor is not None and value < floor else text


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: crossing_table.py CONFIG RUN_FOLDER [MISMATCH_FOLDER]", file=sys.stderr)
        return 2
    with open(argv[1], "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    columns = COLUMNS + ([(None, None, f"chain headroom, worst of {SAMPLES} samples (V)")] if len(argv) == 4 else [])
    rows, missing, misses = [], [], []
    for corner in corners:
        values = []
        for bench, name, _ in columns:
            try:
                if bench is None:
                    value = worst_sample(argv[3], corner)
                else:
                    value = float(read_figures(argv[2], bench, corner).get(name))
            except (TypeError, ValueError):
                missing.append(f"{bench or 'headroom samples'}.{name or 'vds_margin'} at {corner}")
                continue
            floor = HEADROOM_V if name in (None, "vds_margin") else None
            if floor is not None and value < floor:
                misses.append(corner)
            values.append(cell(value, floor))
        rows.append(f"| {corner} | " + " | ".join(values) + " |")
    if not corners or missing:
        print(f"crossing_table: no figure for {', '.join(missing[:5]) or 'any crossing'}", file=sys.stderr)
        return 1
    print("| crossing | " + " | ".join(title for _, _, title in columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    print("\n".join(rows))
    if misses:
        print(f"crossing_table: headroom under {HEADROOM_V} V at {', '.join(sorted(set(misses)))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
