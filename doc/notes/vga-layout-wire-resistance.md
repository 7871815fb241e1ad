# VGA layout: resistance of the signal wiring

The supply repair showed that the capacitance-only extraction hides the resistance of every path that carries DC, and the VGA's signal and bias nets carry as much current as its supplies. In the first drawing each of them joined its groups only through its trunk at the left edge: the pair row, the switch row, the tail rows and the bleed rows reached the trunks over 0.6 um Metal3 buses of 100 to 200 um, and the resistor bank reached its rails over 0.2 um Metal2 stubs of up to 200 um. At 25 C, counted from the GDS:

- SP and SN: 57 and 63 ohm between the pair sources and the string switches XM5 and XM6, which at code 11 adds to 13 ohm of switch against 120 ohm of 1/gm. The tail current of 0.91 mA a side at ff_hot also crossed 43 ohm between the tails and the pair.
- OUTP and OUTN: 45 ohm between the pair drains and the bleed rows, and 47 ohm more to each load.
- VCM and VR: 138 ohm from the VCM rail to the top of XR10, mostly its 202 um stub, and 92 ohm from XR10 to XM26, which stood in the small rows at the other end of the cell. Both add to the 2.0 kohm that sets VCM.

We put these as 31 lumped resistors (3.53e-3/K, vias at 20 ohm a cut) into a copy of the extracted netlist and ran the vga bench with `signoff sim CONFIG vga --corner CORNER --samples 0`, the crossings taken from `tools/crossings.toml`. The code 11 gain fell from 15.789 to 14.351 dB at ss_cold and from 15.867 to 12.689 dB at ff_hot, and the tail margin at ss, 1.08 V, 125 C with bcs resistors from 0.135 to 0.064 V. Both the vga_gain row (15 dB) and the 0.1 V headroom would have been missed.

## Cause

The trunks were drawn for connectivity. A net that only joins gates can take that route, but these nets carry the branch currents and, at code 11, the whole signal current of the pair through the string switches.

## Fix

- SP, SN, OUTP and OUTN take vertical Metal4 runs, 1.6 um wide, over the stacked rows, 36 in turn over the pair's width and clear of the supply straps. The SP and SN runs join the four tail rows, the switch row and the pair row with a via3 array on every bus of their net. The OUTP and OUTN runs join the pair row to all nine bleed rows and go on down to the two outer rails of the lower band, which are 1.6 um wide and reach under the NMOS array.
- The tail rows' SP and SN buses are 1.0 um high instead of 0.6 um.
- XM5 and XM6 are four units of 20 fingers each in the order ABBAABBA, so the signal current crosses NS between neighbours instead of 40 um of bus, and SP and SN span the whole switch row.
- The loads drop their outputs on 1.86 um Metal2 plates to the widened output rails, from a Metal1 extension of the head with a via1 array.
- XR10 stands beside the small NMOS row, its head on the VR rail next to the drain of XM26, which is the first rail above the row and is reached by a 1.2 um Metal2 plate, and its foot on the VCM gate rail. The VCM current then flows in none of the wiring between that rail and the pair gates.
- The string's stubs to the upper band (N1, SN) are 1.0 um wide.

The remaining wiring is tabled in the VGA's note (Signal wiring). With it added to the extracted netlist at 125 C, the vga bench gives:

| Point | Figure | Extracted | With the wire estimate |
| --- | --- | --- | --- |
| ss_cold | gain_db, code 11 | 15.588 dB | 15.499 dB |
| ff_hot | gain_db, code 11 | 15.784 dB | 15.582 dB |
| ff_hot | vcm | 0.297 V | 0.302 V |
| ss, 1.08 V, 125 C, bcs | tail_margin | 0.135 V | 0.130 V |
| fs, 1.08 V, 125 C, bcs | tail_margin | 0.145 V | 0.140 V |
| ff, 1.08 V, 125 C | pair_margin | 0.121 V | 0.121 V |
| ss, 1.08 V, -40 C, bcs | bleed_margin | 0.128 V | 0.128 V |

The runs themselves add capacitance, so the capacitance-only gain fell by 0.20 dB at ss_cold (15.789 to 15.588 dB) and by 0.08 dB at ff_hot. The vga_gain row keeps 0.59 dB at ss_cold, its worst corner. Signal resistance is still not extracted by signoff, so the estimate remains a hand count.
