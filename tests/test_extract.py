import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import extract  # noqa: E402

SCHEMATIC = """.subckt cell A B G VDD VSS
XM1 A G VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=2 rfmode=1   ; input
XM2 B G VDD VDD sg13_lv_pmos w=10u l=0.3u
XR1 A B VSS rppd w=0.5u l=10u b=0
.ends cell
"""

MAGIC = [
    ".subckt cell_flat A B G VDD VSS n1",
    "X0 VSS G A VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2.5u l=0.13u M=8",
    "X1 B G VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.3u",
    "X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2.5u l=0.13u M=2",
    "X3 A B VSS rppd l=10u w=0.5u",
    "C0 A B 1.5f",
    "C1 a_10_20# A 0.25f",
    "C2 G VSS 0.002p",
    ".ends",
]


def schematic(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SCHEMATIC)
    return extract.schematic_devices(str(path), "cell")


def test_merged_devices_take_the_schematic_names_and_rfmode(tmp_path):
    devices, ports = schematic(tmp_path)
    assert ports == ["A", "B", "G", "VDD", "VSS"]
    body, kept, dropped, missing = extract.rename(MAGIC, devices, ports)
    assert body[0] == ("XM1 VSS G A VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2.5u l=0.13u m=8 "
                       "pre_layout=0 rfmode=1")
    assert body[1].startswith("XM2 B G VDD VDD sg13_lv_pmos") and body[1].endswith("pre_layout=0")
    assert "rfmode" not in body[1]
    assert missing == []


def test_wiring_on_a_floating_piece_is_dropped_and_counted(tmp_path):
    devices, ports = schematic(tmp_path)
    body, kept, dropped, missing = extract.rename(MAGIC, devices, ports)
    assert kept == pytest.approx(3.5e-15)
    assert dropped == pytest.approx(0.25e-15)
    assert [line for line in body if line.startswith("C")] == ["C0 A B 1.5f", "C1 G VSS 0.002p"]


def test_the_netlist_does_not_depend_on_magic_order(tmp_path):
    devices, ports = schematic(tmp_path)
    forward = extract.rename(MAGIC, devices, ports)
    backward = extract.rename(MAGIC[:1] + MAGIC[1:-1][::-1] + MAGIC[-1:], devices, ports)
    assert forward == backward


def test_a_device_off_its_schematic_nets_keeps_a_name_of_its_own(tmp_path):
    devices, ports = schematic(tmp_path)
    moved = [line.replace("X1 B G VDD", "X1 A G VDD") for line in MAGIC]
    body, kept, dropped, missing = extract.rename(moved, devices, ports)
    assert missing == ["XM2"]
    assert not any(line.startswith("XM2 ") for line in body)
    assert any(line.startswith("Xpmos") and " A G VDD VDD " in f" {line} " for line in body)


def test_a_transistor_without_a_length_fails(tmp_path):
    devices, ports = schematic(tmp_path)
    with pytest.raises(KeyError):
        extract.rename([line.replace(" l=0.3u", "") for line in MAGIC], devices, ports)


def test_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SCHEMATIC)
    with pytest.raises(SystemExit, match="no subcircuit"):
        extract.schematic_devices(str(path), "other")
