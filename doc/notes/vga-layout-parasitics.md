# VGA layout: gain lost to wiring

The first floorplan stacked every group above the others, with the capacitor columns beside the resistors at the bottom, and took every net to its trunk. It met DRC and LVS, but the extracted block lost 0.46 dB of code 11 gain at ss_cold against the schematic (15.53 dB against 15.98 dB, `signoff sim signoff/blorx_vga.toml vga --corner ss_cold --samples 0`), and 0.27 dB at ff_hot. That left 0.5 dB to the 15 dB of the vga_gain row.

We measured what each node costs on the schematic at ss_cold, with capacitors added to a copy of the subcircuit:

| Added capacitance | Code 11 gain |
| --- | --- |
| none | 15.984 dB |
| 100 fF from each output to VSSA | -0.031 dB |
| 100 fF between OUTP and OUTN | -0.063 dB |
| 100 fF from each pair gate to VSSA | -0.127 dB |
| 300 fF from each pair source to VSSA | 0.000 dB |

The pair gates are four times as sensitive as the outputs, because the coupling capacitor and the gate form a divider. The first extraction had 189 fF on GP, 51 fF of it to GN, where the two gate rails ran side by side along the bottom of the cell, up their trunks and over the pair. OUTP and OUTN had 148 fF between them, mostly from adjacent buses along the bleed rows.

The present floorplan puts the capacitor columns directly above the input pair, so that the pair's gate rails are also the rails of the bottom plates, and the gate resistors stand beside the columns on the same rails. GP and GN have VCM between their rails and quiet nets between their trunks, the bleed rows carry VSSA between their two output buses, and VDDA runs between the INP and INN rails. The extraction now has 124 fF on GP, 5.5 fF from GP to GN and 16 fF from OUTP to OUTN. The block loses 0.19 dB at ss_cold (15.794 dB extracted) and 0.04 dB at ff_hot, and the cell went from 0.135 to 0.090 mm2.
