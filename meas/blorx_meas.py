"""IF amplitude windows, conversion gain and settling times of the BLORX benches."""

import bisect
import math
import re
import sys

WINDOW = 1e-6     # one cycle of the 1 MHz IF
STEP = 0.1e-6
F_IF = 1e6
F_RF = 21e6


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"waveform file {path} holds no samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase in every row")
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no column {name}; it has {', '.join(columns)}") from None


def differential(columns, stem):
    """The differential voltage of the pin pair STEMp, STEMn."""
    return [p - n for p, n in zip(column(columns, stem + "p"), column(columns, stem + "n"))]


# ONE-CYCLE DFT

def amplitude(time, values, frequency, start, stop):
    """Amplitude of the component at frequency over [start, stop], trapezoidal rule on the samples."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    omega = 2 * math.pi * frequency
    real = imag = 0.0
    previous = None
    first, last = bisect.bisect_left(time, start - 1e-15), bisect.bisect_right(time, stop + 1e-15)
    for t, v in zip(time[first:last], values[first:last]):
        if previous is not None:
            t0, v0 = previous
            real += 0.5 * (t - t0) * (v0 * math.cos(omega * t0) + v * math.cos(omega * t))
            imag += 0.5 * (t - t0) * (v0 * math.sin(omega * t0) + v * math.sin(omega * t))
        previous = (t, v)
    if previous is None:
        raise MeasureError(f"no sample in the window {start:g} to {stop:g} s")
    return 2.0 / (stop - start) * math.hypot(real, imag)


def rms(time, values, start, stop):
    """Root mean square over [start, stop] of the whole band, trapezoidal rule on the samples."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    first, last = bisect.bisect_left(time, start - 1e-15), bisect.bisect_right(time, stop + 1e-15)
    if last - first < 2:
        raise MeasureError(f"fewer than two samples in the window {start:g} to {stop:g} s")
    total = sum(0.5 * (t1 - t0) * (v0 * v0 + v1 * v1)
                for t0, t1, v0, v1 in zip(time[first:last], time[first + 1:last], values[first:last],
                                          values[first + 1:last]))
    return math.sqrt(total / (time[last - 1] - time[first]))


def windows(time, values, frequency, start, stop, width=WINDOW, step=STEP):
    """(window start, window end, amplitude) for every whole window inside [start, stop]."""
    found = []
    count = int(math.floor((stop - start - width) / step + 1e-6)) + 1
    for index in range(max(count, 0)):
        begin = start + index * step
        found.append((begin, begin + width, amplitude(time, values, frequency, begin, begin + width)))
    if not found:
        raise MeasureError(f"no whole {width * 1e6:g} us window between {start:g} and {stop:g} s")
    return found


def decibels(ratio):
    if ratio <= 0:
        raise MeasureError("a gain of zero has no value in dB")
    return 20 * math.log10(ratio)


# EVENTS

def edge(time, values, rising, after=0.0, level=None):
    """Time of the first rising (or falling) crossing of level after a time, by linear interpolation."""
    if level is None:
        level = 0.5 * (max(values) + min(values))
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {after:g} s")


def settling(series, event, reference, run_end, tolerance_db=1.0):
    """Time from the event to the end of the first window after which every window stays within
    tolerance of the reference amplitude. A chain that never settles gives run_end, the run's length."""
    late = [(begin, end, value) for begin, end, value in series if begin >= event - 1e-12]
    if not late:
        raise MeasureError(f"no window starts after the event at {event:g} s")
    if reference <= 0:
        raise MeasureError("the reference amplitude is zero")
    inside = [abs(decibels(value / reference)) <= tolerance_db if value > 0 else False for _, _, value in late]
    if not inside[-1]:
        return run_end
    first = len(inside) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    return late[first][1] - event


# ASSAY FIGURES

def assay(columns):
    """wake_us, recovery_us and echo_gain_db of one assay run. The run opens with the chain
    receiving from its operating point, PD low, and the window that ends as PD first rises
    is the settled reference for both wake-up and recovery."""
    time, vif, vrf = column(columns, "time"), differential(columns, "if"), differential(columns, "rf")
    pd, tx_req, tx_en = column(columns, "pd"), column(columns, "tx_req"), column(columns, "tx_en")

    if pd[0] > 0.5 * max(pd):
        raise MeasureError("PD is high at the start, so the run has no settled reference phase")
    pd_rise = edge(time, pd, rising=True)
    pd_fall = edge(time, pd, rising=False, after=pd_rise)
    req_rise = edge(time, tx_req, rising=True, after=pd_fall)
    en_rise = edge(time, tx_en, rising=True, after=req_rise)
    en_fall = edge(time, tx_en, rising=False, after=en_rise)

    if pd_rise - WINDOW < time[0]:
        raise MeasureError(f"the reference phase ends at {pd_rise * 1e6:.3g} us, before one whole window")
    reference = amplitude(time, vif, F_IF, pd_rise - WINDOW, pd_rise)
    series = windows(time, vif, F_IF, pd_fall, time[-1])
    before = [entry for entry in series if entry[1] <= req_rise + 1e-12]
    if not before:
        raise MeasureError("no whole window between PD falling and TX_REQ rising")

    run_length = time[-1] - time[0]
    wake = settling(before, pd_fall, reference, run_end=run_length)
    recovery = settling(series, en_fall, reference, run_end=run_length)

    middle = 0.5 * (en_rise + en_fall)
    burst = 2 * amplitude(time, vrf, F_RF, middle - WINDOW / 2, middle + WINDOW / 2)

    # pins against the whole band of the IF while the transmitter fires
    rejection = decibels(rms(time, vrf, en_rise, en_fall) / rms(time, vif, en_rise, en_fall))

    gain, pin = last_window_gain(time, vif, vrf)
    return {"burst_mvpp": burst * 1e3, "wake_us": wake * 1e6, "recovery_us": recovery * 1e6, "echo_gain_db": gain,
            "echo_pin_uv": pin * 1e6, "burst_rejection_db": rejection, "reference_if_mv": reference * 1e3, "pd_fall_us": pd_fall * 1e6,
            "tx_en_fall_us": en_fall * 1e6}


def last_window_gain(time, vif, vrf):
    """Conversion gain in dB and the 21 MHz amplitude at the pins, over the last whole window."""
    last = time[-1] - WINDOW
    pin = amplitude(time, vrf, F_RF, last, time[-1])
    return decibels(amplitude(time, vif, F_IF, last, time[-1]) / pin), pin


def steady_gain(columns):
    """gain_db and the pin amplitude over the last whole window of a steady-state run."""
    time, vif, vrf = column(columns, "time"), differential(columns, "if"), differential(columns, "rf")
    gain, pin = last_window_gain(time, vif, vrf)
    return {"gain_db": gain, "pin_uv": pin * 1e6}


# NOISE CONTRIBUTIONS

RESISTOR_LINE = re.compile(r"^onoise_n\.xdut\.x(\w+)\.x(\w+)\.nr1\s*=\s*(\S+)\s*$")
GAIN_LINE = re.compile(r"^h21\s*=\s*(\S+)\s*$")


def resistor_noise(text):
    """Each kit resistor's noise density referred to the pins, in nV/rtHz, from an ngspice noise summary."""
    gains = [float(match[1]) for match in map(GAIN_LINE.match, text.splitlines()) if match]
    if len(gains) != 1 or not gains[0] > 0:
        raise MeasureError(f"the log must print the gain h21 once, with a positive value; found {gains}")
    figures = {}
    for match in filter(None, map(RESISTOR_LINE.match, text.splitlines())):
        try:
            density = float(match[3])
        except ValueError:
            raise MeasureError(f"not a number in the noise summary: {match[0][:80]}") from None
        figures[f"r_{match[1]}_{match[2]}_nv"] = density / gains[0] * 1e9
    if not figures:
        raise MeasureError("the log holds no resistor noise summary")
    figures["r_all_nv"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def command(argv, modes, program, operand="FILE"):
    """Runs one mode on one file and prints its figures as 'name = value' lines; 1 on a measure error."""
    if len(argv) != 3 or argv[1] not in modes:
        print(f"usage: {program}.py {'|'.join(modes)} {operand}", file=sys.stderr)
        return 2
    try:
        figures = modes[argv[1]](argv[2])
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    modes = {"assay": lambda path: assay(read_wrdata(path)), "gain": lambda path: steady_gain(read_wrdata(path)),
             "noise": lambda path: resistor_noise(read_text(path))}
    return command(argv, modes, "blorx_meas")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
