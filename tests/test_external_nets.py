import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BLOCKS = ["blorx_lna", "blorx_vga", "blorx_mixer", "blorx_bias", "blorx_iso"]

# Ports of each block driven from outside the VDDA domain: the sequencer's buffers on VDDD, the host, the LO.
EXTERNAL = {"PD", "ENA", "G1", "G0", "LOP", "LON"}


def p_diffusions(text, cell):
    """(device, net) for every p+ diffusion of a subcircuit: PMOS drains and sources, dpantenna anodes."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model.endswith("pmos"):
                found += [(words[0], nodes[0]), (words[0], nodes[2])]
            elif model == "dpantenna":
                found.append((words[0], nodes[0]))
    return found


def test_a_pmos_drain_on_pd_is_found():
    text = ".subckt cell PD VDDA\nXM1 PD PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u\nXD1 LOP VDDA dpantenna w=1u l=1u\n.ends\n"
    assert p_diffusions(text, "cell") == [("XM1", "PD"), ("XM1", "VDDA"), ("XD1", "LOP")]


def test_a_gate_on_pd_is_no_diffusion():
    text = ".subckt cell PD PD_B VDDA\nXM1 PD_B PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u\n.ends\n"
    assert ("XM1", "PD") not in p_diffusions(text, "cell")


@pytest.mark.parametrize("cell", BLOCKS)
def test_no_p_diffusion_on_a_net_from_outside_vdda(cell):
    """A p+ diffusion in the VDDA n-well on such a net feeds VDDA from it while VDDA is off."""
    with open(os.path.join(ROOT, "ip", cell + ".spice")) as handle:
        text = handle.read()
    assert re.search(rf"^\.subckt {cell}\b", text, re.M), f"no subcircuit {cell}"
    offenders = [(device, net) for device, net in p_diffusions(text, cell) if net in EXTERNAL]
    assert not offenders
