"""Capacitance-only extraction of a drawn block with its parallel fingers merged.

Usage: extract.py GDS SCHEMATIC OUT

Magic flattens the cell, extracts every coupling capacitance and joins parallel fingers (ext2spice merge
aggressive). Each merged transistor then takes the name and the rfmode of the schematic device on the same
nets, so that the benches can probe it as they probe the schematic. Every net of a transistor must therefore
carry a label with its schematic name. A transistor with no such partner keeps Magic's name, and LVS judges it.
"""
import os
import re
import shutil
import subprocess
import sys

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

MAGIC_SCRIPT = """drc off
crashbackups stop
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)f?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def clean(node):
    """Magic's generated names hold '.', '/' and '#', which ngspice reads apart."""
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


def lines_of(path):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for raw in open(path):
        line = raw.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def split(line):
    words = line.split()
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    words = [word for word in words if "=" not in word]
    return words[0], words[1:-1], words[-1], params


def signature(nodes, model, params):
    drain, gate, source, bulk = (node.lower() for node in nodes)
    return model, gate, bulk, frozenset((drain, source)), round(value(params["l"]) * 1e9)


def schematic_devices(path, cell):
    """Transistors of one subcircuit by signature, and its port order."""
    devices, ports, inside = {}, None, False
    for line in lines_of(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            name, nodes, model, params = split(line)
            if model in MOS:
                key = signature(nodes, model, params)
                if key in devices:
                    raise SystemExit(f"extract: {name} and {devices[key][0]} of {cell} are parallel; merge them")
                devices[key] = (name, params.get("rfmode"))
    if ports is None:
        raise SystemExit(f"extract: no subcircuit {cell} in {path}")
    return devices, ports


def rename(lines, devices, ports):
    """Magic's merged netlist with the schematic's transistor names, and the wiring kept and dropped."""
    named, spares, wiring, taken = [], [], [], set()
    connected = {port.lower() for port in ports}
    for line in lines:
        if line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        if line[0] in "xX":
            name, nodes, model, params = split(line)
            nodes = [clean(node) for node in nodes]
            connected |= {node.lower() for node in nodes}
            # Wiring is extracted, so the model adds no layout estimate of its own.
            extra = " pre_layout=0" if model in MOS else ""
            partner = devices.get(signature(nodes, model, params)) if model in MOS else None
            settings = " ".join(f"{key}={val}" for key, val in params.items())
            if partner and partner[0] not in taken:
                name, rfmode = partner
                taken.add(name)
                extra += f" rfmode={rfmode}" if rfmode else ""
                named.append(f"{name} {' '.join(nodes)} {model} {settings}{extra}")
            else:
                spares.append(f"{' '.join(nodes)} {model} {settings}{extra}")
        else:
            _, first, second, size = line.split()
            wiring.append(sorted([clean(first), clean(second)]) + [size])
    missing = sorted(name for name, _ in devices.values() if name not in taken)

    # Pieces that touch no device (the rppd bodies, which Magic gives a node of their own) float, and with
    # the RF model on they stop the operating point. Their coupling is dropped, and the header says how much.
    floating = [entry for entry in wiring if not {entry[0].lower(), entry[1].lower()} <= connected]
    wiring = [entry for entry in wiring if entry not in floating]
    dropped = sum(value(entry[2]) for entry in floating)
    kept = sum(value(entry[2]) for entry in wiring)

    # Magic writes the elements in an order of its own from run to run, so they are sorted and numbered here,
    # for a netlist that simulates the same to the last digit.
    body = sorted(named)
    for index, line in enumerate(sorted(spares)):
        model = split("X " + line)[2]
        body.append(f"X{model.split('_')[-1]}{index} {line}")
    body += [f"C{index} {first} {second} {size}" for index, (first, second, size) in enumerate(sorted(wiring))]
    return body, kept, dropped, missing


def main(gds, schematic, out):
    cell = os.path.splitext(os.path.basename(gds))[0]
    devices, ports = schematic_devices(schematic, cell)
    work = os.path.join(os.path.dirname(os.path.abspath(out)), f"extract_{cell}")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    with open(os.path.join(work, "extract.tcl"), "w") as script:
        script.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell))
    with open(os.path.join(work, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, check=True)
    flat = os.path.join(work, f"{cell}_flat.spice")
    if not os.path.exists(flat):
        raise SystemExit(f"extract: Magic wrote no netlist, see {work}/magic.log")

    body, kept, dropped, missing = rename(lines_of(flat), devices, ports)
    if missing:
        print(f"extract: {cell}: no drawn transistor on the nets of {' '.join(missing)}", file=sys.stderr)

    with open(out, "w") as netlist:
        netlist.write(f"* {cell}, extracted by layout/extract.py from {gds}: capacitance only, parallel fingers merged\n")
        netlist.write(f"* wiring {kept * 1e15:.1f} fF kept, {dropped * 1e15:.1f} fF on floating pieces dropped\n")
        netlist.write(f".subckt {cell} {' '.join(ports)}\n")
        netlist.write("\n".join(body) + "\n")
        netlist.write(f".ends {cell}\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
