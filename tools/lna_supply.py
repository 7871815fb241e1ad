"""Supply paths of the drawn LNA at 125 C, from its GDS, and its extracted netlist with those paths added.

Usage: lna_supply.py GDS CURRENT_MA [EXTRACTED OUT]

CURRENT_MA is the LNA's supply current at the corner of interest (ff, 1.32 V, 125 C). The table goes to
standard output. With EXTRACTED and OUT, the input devices' sources are moved behind two resistors per
supply: the straps to the source bus (which the replica shares), then the bus to the finger sources.
"""
import re
import sys

import klayout.db as db

HOT = 1.35  # 125 C over the LEF's figures, 3.53e-3/K
SHEET = {"Metal1": 0.135 * HOT, "Metal2": 0.103 * HOT, "Metal3": 0.103 * HOT, "Metal4": 0.103 * HOT}
CUT = {"Cont": 22.0 * HOT, "Via1": 20.0 * HOT, "Via2": 20.0 * HOT, "Via3": 20.0 * HOT}
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}  # mA/um
CUT_LIMIT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4}  # mA a cut
LAYER = {"Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
         "Activ": 1, "GatPoly": 5}
STRAP_WIDTH = 4.0
STRIP_WIDTH = {"Metal1": 0.26, "Metal2": 0.2}


class LayoutError(Exception):
    pass


class Block:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.regions = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(number, 0)))
                        for name, number in LAYER.items()}

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))

    def centres(self, region):
        return [(shape.bbox().center().x * self.dbu, shape.bbox().center().y * self.dbu) for shape in region.each()]

    def input_row(self, device, width):
        """Bottom, left and right of the row of input units of one finger width."""
        boxes = [inst.dbbox() for inst in self.top.each_inst()
                 if inst.cell.name.startswith(device) and abs(inst.dbbox().height() - width - 0.74) < 0.05]
        if not boxes:
            raise LayoutError(f"no {device} units of {width} um in the layout")
        return min(b.bottom for b in boxes), min(b.left for b in boxes), max(b.right for b in boxes)

    def straps(self, y):
        """Metal4 supply straps that cross the height y, as (left, right)."""
        found = []
        for shape in self.regions["Metal4"].each():
            b = shape.bbox()
            if abs(b.width() * self.dbu - STRAP_WIDTH) < 0.01 and b.bottom * self.dbu < y < b.top * self.dbu:
                found.append((b.left * self.dbu, b.right * self.dbu))
        return sorted(found)


def side(block, device, width, current):
    """Segments from the straps to the farthest finger source of one input row, in mA, ohm and mV."""
    y0, left, right = block.input_row(device, width)
    bus = (y0 + 0.06 * width, y0 + 0.52 * width)
    busregion = block.box(left - 5, bus[0], right + 5, bus[1])
    fed = [(x1, x2, (block.regions["Via3"] & busregion & block.box(x1, bus[0], x2, bus[1])).count())
           for x1, x2 in block.straps(bus[0])]
    fed = [strap for strap in fed if strap[2]]
    if not fed:
        raise LayoutError(f"no strap feeds the source bus of the {device} row")

    # Fingers and their source strips
    rowregion = block.box(left, y0, right, y0 + width + 0.74)
    gates = [s.bbox() for s in (block.regions["GatPoly"] & block.regions["Activ"] & rowregion).each()]
    fingers = sum(1 for g in gates if abs(g.height() * block.dbu - width) < 0.05) - 2  # less the dummies
    per_finger = current / fingers
    strip = 2 * per_finger
    via2 = {}
    for x, _ in block.centres(block.regions["Via2"] & busregion):
        if left < x < right:  # the replicas beyond the row carry microamperes
            via2[round(x, 2)] = via2.get(round(x, 2), 0) + 1
    columns = sorted(via2)
    inner = [via2[x] for x in columns[1:-1]]  # the end strips belong to the dummies
    cuts2 = min(inner)
    x_strip = columns[len(columns) // 2]
    contacts = sum(1 for x, y in block.centres(block.regions["Cont"] & rowregion) if abs(x - x_strip) < 0.1)
    vias1 = sum(1 for x, y in block.centres(block.regions["Via1"] & rowregion) if abs(x - x_strip) < 0.1)

    # Each strap feeds the part of the row nearest to it
    centres = [(x1 + x2) / 2 for x1, x2, _ in fed]
    edges = [left] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [right]
    served = [(edges[k + 1] - edges[k]) / (right - left) * current for k in range(len(fed))]
    worst = max(range(len(fed)), key=lambda k: served[k] / fed[k][2])
    reach = max(max(centres[k] - STRAP_WIDTH / 2 - edges[k], edges[k + 1] - centres[k] - STRAP_WIDTH / 2)
                for k in range(len(fed)))
    height = bus[1] - bus[0]
    per_um = current / (right - left)
    length = 0.48 * width
    strip_per_um = 1 / (STRIP_WIDTH["Metal1"] / SHEET["Metal1"] + STRIP_WIDTH["Metal2"] / SHEET["Metal2"])

    rows = [
        ("Via3, strap to source bus", served[worst], f"{fed[worst][2]} cuts", served[worst] / fed[worst][2], "Via3",
         CUT["Via3"] / fed[worst][2]),
        ("Metal3 source bus, strap edge to row end", per_um * reach, f"{height:.2f} um", per_um * reach / height,
         "Metal3", SHEET["Metal3"] / height * reach / 2),
        ("Via2, bus to source strip", strip, f"{cuts2} cuts", strip / cuts2, "Via2", CUT["Via2"] / cuts2),
        ("Via1 along the strip", strip, f"{vias1} cuts", strip / vias1, "Via1", CUT["Via1"] / vias1),
        ("Metal1 and Metal2 strip beyond the bus", strip * 0.48, "0.26 and 0.2 um", strip * 0.48 / 0.46, "Metal1",
         strip_per_um * length / 2 * length / width / 0.48),
        ("contacts along the strip", strip, f"{contacts} cuts", None, None, CUT["Cont"] / contacts),
    ]
    table = []
    for name, amps, size, density, layer, ohms in rows:
        limit = CUT_LIMIT.get(layer) or DENSITY.get(layer)
        table.append((name, amps, size, density, limit, ohms, amps * ohms))
    return table, fingers, len(fed)


def write_netlist(extracted, out, replica_drop, drops, current):
    """The extracted LNA with each input row's sources behind its supply resistances."""
    text = open(extracted).read()
    vssa_bus, vssa_src, vdda_bus, vdda_src = (value / current for value in
                                              (replica_drop, drops["VSSA"] - replica_drop,
                                               drops["VDDA_bus"], drops["VDDA"] - drops["VDDA_bus"]))
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        moved += bool(words) and words[0] in ("XMNP", "XMNN", "XMBN", "XMPP", "XMPN")
        # Magic writes either diffusion first, so the source is the one on the supply.
        if words and words[0] in ("XMNP", "XMNN", "XMBN"):
            source = 1 if words[1] == "VSSA" else 3
            words[source] = "vssa_bus" if words[0] == "XMBN" else "vssa_src"
        elif words and words[0] in ("XMPP", "XMPN"):
            source = 1 if words[1] == "VDDA" else 3
            words[source] = "vdda_src"
        elif words and words[0].lower() == ".ends":
            lines += [f"Rvssa_bus VSSA vssa_bus {vssa_bus:.5f}", f"Rvssa_src vssa_bus vssa_src {vssa_src:.5f}",
                      f"Rvdda_bus VDDA vdda_bus {vdda_bus:.5f}", f"Rvdda_src vdda_bus vdda_src {vdda_src:.5f}"]
        lines.append(" ".join(words) if words else line)
    if moved != 5:
        raise LayoutError("the input devices XMNP, XMNN, XMPP, XMPN and the replica XMBN were not all found")
    with open(out, "w") as handle:
        handle.write("* " + lines[0].lstrip("* ") + "\n")
        handle.write("* with the drawn supply paths at 125 C added by tools/lna_supply.py\n")
        handle.write("\n".join(lines[1:]) + "\n")


def main(gds, current, extracted=None, out=None):
    block = Block(gds)
    drops = {}
    for net, device, width in (("VSSA", "sg13_lv_nmos", 10.5), ("VDDA", "sg13_lv_pmos", 25.0)):
        table, fingers, straps = side(block, device, width, current)
        print(f"\n{net}, {device} row: {current:.2f} mA over {fingers} fingers, fed by {straps} straps\n")
        print("| Segment | Current (mA) | Narrowest | Density | Limit | R at 125 C (ohm) | Drop (mV) |")
        print("| --- | --- | --- | --- | --- | --- | --- |")
        for name, amps, size, density, limit, ohms, drop in table:
            density = "" if density is None else f"{density:.3f}"
            limit = "" if limit is None else f"{limit:g}"
            print(f"| {name} | {amps:.3f} | {size} | {density} | {limit} | {ohms:.3f} | {drop:.3f} |")
        total = sum(row[-1] for row in table)
        print(f"| total, strap to the farthest finger source | | | | | | {total:.3f} |")
        drops[net] = total
        drops[net + "_bus"] = table[0][-1] + table[1][-1]
        drops[net + "_first"] = table[0][-1]
    # The replica carries 35 uA, so its source is the bus where it stands, and the fingers sit at most the
    # bus run and their own strip above it.
    print(f"\nreplica source to the farthest NMOS finger source: at most {drops['VSSA'] - drops['VSSA_first']:.3f} mV")
    if extracted:
        write_netlist(extracted, out, drops["VSSA_bus"], drops, current)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit(__doc__)
    try:
        sys.exit(main(sys.argv[1], float(sys.argv[2]), *sys.argv[3:]))
    except (LayoutError, OSError, ValueError) as error:
        sys.exit(f"lna_supply: {error}")
