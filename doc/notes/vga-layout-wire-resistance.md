# VGA layout: resistance of the signal wiring

This failure is open. The supply repair showed that the capacitance-only extraction hides the resistance of every path that carries DC, and the VGA's signal and bias nets carry as much current as its supplies. Each of them joins its groups only through its trunk at the left edge: the pair row, the switch row, the tail rows and the bleed rows reach the trunks over 0.6 um Metal3 buses of 100 to 200 um, and the resistor bank reaches its rails over 0.2 um Metal2 stubs of up to 200 um. At 25 C, counted from the GDS:

- SP and SN: 57 and 63 ohm between the pair sources and the string switches XM5 and XM6, which at code 11 adds to 13 ohm of switch against 120 ohm of 1/gm. The tail current of 0.91 mA a side at ff_hot also crosses 43 ohm between the tails and the pair.
- OUTP and OUTN: 45 ohm between the pair drains and the bleed rows, and 47 ohm more to each load.
- VCM and VR: 138 ohm from the VCM rail to the top of XR10, mostly its 202 um stub, and 92 ohm from XR10 to XM26, which stands in the small rows at the other end of the cell. Both add to the 2.0 kohm that sets VCM.

We put these as 31 lumped resistors (3.53e-3/K, vias at 20 ohm a cut) into a copy of the extracted netlist and ran the vga bench with `signoff sim CONFIG vga --corner CORNER --samples 0`, the crossings taken from `tools/crossings.toml`. N1 and N2, which join the string to XM7 and XM8 the same way, were left out.

| Point | Figure | Extracted | With the wire estimate |
| --- | --- | --- | --- |
| ss_cold | gain_db, code 11 | 15.789 dB | 14.351 dB |
| ff_hot | gain_db, code 11 | 15.867 dB | 12.689 dB |
| ff_hot | vcm | 0.297 V | 0.344 V |
| ss, 1.08 V, 125 C, bcs | tail_margin | 0.135 V | 0.064 V |
| fs, 1.08 V, 125 C, bcs | tail_margin | 0.145 V | 0.070 V |
| ff, 1.08 V, 125 C | pair_margin | 0.121 V | 0.112 V |
| ss, 1.08 V, -40 C, bcs | bleed_margin | 0.128 V | 0.127 V |

The estimate is coarse, but every term is large against the margins. The vga_gain row (15 dB) and the 0.1 V headroom would both be missed.

## Proposed fix

- Join SP and SN between the pair row, the switch row and the tail rows, which are stacked in the same columns, with several vertical Metal4 runs over the arrays. The VDDA straps stand in the gaps between the tail units and leave the unit centres free.
- Join OUTP and OUTN from the pair row down to the bleed rows the same way, and bring the loads next to them.
- Place XM26 beside XR10, and shorten or widen the stubs of the resistor bank (N1, N2, SN, VCM, VR).
- Check the result with an extraction that keeps wire resistance. signoff's `parasitics = "rc"` stopped in Magic (exit -11 while reading the flattened cell) in one attempt on this block at ss_cold, so the figures above are lumped by hand.
