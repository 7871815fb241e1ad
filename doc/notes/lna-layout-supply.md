# LNA supply straps and antenna diodes: what went wrong while drawing

The redrawn LNA takes VDDA and VSSA on vertical Metal4 straps over its input rows instead of a 1.2 um trunk at its left edge, feeds each input row's source bus from every strap that crosses it, and carries antenna diodes on its control nets. Three things failed on the way.

## Source bus over the gate strap

The first taller source bus (0.34 of the finger width, from 0.02 of it) shorted RFP, RFN and VSSA together: the extraction named VSSA RFP and matched none of the input devices. The Via2 rectangles on the source strips paint Metal2 as well, and at 0.02 of the width they reached down onto the generator's Metal2 over the bottom gate strap. The source bus now starts at 0.06 of the width and the Via2 stays on the strip's own Metal2. With the bus from 0.06 to 0.52 of the width the extraction matches every device and LVS passes.

## Diodes beyond their rails

The diodes were first appended to the small-device rows, and the rows' rails ended before them: `small_devices` took the end of its rails from the last transistor's position, which the diode entries did not move. The stubs from the diodes landed on nothing, and the diodes overlapped the row's tap ring (DRC errors on contact bars and well spacing). The proc now ends the rails one micron past the last entry of either kind, which leaves every existing row where it was.

## A strap feeding too much of the row

With VSSA on the first, third and fifth straps, the NMOS row (62 to 101 um) was fed at 64, 76 and 88 um, so the last strap served 18 um of it and its 56 Via3 cuts carried 3.2 mA, 1.5 mV of drop at 125 C, and the far end of the bus stood 10 um from the nearest strap. VSSA now takes the second, fourth and sixth straps (70, 82 and 94 um), so no strap serves more than 14 um of the row. The source bus also grew to 0.46 of the finger width, which gives each source strip 12 Via2 cuts instead of 6, and the drain buses shrank to 0.18 of it, still under 2 mA/um with the branch current at ff, 1.32 V, 125 C (1.77 mA/um on the NMOS row).

The resulting paths are tabled in the LNA's note, from `make supply-rerun`.
