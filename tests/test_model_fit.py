import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import blorx_fit as fit  # noqa: E402
import blorx_meas as meas  # noqa: E402

LOG = """
Circuit: lna block for the model
No. of Data Rows : 1
lna_gain = 2.2424438690e+01
lna_corner          =  1.118593e+04
is_in               =  1.97850e-08 from=  1.00000e-06 to=  2.00000e-06
Total analysis time (seconds) = 20.7255
"""


# PRINTED VALUES

def test_printed_reads_print_and_meas_lines():
    values = fit.printed(LOG, ["lna_gain", "lna_corner", "is_in"])
    assert values == {"lna_gain": pytest.approx(22.424438690), "lna_corner": pytest.approx(11185.93),
                      "is_in": pytest.approx(1.97850e-08)}


def test_printed_missing_name_fails():
    with pytest.raises(meas.MeasureError, match="printed 0 times"):
        fit.printed(LOG, ["lna_gain", "lna_noise"])


def test_printed_garbled_value_fails():
    with pytest.raises(meas.MeasureError, match="not a number"):
        fit.printed(LOG.replace("2.2424438690e+01", "2.24e+0x1"), ["lna_gain"])


def test_printed_repeated_name_fails():
    with pytest.raises(meas.MeasureError, match="printed 2 times"):
        fit.printed(LOG + "lna_gain = 3\n", ["lna_gain"])


def test_printed_error_line_fails():
    with pytest.raises(meas.MeasureError, match="reports an error"):
        fit.printed(LOG + "Error: measure  lna_corner  :  out of interval\n", ["lna_gain"])


# SOFT LIMIT

def test_tanh_fundamental_ends():
    assert fit.tanh_fundamental(1.0, 1e-3) == pytest.approx(1e-3, rel=1e-5)
    assert fit.tanh_fundamental(0.5, 1e3) == pytest.approx(4 / math.pi * 0.5, rel=1e-3)


@pytest.mark.parametrize("limit", [0.3, 0.6])
def test_soft_limit_recovers_a_known_limit(limit):
    gain, drive = 20.0, 0.05
    output = fit.tanh_fundamental(limit, gain * drive)
    assert fit.soft_limit(gain, drive, output) == pytest.approx(limit, rel=1e-4)


def test_soft_limit_follows_the_output_in_both_orders():
    lower = fit.soft_limit(10.0, 0.1, 0.7)
    higher = fit.soft_limit(10.0, 0.1, 0.9)
    assert lower < higher


def test_soft_limit_without_compression_fails():
    with pytest.raises(meas.MeasureError, match="not compressed"):
        fit.soft_limit(10.0, 0.01, 0.1)
    with pytest.raises(meas.MeasureError, match="positive"):
        fit.soft_limit(10.0, 0.01, 0.0)


# SETTLING

def rise(tau, start=1e-6, stop=20e-6, step=10e-9):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [0.0 if t < start else 5e-3 * (1 - math.exp(-(t - start) / tau)) for t in time]


def test_settle_time_of_a_first_order_rise():
    time, values = rise(1.5e-6)
    assert fit.settle_time(time, values, 1e-6) == pytest.approx(1.5e-6 * math.log(10), abs=20e-9)


def test_settle_time_counts_the_later_excursion_in_either_order():
    time, values = rise(0.5e-6)
    early = [v * (0.5 if 2e-6 <= t < 3e-6 else 1.0) for t, v in zip(time, values)]
    late = [v * (0.5 if 6e-6 <= t < 7e-6 else 1.0) for t, v in zip(time, values)]
    assert fit.settle_time(time, early, 1e-6) == pytest.approx(2e-6, abs=20e-9)
    assert fit.settle_time(time, late, 1e-6) == pytest.approx(6e-6, abs=20e-9)


def test_settle_time_of_a_run_still_moving_fails():
    time, values = rise(10e-6)
    with pytest.raises(meas.MeasureError, match="still moves"):
        fit.settle_time(time, values, 1e-6)


# COMPRESSION POINT

LEVELS = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6]


def test_compression_point_interpolates_on_a_log_axis():
    gains = [60.0, 60.0, 60.0, 59.5, 58.5, 55.0]
    assert fit.compression_point(LEVELS, gains) == pytest.approx(math.sqrt(8e-6 * 16e-6), rel=1e-6)


def test_compression_point_takes_the_first_fall_in_either_order():
    early = [60.0, 58.0, 60.0, 60.0, 58.0, 55.0]
    late = [60.0, 60.0, 60.0, 60.0, 58.0, 55.0]
    assert fit.compression_point(LEVELS, early) == pytest.approx(math.sqrt(2) * 1e-6, rel=1e-6)
    assert fit.compression_point(LEVELS, late) == pytest.approx(math.sqrt(2) * 8e-6, rel=1e-6)


def test_compression_point_of_a_tanh_stage():
    limit, gain = 0.5, 1000.0
    levels = [1e-6 * 10 ** (index / 20) for index in range(81)]
    gains = [meas.decibels(fit.tanh_fundamental(limit, gain * level) / level) for level in levels]
    # limit * tanh(u / limit) loses 1 dB of its fundamental at a peak u of 0.713 times the limit
    assert fit.compression_point(levels, gains) == pytest.approx(0.713 * limit / gain, rel=0.01)


def test_compression_point_without_compression_or_with_bad_levels_fails():
    with pytest.raises(meas.MeasureError, match="never falls"):
        fit.compression_point(LEVELS, [60.0] * 6)
    with pytest.raises(meas.MeasureError, match="rise"):
        fit.compression_point(list(reversed(LEVELS)), [60.0, 60.0, 60.0, 59.5, 58.5, 55.0])


# LEVEL SWEEP FILES

def write_level(folder, name, pin, gain):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("time v(ifp) v(ifn) v(rfp) v(rfn)\n")
        for index in range(3001):
            t = index * 0.5e-9
            rf = pin * math.sin(2 * math.pi * 21e6 * t)
            vif = pin * 10 ** (gain / 20) * math.sin(2 * math.pi * 1e6 * t + 0.4)
            handle.write(f"{t:.6e} {vif / 2:.9e} {-vif / 2:.9e} {rf / 2:.9e} {-rf / 2:.9e}\n")


def test_level_sweep_orders_the_runs_by_pin_amplitude(tmp_path):
    # file names sort apart from the levels, as ngspice names them by the tone (100u before 30u)
    for name, pin, gain in [("level_100u.txt", 100e-6, 58.0), ("level_10u.txt", 10e-6, 60.0),
                            ("level_30u.txt", 30e-6, 59.5), ("level_300u.txt", 300e-6, 50.0)]:
        write_level(tmp_path, name, pin, gain)
    figures = fit.level_sweep(str(tmp_path))
    assert figures["tone_01_uv"] == pytest.approx(10, rel=2e-3)
    assert figures["gain_03_db"] == pytest.approx(58.0, abs=0.02)
    assert figures["p1db_uv"] == pytest.approx(30 * (100 / 30) ** (0.5 / 1.5), rel=0.01)


def test_level_sweep_with_a_garbled_run_fails(tmp_path):
    write_level(tmp_path, "level_10u.txt", 10e-6, 60.0)
    with open(os.path.join(tmp_path, "level_30u.txt"), "w") as handle:
        handle.write("time v(ifp) v(ifn) v(rfp) v(rfn)\n0 1 2\n")
    with pytest.raises(meas.MeasureError):
        fit.level_sweep(str(tmp_path))
