import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import blorx_meas as meas  # noqa: E402

MODEL = [os.path.join(HERE, "..", "model", name) for name in ("blorx_rx_model.sv", "blorx_rx_tone_tb.sv")]
CASE = os.path.join(HERE, "cases", "model_tone.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", path] + MODEL, check=True)
    return path


def run(binary, params, folder, code=3):
    samples = os.path.join(folder, "samples.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}", "+noise=0", f"+code={code}",
                             f"+samples={samples}"], capture_output=True, text=True)
    return result, samples


def gain(samples):
    wave = meas.read_wrdata(samples)
    return meas.last_window_gain(meas.column(wave, "time"), meas.column(wave, "if"), meas.column(wave, "rf"))[0]


# KNOWN ANSWER

def test_gain_is_the_product_of_the_stage_gains(binary, tmp_path):
    result, samples = run(binary, CASE, tmp_path)
    assert result.returncode == 0, result.stdout
    assert gain(samples) == pytest.approx(20 * math.log10(20 * 8 * 10 / math.hypot(1, 0.5)), abs=0.05)


def test_each_code_takes_its_own_gain(binary, tmp_path):
    top = gain(run(binary, CASE, tmp_path, code=3)[1])
    assert gain(run(binary, CASE, tmp_path, code=1)[1]) == pytest.approx(top - 20 * math.log10(4), abs=0.02)


# BAD PARAMETER FILES

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("wake_tau 1e-6\n", ""), "has no parameter wake_tau"),
    (lambda text: text.replace("if_pole 2e6", "if_pole 2e6x"), "not a number"),
    (lambda text: text.replace("if_pole 2e6", "if_pole 2 MHz"), "expected 'name value'"),
    (lambda text: text + "lna_gain 30\n", "given twice"),
])
def test_a_garbled_or_incomplete_file_is_fatal(binary, tmp_path, edit, message):
    with open(CASE) as handle:
        text = edit(handle.read())
    params = tmp_path / "bad.params"
    params.write_text(text)
    result, _ = run(binary, str(params), tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_a_missing_file_is_fatal(binary, tmp_path):
    result, _ = run(binary, str(tmp_path / "none.params"), tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
