"""VDDD current of the routed sequencer in power-down, on the kit's cell transistors in ngspice."""

import os
import re
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
VDD, TEMP = 1.32, 125
PORTS = ["CLK", "RST_N", "ASSAY", "TX_REQ", "PD", "ENA", "TX_EN", "READY"]


class NetlistError(Exception):
    pass


def cell_pins(path):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no subcircuit in {path}")
    return pins


def net_name(name):
    """A SPICE-safe node name for a Verilog net or bit."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    if name in ("1'b0", "1'h0"):
        return "0"
    if name in ("1'b1", "1'h1"):
        return "vddd"
    if "'" in name:
        raise NetlistError(f"constant {name} in a port connection")
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def instances(path, pins):
    """(cell, name, {pin: node}) of every cell instance, and the assign statements as node pairs."""
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found, assigns = [], []
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.startswith(("module", "endmodule", "input", "output", "wire", "inout")):
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if not match:
                raise NetlistError(f"unread assign: {statement[:80]}")
            assigns.append((net_name(match[1]), net_name(match[2])))
            continue
        match = re.fullmatch(r"(\w+) (\\?\S+) \((.*)\)", statement)
        if not match or match[1] not in pins:
            raise NetlistError(f"unread statement: {statement[:80]}")
        connections = dict((pin, net_name(net)) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", match[3]))
        found.append((match[1], match[2].lstrip("\\"), connections))
    if not found:
        raise NetlistError(f"no cell instance in {path}")
    return found, assigns


def deck(netlist, pins):
    found, assigns = instances(netlist, pins)
    lines = [
        "sequencer VDDD current in power-down, ff 1.32 V 125 C",
        f".lib {MODELS}/cornerMOSlv.lib mos_ff",
        f".include {CELLS}",
        f".temp {TEMP}",
        ".options reltol=1e-3",
        "",
        "* SEQUENCER",
    ]
    for cell, name, connections in found:
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append("vddd")
            elif pin == "VSS":
                nodes.append("0")
            elif pin in connections:
                nodes.append(connections[pin] if connections[pin] else f"nc_{len(lines)}_{pin}")
            else:
                nodes.append(f"nc_{len(lines)}_{pin}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nodes)} {cell}")
    for left, right in assigns:
        lines.append(f"r_{left}_{right} {left} {right} 1m")
    lines += [
        "",
        "* SUPPLY AND INPUTS",
        f"vddd vddd 0 {VDD}",
        f"vclk n_CLK 0 pulse(0 {VDD} 10n 1n 1n 24n 50n)",
        f"vrst n_RST_N 0 pwl(0 0 20n 0 21n {VDD})",
        "vassay n_ASSAY 0 0",
        "vreq n_TX_REQ 0 0",
        "",
        "* OUTPUTS INTO KIT BUFFERS, AS IN THE RECEIVER",
    ]
    for port in PORTS[4:]:
        lines.append(f"xload_{port.lower()} load_{port.lower()} n_{port} vddd 0 sg13g2_buf_1")
    lines += [
        "",
        ".control",
        "tran 0.5n 0.7u",
        "meas tran idd_avg avg i(vddd) from=0.2u to=0.7u",
        "let vddd_pd_ua = -idd_avg*1e6",
        "print vddd_pd_ua",
        "meas tran pd_min min v(n_PD) from=0.2u to=0.7u",
        "meas tran ena_min min v(n_ENA) from=0.2u to=0.7u",
        "print pd_min ena_min",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(netlist, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi\n")
    path = os.path.join(folder, "standby.spice")
    with open(path, "w") as handle:
        handle.write(deck(netlist, cell_pins(CELLS)))
    run = subprocess.run(["ngspice", "-b", "standby.spice"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=os.path.abspath(folder)))
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "standby.log"), "w") as handle:
        handle.write(log)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M))
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors or not {"vddd_pd_ua", "pd_min", "ena_min"} <= values.keys():
        raise NetlistError(f"ngspice failed, see {folder}/standby.log: {' '.join(errors)[:200]}")
    if float(values["pd_min"]) < 0.9 * VDD or float(values["ena_min"]) < 0.9 * VDD:
        raise NetlistError("PD or ENA left the high state in power-down")
    print(f"vddd_pd_ua = {float(values['vddd_pd_ua']):.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: standby.py NETLIST.v FOLDER")
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"standby: {error}")
