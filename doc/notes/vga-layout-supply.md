# VGA layout: supply paths

The first drawing took VDDA and VSSA on the Metal4 trunks at the left edge, 1.2 um wide, with the VDDA pin at the top edge and the VSSA pin at the bottom edge. Every row reached its trunk on a Metal3 rail with one via3 array (6 cuts) at the trunk. The capacitance-only extraction sees none of this resistance, so every figure of the sign-off run was blind to it. Counted from the drawing at ff_hot (2.13 mA from VDDA, 2.16 mA into VSSA), with every resistance at its 125 C value:

- The VDDA trunk ran 124 um from its pin down to the highest tail row with the whole 2.13 mA in it, 14.4 ohm and 31 mV before the lower rows and the rails.
- The VSSA trunk, 280 um long (32 ohm), carried the whole 2.16 mA from its pin up to the first bleed row.
- The loads returned to VSSA through the rail above the resistor bank: 190 um of 0.2 um Metal2 from the head of each load and one via2 cut, 159 ohm before the rail and the trunk, 33 mV at 0.205 mA.

We checked the last one on a copy of the extracted netlist with 159 ohm between each load and VSSA (`signoff sim CONFIG vga --corner ff_hot --samples 0`, with and without `--at vdd=1.08`). The output level at ff_hot rose from 0.440 to 0.463 V, and the pair margin fell from 0.133 to 0.110 V at ff_hot and from 0.121 to 0.101 V at ff, 1.08 V, 125 C, the crossing where 8 mismatch samples had already brought it to 0.102 V.

## Fix

- The supply pins are vertical Metal4 straps over the device rows, on which the macro lands Via4 along their whole length: eight VDDA straps in the gaps between the tail units, five VSSA straps on the outer strips and in the gaps of the NMOS array, and one strap each over the loads, the small NMOS row and the small PMOS row. A strap takes a via3 array on every Metal3 bus of its own net that it crosses.
- The loads return to the VSSA bus of the first bleed row, which is widened over their heads between its neighbours. Each head gets a Metal1 extension with a via1 array (21 cuts with the generator's own), a Metal2 plate down to the bus with 28 via2 cuts, and the strap over both loads lands on the bus with 102 via3 cuts.
- XM26 carries the VCM current (156 uA). Its source strip is widened on Metal2 under a Metal3 plate with 72 via2 cuts, on which its strap lands with 126 via3 cuts.
- The trunks remain, unlabelled, as ties of the rails that carry no current.

The worst drop from a strap to a device source is now 0.80 mV (XM16, fed from one strap only), and the highest current density 10.5% of the limit (Metal1 of the load heads). The full table is in the VGA block note. With those drops lumped into the extracted netlist the vga bench at ff_hot draws 2.128 mA against 2.129 mA, and the margins move by less than 0.1 mV.
