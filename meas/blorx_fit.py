"""Block figures for the real-number model: values printed by ngspice, soft limits and settling times."""

import glob
import math
import os
import re
import sys

from blorx_meas import MeasureError, command, read_wrdata, steady_gain

PRINTED = re.compile(r"^([A-Za-z]\w*)\s*=\s*(\S+)", re.M)


# RUN LOGS

def printed(text, names):
    """The value of each name from the 'print' and 'meas' lines of an ngspice log. Every name must be
    printed exactly once, as a finite number, and the log must hold no error line."""
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"the run log reports an error: {errors[0].strip()[:100]}")
    found = {}
    for name, word in PRINTED.findall(text):
        name = name.lower()
        if name in names:
            found.setdefault(name, []).append(word)
    values = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise MeasureError(f"{name} is printed {len(words)} times in the run log, not once")
        try:
            value = float(words[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {words[0][:40]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


# SOFT LIMIT

def tanh_fundamental(limit, peak, points=400):
    """Fundamental amplitude of limit * tanh(peak * sin(x) / limit), Simpson's rule over half a period."""
    total = 0.0
    for index in range(points + 1):
        angle = math.pi * index / points
        weight = 1 if index in (0, points) else (4 if index % 2 else 2)
        total += weight * limit * math.tanh(peak * math.sin(angle) / limit) * math.sin(angle)
    return 2 / math.pi * total * (math.pi / points) / 3


def soft_limit(gain, drive, output):
    """The limit L of a stage L * tanh(gain * x / L) whose fundamental output is output at a sine
    drive of amplitude drive. The drive must compress the stage by at least 0.01 dB."""
    if not (gain > 0 and drive > 0 and output > 0):
        raise MeasureError(f"gain {gain:g}, drive {drive:g} and output {output:g} must all be positive")
    linear = gain * drive
    if output >= linear * 10 ** (-0.01 / 20):
        raise MeasureError(f"the drive of {drive:g} V is not compressed: {output:g} V out of {linear:g} V linear")
    low, high = math.pi / 4 * output, 1e3 * linear
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_fundamental(middle, linear) < output:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


# SETTLING

def settle_time(time, values, start, tolerance=0.1):
    """Time from start to the last sample farther than tolerance (a fraction) from the final value.
    The last tenth of the run must lie within a tenth of that band, or the run has not settled."""
    if len(time) != len(values) or len(time) < 10:
        raise MeasureError("the waveform needs at least 10 samples and one value for each")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    band = tolerance * abs(final)
    tail = time[-1] - 0.1 * (time[-1] - time[0])
    if any(abs(v - final) > band / 10 for t, v in zip(time, values) if t >= tail):
        raise MeasureError(f"the waveform still moves in the last tenth of the run (from {tail:g} s)")
    last = start
    for t, v in zip(time, values):
        if t >= start and abs(v - final) > band:
            last = t
    return last - start


# COMPRESSION

def compression_point(levels, gains, drop_db=1.0):
    """Input level at which the gain first falls drop_db below its value at the lowest level,
    interpolated on a logarithmic level axis. Levels must rise."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise MeasureError("a sweep needs at least two levels and one gain for each")
    if any(level <= 0 for level in levels) or any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the levels must be positive and rise")
    target = gains[0] - drop_db
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = math.log(levels[index - 1]), math.log(levels[index])
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return math.exp(low + share * (high - low))
    raise MeasureError(f"the gain never falls {drop_db:g} dB below {gains[0]:.3f} dB up to {levels[-1]:g}")


def level_sweep(folder):
    """Pin amplitude and gain of every level_*.txt run in a folder, by rising pin amplitude, and the
    input 1 dB compression point."""
    paths = sorted(glob.glob(os.path.join(folder, "level_*.txt")))
    if len(paths) < 2:
        raise MeasureError(f"{folder} holds {len(paths)} level runs, not two or more")
    runs = []
    for path in paths:
        gain = steady_gain(read_wrdata(path))
        runs.append((gain["pin_uv"], gain["gain_db"]))
    runs.sort()
    figures = {}
    for number, (pin, gain) in enumerate(runs, start=1):
        figures[f"tone_{number:02d}_uv"] = pin
        figures[f"gain_{number:02d}_db"] = gain
    levels = [pin * 1e-6 for pin, _ in runs]
    figures["p1db_uv"] = compression_point(levels, [gain for _, gain in runs]) * 1e6
    return figures


def main(argv):
    return command(argv, {"compression": level_sweep}, "blorx_fit", "FOLDER")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
