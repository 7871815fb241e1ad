# VGA layout: DRC and LVS findings

The first complete drawing matched its schematic, but the kit's KLayout deck found four kinds of error, and one later floorplan shorted the supplies. Each is avoided in `layout/blorx_vga.tcl`:

- M2.b inside the long-channel cells: at L=0.75u (tails) and L=4u (bleeds, IB mirror) the generator ends the Metal2 of each strip 0.15 um from its own Metal2 gate strap, 1,634 errors in all. The cells at L=0.13u and 0.18u do not. Every multi-finger cell is now drawn with viagate 0, so its gate strap stays on Metal1, and the gate is taken to Metal2 through a via1 above the cell.
- M1.d on the dummies: with viagate 0, the spare gate strap of a one-finger dummy is a lone 0.09 um2 of Metal1. It gets a pad.
- TM1.b in the capacitor columns: the first unit size, 28.975 um, is off the 0.01 um grid that the cap_cmim generator draws to. The generator drew 28.98 um, and the TopMetal1 strip that the script laid over each column for 28.975 um left 5 nm slivers against the units' own TopMetal1. The unit is now 28.98 um in the schematic and the script alike, and the extraction reads the same size.
- LU.a and LU.b: with a tap ring only around each array, the middle units of the bleed array (150 um by 130 um) and of the tail array were more than 20 um from a tap. A tap strip now crosses each array between every two rows.
- VDDA shorted to VSSA: when the small PMOS row was first placed 10 um above the small NMOS row, its n-well overlapped the NMOS p-tap ring by 0.2 um. Magic joined the two supplies, every PMOS of the extraction lost its schematic name, and `layout/extract.py` reported them all with no drawn partner. The PMOS row now stands 13 um above, and the well clears the ring by 1 um.
