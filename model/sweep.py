import csv
import os
import subprocess
import sys

import bench

sys.path.insert(0, os.path.join(bench.ROOT, "meas"))
import blorx_fit as fit  # noqa: E402
import blorx_meas as meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = [3, 2, 1, 0]
LEVELS = [1e-6 * 10 ** (index / 3) for index in range(13)]  # V peak at the pins, 1 uV to 10 mV


def main(folder):
    runs = os.path.join(folder, "bench")
    waves = os.path.join(folder, "waves")
    os.makedirs(waves, exist_ok=True)

    # PARAMETERS AT EACH CORNER
    result = subprocess.run(["signoff", "sim", "signoff/blorx.toml", "model", "--samples", "0", "-j", "2",
                             "--out", runs], cwd=bench.ROOT)
    if result.returncode != 0:
        print("model sweep: the model bench failed", file=sys.stderr)
        return 1

    # TONE SWEEP
    rows, summary = [], []
    try:
        binary = bench.compile_model(folder)
        for corner in CORNERS:
            params = os.path.join(runs, "spec", "model", corner, bench.PARAMS)
            if not os.path.exists(params):
                raise bench.BenchError(f"the model bench left no parameter file at {params}")
            for code in CODES:
                gains = []
                for level in LEVELS:
                    gain, output = bench.model_gain(binary, params, waves, amplitude=level, code=code)
                    gains.append(gain)
                    rows.append([corner, f"{code:02b}", f"{level * 1e6:.4g}", f"{output * 1e3:.5g}", f"{gain:.3f}"])
                summary.append((corner, f"{code:02b}", gains[0], fit.compression_point(LEVELS, gains)))
    except (bench.BenchError, meas.MeasureError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "tone_uv", "if_mv", "gain_db"])
        writer.writerows(rows)
    print("corner   code  gain_db  input_p1db_uv")
    for corner, code, gain, point in summary:
        print(f"{corner:8s} {code:>4s} {gain:8.2f} {point * 1e6:14.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: sweep.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(os.path.abspath(sys.argv[1])))
