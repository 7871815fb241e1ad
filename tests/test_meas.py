import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import blorx_meas as meas  # noqa: E402

DT = 0.5e-9
HERE = os.path.dirname(__file__)


def grid(stop, start=0.0):
    count = int(round((stop - start) / DT))
    return [start + index * DT for index in range(count + 1)]


def tone(time, frequency, envelope, phase=0.3):
    return [envelope(t) * math.sin(2 * math.pi * frequency * t + phase) for t in time]


# ONE-CYCLE DFT

@pytest.mark.parametrize("frequency, size", [(1e6, 3e-3), (21e6, 1e-5)])
def test_amplitude_of_a_known_tone(frequency, size):
    time = grid(3e-6)
    values = tone(time, frequency, lambda t: size)
    assert meas.amplitude(time, values, frequency, 1e-6, 2e-6) == pytest.approx(size, rel=2e-3)


def test_amplitude_rejects_other_frequencies():
    time = grid(2e-6)
    values = tone(time, 2e6, lambda t: 1.0)
    assert meas.amplitude(time, values, 1e6, 0.5e-6, 1.5e-6) < 1e-3


def test_amplitude_window_outside_run_fails():
    time = grid(1e-6)
    with pytest.raises(meas.MeasureError, match="outside the run"):
        meas.amplitude(time, [0.0] * len(time), 1e6, 0.5e-6, 1.5e-6)


def test_gain_in_decibels():
    assert meas.decibels(1000.0) == pytest.approx(60.0)
    with pytest.raises(meas.MeasureError):
        meas.decibels(0.0)


# EDGES

def test_rising_and_falling_edges_are_told_apart():
    time = grid(10e-6)
    level = [1.2 if 2e-6 <= t < 5e-6 else 0.0 for t in time]
    assert meas.edge(time, level, rising=True) == pytest.approx(2e-6, abs=1e-9)
    assert meas.edge(time, level, rising=False) == pytest.approx(5e-6, abs=1e-9)
    with pytest.raises(meas.MeasureError, match="no rising edge"):
        meas.edge(time, level, rising=True, after=6e-6)


# SETTLING

def stepped(step_time, low=0.5, high=1.0, stop=16e-6):
    time = grid(stop)
    return time, tone(time, 1e6, lambda t: high if t >= step_time else low)


def test_settling_after_a_step():
    time, values = stepped(10e-6)
    series = meas.windows(time, values, 1e6, 8e-6, time[-1])
    settled = meas.settling(series, 8e-6, 1.0, run_end=16e-6)
    # the first window within 1 dB straddles the step by at most 0.3 us
    assert 2.6e-6 <= settled <= 3.0e-6


def test_settling_counts_a_late_dip_in_either_order():
    time = grid(20e-6)
    early = tone(time, 1e6, lambda t: 0.5 if 9e-6 <= t < 10e-6 else 1.0)
    late = tone(time, 1e6, lambda t: 0.5 if 14e-6 <= t < 15e-6 else 1.0)
    for values, dip_end in ((early, 10e-6), (late, 15e-6)):
        series = meas.windows(time, values, 1e6, 8e-6, time[-1])
        settled = meas.settling(series, 8e-6, 1.0, run_end=20e-6)
        assert dip_end - 8e-6 < settled <= dip_end - 8e-6 + 1.0e-6


def test_never_settled_gives_the_run_length():
    time, values = stepped(30e-6, stop=16e-6)
    series = meas.windows(time, values, 1e6, 8e-6, time[-1])
    assert meas.settling(series, 8e-6, 1.0, run_end=16e-6) == 16e-6


# WHOLE ASSAY

def synthetic_assay(path, envelope=None, stop=48e-6, leak=1e-3):
    """Reference phase to 4 us, power-down to 6 us, awake 3 us later, TX_REQ 26.5 to 37 us,
    TX_EN 27 to 37 us, chain back at 42 us unless another envelope is given. The IF carries
    LEAK volts of 21 MHz while TX_EN is high."""
    time = grid(stop)

    def standard(t):
        if 4e-6 <= t < 9e-6 or 26.5e-6 <= t < 42e-6:
            return 0.0
        return 10e-3

    vif = [v + w for v, w in zip(tone(time, 1e6, envelope or standard),
                                 tone(time, 21e6, lambda t: leak if 27e-6 <= t < 37e-6 else 0.0, phase=1.1))]
    vrf = tone(time, 21e6, lambda t: 0.1 if 27e-6 <= t < 37e-6 else 10e-6)
    with open(path, "w") as handle:
        handle.write("time v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(tx_req) v(tx_en)\n")
        for t, a, b in zip(time, vif, vrf):
            pd = 1.2 if 4e-6 <= t < 6e-6 else 0.0
            req = 1.2 if 26.5e-6 <= t < 37e-6 else 0.0
            en = 1.2 if 27e-6 <= t < 37e-6 else 0.0
            handle.write(f"{t:.12e} {a / 2:.9e} {-a / 2:.9e} {b / 2:.9e} {-b / 2:.9e} {pd} {req} {en}\n")


def test_assay_figures_of_a_known_run(tmp_path):
    path = tmp_path / "assay.txt"
    synthetic_assay(path)
    figures = meas.assay(meas.read_wrdata(path))
    assert figures["echo_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["echo_pin_uv"] == pytest.approx(10.0, rel=1e-2)
    assert figures["reference_if_mv"] == pytest.approx(10.0, rel=1e-2)
    assert figures["burst_mvpp"] == pytest.approx(200.0, rel=1e-2)
    assert figures["pd_fall_us"] == pytest.approx(6.0, abs=0.01)
    assert figures["tx_en_fall_us"] == pytest.approx(37.0, abs=0.01)
    assert figures["burst_rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert 3.0 < figures["wake_us"] <= 4.0
    assert 5.0 < figures["recovery_us"] <= 6.0


def test_burst_rejection_counts_the_whole_band(tmp_path):
    # 21 MHz at twice the pin level reads -6 dB, which a 1 MHz reading would miss
    path = tmp_path / "assay.txt"
    synthetic_assay(path, leak=0.2)
    assert meas.assay(meas.read_wrdata(path))["burst_rejection_db"] == pytest.approx(-6.02, abs=0.05)


def test_rms_of_a_known_sine_and_an_empty_window():
    time = grid(2e-6)
    values = tone(time, 21e6, lambda t: 0.3)
    assert meas.rms(time, values, 0.0, 2e-6) == pytest.approx(0.3 / math.sqrt(2), rel=1e-3)
    with pytest.raises(meas.MeasureError, match="empty window"):
        meas.rms(time, values, 1e-6, 1e-6)


def test_a_slow_drift_fails_wake_up_and_recovery(tmp_path):
    # 2 dB short after each release, recovering with a 60 us time constant: the settled
    # reference of the first phase shows it, where a window just before the burst would not
    def drifting(t):
        if 4e-6 <= t < 9e-6 or 26.5e-6 <= t < 39e-6:
            return 0.0
        released = 9e-6 if t < 26.5e-6 else 39e-6
        return 10e-3 if t < 4e-6 else 10e-3 * 10 ** (-2 / 20 * math.exp(-(t - released) / 60e-6))

    path = tmp_path / "assay.txt"
    synthetic_assay(path, drifting)
    figures = meas.assay(meas.read_wrdata(path))
    assert figures["wake_us"] == pytest.approx(48.0, abs=1e-3)
    assert figures["recovery_us"] == pytest.approx(48.0, abs=1e-3)


def test_assay_needs_its_reference_phase(tmp_path):
    path = tmp_path / "assay.txt"
    synthetic_assay(path)
    lines = path.read_text().splitlines()
    rows = [lines[0]] + [" ".join(line.split()[:5] + ["1.2"] + line.split()[6:]) if float(line.split()[0]) < 4e-6 else line
                         for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(meas.MeasureError, match="no settled reference phase"):
        meas.assay(meas.read_wrdata(path))


# STEADY GAIN

def test_steady_gain_and_pin_amplitude(tmp_path):
    time = grid(3e-6)
    vif = tone(time, 1e6, lambda t: 12e-3)
    vrf = tone(time, 21e6, lambda t: 8e-6)
    path = tmp_path / "gain.txt"
    with open(path, "w") as handle:
        handle.write("time v(ifp) v(ifn) v(rfp) v(rfn)\n")
        for t, a, b in zip(time, vif, vrf):
            handle.write(f"{t:.12e} {a / 2:.9e} {-a / 2:.9e} {b / 2:.9e} {-b / 2:.9e}\n")
    figures = meas.steady_gain(meas.read_wrdata(path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1500), abs=0.02)
    assert figures["pin_uv"] == pytest.approx(8.0, rel=1e-2)


# BROKEN INPUT

@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("time ifp\n", "no samples"),
    ("time ifp\n0 1\n1e-9 x\n", "not a number"),
    ("time ifp\n0 1\n1e-9\n", "1 values under 2 names"),
    ("time ifp\n0 1\n1e-9 nan\n", "not finite"),
    ("time ifp\n0 1\n0 2\n", "does not increase"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(meas.MeasureError, match=message):
        meas.read_wrdata(path)


def test_missing_column_and_file_fail(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time ifp ifn\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(meas.MeasureError, match="no column rfp"):
        meas.assay(meas.read_wrdata(path))
    with pytest.raises(meas.MeasureError, match="cannot read"):
        meas.read_wrdata(tmp_path / "absent.txt")


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "blorx_meas.py"), "assay", str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


# RESISTOR NOISE

def test_resistor_noise_is_referred_by_the_gain():
    log = "\n".join(["h21 = 100", "onoise_n.xdut.xlna.xrbnp.nr1 = 3e-9", "onoise_n.xdut.xlna.xrbnp.nr1_body thermal noise = 3e-9",
                     "onoise_n.xdut.xvga.xr6.nr1 = 4e-9", "onoise_r.xdut.xlna.xcnn.r1 = 1e-9"])
    figures = meas.resistor_noise(log)
    assert figures["r_lna_rbnp_nv"] == pytest.approx(0.03)
    assert figures["r_vga_r6_nv"] == pytest.approx(0.04)
    assert figures["r_all_nv"] == pytest.approx(0.05)
    assert len(figures) == 3


@pytest.mark.parametrize("log, message", [
    ("onoise_n.xdut.xlna.xrbnp.nr1 = 3e-9", "h21 once"),
    ("h21 = 0\nonoise_n.xdut.xlna.xrbnp.nr1 = 3e-9", "h21 once"),
    ("h21 = 10\n", "no resistor noise"),
    ("h21 = 10\nonoise_n.xdut.xlna.xrbnp.nr1 = abc", "not a number"),
])
def test_resistor_noise_fails_on_a_broken_log(log, message):
    with pytest.raises(meas.MeasureError, match=message):
        meas.resistor_noise(log)
