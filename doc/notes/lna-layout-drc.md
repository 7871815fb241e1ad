# LNA layout: DRC and LVS findings

The first drawing matched its schematic but had seven kinds of DRC error in KLayout's deck. Each was fixed in `layout/blorx_lna.tcl`:

- MIM.gR, total MIM area over 174,800 um2: see `lna-coupling-area.md`.
- Cnt.c and Cnt.g2 (active and pSD enclosure of contacts) on the tap rings, which were painted as contact alone. The rings are now 1 um of tap diffusion and Metal1 with the contacts along the middle 0.5 um, which also cured M1.c1 at the ring corners.
- M2.b at the input units: a gate stub at the middle of a unit lies between two of the generator's Metal2 contact tabs, 0.14 um from each. The stub now lands on a tab.
- M2.b at the small devices: for one-finger devices of 0.5 um and 1 um the generator's Metal2 on the gate contact comes within 0.1 um of the drain strips. These devices are now drawn with viagate 0, and the gate leaves on Metal1 below the device.
- M2.d: the unused bottom gate contact of each dummy was a lone 0.06 um2 of Metal2. It gets a pad.
- TM1.b: the TopMetal1 plates of a column of MIM units are 1.6 um apart, under the 1.64 um spacing. TopMetal1 now covers the whole column.
- TV1.d: TopVia1 at the column ends had no TopMetal1 enclosure at the end of the strip. The strip now runs 2 um past the via, and Metal5 is widened there.

Two more faults were found before DRC. The input units of the NMOS and PMOS rows were given the same instance names, so `magic::gencell` changed the NMOS units into PMOS ones instead of placing new cells; the names now carry the device type. Magic leaves EXTBlock out of rppd, so without it the resistors are no devices; `layout/extblock.py` adds it over every salicide block after Magic writes the GDS.
