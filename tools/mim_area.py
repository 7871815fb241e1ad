"""MIM area of the macro from its block netlists, against half the kit's recommended total for one chip."""

import glob
import os
import re
import sys

LIMIT_UM2 = 87400  # half of MIM.gR of the kit's layout rules (174,800 um2), the rest left to the chip
NUMBER = r"([0-9.]+(?:e-?\d+)?)(u?)"


class NetlistError(Exception):
    pass


def microns(value, unit):
    return float(value) * (1.0 if unit == "u" else 1e6)


def mim_area(text, name="netlist"):
    """Sum of w * l * m over every cap_cmim instance, in um2."""
    total = 0.0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(";")[0].split("$")[0].split()
        if "cap_cmim" not in words:
            continue
        found = {key: re.fullmatch(NUMBER, value) for key, value in
                 (word.split("=", 1) for word in words if "=" in word)}
        if not found.get("w") or not found.get("l") or ("m" in found and not found["m"]):
            raise NetlistError(f"{name}, line {number}: cap_cmim without a readable w and l: {line.strip()}")
        multiplier = float(found["m"][1]) if "m" in found else 1.0
        total += microns(*found["w"].groups()) * microns(*found["l"].groups()) * multiplier
    return total


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "blorx_*.spice")))
    if not paths:
        sys.exit(f"mim_area: no block netlist in {folder}")
    areas = {}
    for path in paths:
        with open(path) as handle:
            areas[os.path.basename(path)] = mim_area(handle.read(), path)
    for name, area in areas.items():
        print(f"{name:24s} {area:10.0f} um2")
    total = sum(areas.values())
    print(f"total_um2 = {total:.0f}")
    print(f"limit {LIMIT_UM2} um2, half the recommended total for one chip")
    return 0 if total <= LIMIT_UM2 else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "ip"))
    except (NetlistError, OSError) as error:
        sys.exit(f"mim_area: {error}")
