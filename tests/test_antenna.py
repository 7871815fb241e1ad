import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")

# A 0.5 um x 0.13 um gate whose poly rises to a 400 um Metal3 line: 200 um2 of Metal3 on a 0.065 um2 gate,
# ratio 3,000 against the kit's 200. The protected case adds an n+ diffusion of 0.5 um2 on Metal1.
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
box(1, 0, 0, 1.0, 0.5)
box(14, -0.2, -0.2, 1.2, 0.7)
box(5, 0.435, -0.4, 0.565, 1.2)
box(5, 0.35, 1.2, 0.65, 1.5)
box(6, 0.42, 1.27, 0.58, 1.43)
box(8, 0.33, 1.2, 0.67, 1.5)
box(19, 0.405, 1.255, 0.595, 1.445)
box(10, 0.35, 1.2, 0.65, 1.5)
box(29, 0.405, 1.255, 0.595, 1.445)
box(30, 0.3, 1.1, 400.3, 1.6)
if sys.argv[3] == "diode":
    box(1, -3.0, 1.0, -2.0, 1.5)
    box(6, -2.58, 1.17, -2.42, 1.33)
    box(8, -2.7, 1.1, 0.67, 1.4)
layout.write(sys.argv[1])
"""


def antenna(tmp_path, variant):
    gds = tmp_path / "ant_case.gds"
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(gds), "ant_case", variant], check=True)
    return subprocess.run(["bash", os.path.join(ROOT, "tools", "antenna.sh"), str(tmp_path / "out"), str(gds)],
                          capture_output=True, text=True)


def test_a_long_rail_on_a_small_gate_fails(tmp_path):
    result = antenna(tmp_path, "bare")
    assert result.returncode == 1
    assert "Ant.b_Metal3" in result.stderr


def test_a_diode_on_the_net_protects_it(tmp_path):
    result = antenna(tmp_path, "diode")
    assert result.returncode == 0, result.stderr
    assert "ant_case: no marker" in result.stdout


def test_a_missing_gds_fails(tmp_path):
    result = subprocess.run(["bash", os.path.join(ROOT, "tools", "antenna.sh"), str(tmp_path), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no GDS" in result.stderr


@pytest.mark.parametrize("args", [[], ["only_a_folder"]])
def test_no_gds_given_fails(args):
    result = subprocess.run(["bash", os.path.join(ROOT, "tools", "antenna.sh"), *args], capture_output=True, text=True)
    assert result.returncode != 0
