import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossing_table  # noqa: E402

CORNER = "xx_1v08_hot"


def write_samples(folder, margins):
    for sample, margin in enumerate(margins, start=1):
        run = folder / CORNER / "spec" / "headroom" / f"{CORNER}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"lna_margin = 0.3\nvds_margin = {margin}\n")


def test_worst_sample_is_the_lowest_in_either_order(tmp_path):
    rising = [0.12 + 0.01 * k for k in range(8)]
    write_samples(tmp_path / "rising", rising)
    write_samples(tmp_path / "falling", rising[::-1])
    assert crossing_table.worst_sample(tmp_path / "rising", CORNER) == 0.12
    assert crossing_table.worst_sample(tmp_path / "falling", CORNER) == 0.12


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [0.12] * 7)
    try:
        crossing_table.worst_sample(tmp_path, CORNER)
    except ValueError as error:
        assert "sample 8" in str(error)
    else:
        raise AssertionError("seven samples were read as eight")


def test_a_headroom_under_the_floor_is_marked():
    assert crossing_table.cell(0.0978, 0.1) == "0.0978 (under 0.1)"
    assert crossing_table.cell(0.1022, 0.1) == "0.1022"
    assert crossing_table.cell(0.05) == "0.05"
