# LNA supply straps and antenna diodes: what went wrong while drawing

The redrawn LNA takes VDDA and VSSA on vertical Metal4 straps over its input rows instead of a 1.2 um trunk at its left edge, feeds each input row's source bus from every strap that crosses it, and carries antenna protection on its control nets. Four things failed on the way.

## Source bus over the gate strap

The first taller source bus (0.34 of the finger width, from 0.02 of it) shorted RFP, RFN and VSSA together: the extraction named VSSA RFP and matched none of the input devices. The Via2 rectangles on the source strips paint Metal2 as well, and at 0.02 of the width they reached down onto the generator's Metal2 over the bottom gate strap. The source bus now starts at 0.06 of the width and the Via2 stays on the strip's own Metal2. With the bus from 0.06 to 0.52 of the width the extraction matches every device and LVS passes.

## Diodes beyond their rails

The diodes were first appended to the small-device rows, and the rows' rails ended before them: `small_devices` took the end of its rails from the last transistor's position, which the diode entries did not move. The stubs from the diodes landed on nothing, and the diodes overlapped the row's tap ring (DRC errors on contact bars and well spacing). The proc now ends the rails one micron past the last entry of either kind, which leaves every existing row where it was.

## A strap feeding too much of the row

With VSSA on the first, third and fifth straps, the NMOS row (62 to 101 um) was fed at 64, 76 and 88 um, so the last strap served 18 um of it and its 56 Via3 cuts carried 3.2 mA, 1.5 mV of drop at 125 C, and the far end of the bus stood 10 um from the nearest strap. VSSA now takes the second, fourth and sixth straps (70, 82 and 94 um), so no strap serves more than 14 um of the row. The source bus also grew to 0.46 of the finger width, which gives each source strip 12 Via2 cuts instead of 6, and the drain buses shrank to 0.18 of it, still under 2 mA/um with the branch current at ff, 1.32 V, 125 C (1.77 mA/um on the NMOS row).

The resulting paths are tabled in the LNA's note, from `make supply-rerun`.

## The kit's antenna diode stalls the assay

With a dantenna on each NMOS-row rail of ENA and PD and a dpantenna on each PMOS-row rail of ENA, PD, PD_B and ENA_B, the antenna deck found no marker, DRC and LVS passed, and every small-signal bench ran. The assay at tt then stopped 10.11 us into the run, on the PD edge of the wake-up, with 'timestep too small' at the internal node of the dantenna on PD. The kit's model for that diode puts a series resistance of 219 kohm per unit area (1.1 Mohm for the 0.45 um square) and a 0.7 us transit time behind the junction, and it says that it is made for reverse bias only. A PD edge that dips a few millivolts below VSSA forward-biases it. We reran copies of that run folder to 14 us: as drawn it stopped at the same point, and without the two dantenna instances, or without all six diodes, it ran through.

The control nets are now protected by transistors of 1 um with gate, drain and source on the net (bulk on the row's supply), one wherever a diode stood. Their drain and source diffusions count as protection in the kit's deck, as any diffusion over 0.16 um2 does, and the device model's junctions converge as those of every other transistor. The deck finds no marker, DRC and LVS pass, and the assay runs (LNA note).
