# Isolation switches

Each isolation block holds three NMOS switches with their gates on ENA: a 20 um device between the two signal nodes and a 4 um device from each node to its bias. One instance sits on the VGA gates (bias VCM, about 0.27 V) and one on the VGA outputs (bias OCM, about 0.3 V). Both nodes stay at 0.35 V or below, so with ENA at VDDA every switch sees at least 0.7 V of gate drive at 1.08 V and -40 C.

The bench tb/iso.spice forces 10 uA between the two nodes of an instance biased at 0.3 V. In the CI run of commit 44e4d37 the on-resistance is 57 ohm at tt and 122 ohm at ss_cold, and the off-state leakage at ff_hot is 0.12 nA.

## Layout

`layout/blorx_iso.tcl` draws the three switches in one row inside a p-tap guard ring: the differential short XMD in the middle and the two bias switches XMP and XMN mirrored about it, so that AP and AN see the same drawing. Every device has 2 um fingers (XMD ten, XMP and XMN two each), so the generator's gate straps line up along the row and are joined on Metal2 at top and bottom, and ENA feeds every finger from both ends. Each device takes its source and drain strips up to three Metal3 buses that cross the row (VB, AP, AN), one via per strip on the strip's own bus. AP, AN and VB leave on Metal3 at the left edge and ENA on Metal2 beside them. ENA reaches only gates until the chip connects it, so a 1 um NMOS with its gate, source and drain on ENA (XTIEENA) stands left of the ring, joined to the gate straps on Metal2. Its diffusion protects the gates in the kit's antenna deck. It replaced a dantenna, whose model stalled the chain's transient on a fast edge (see the note on the LNA supply straps and antenna diodes). The cell is 91.4 um2.

VSSA is the guard ring, and its pins are two vertical Metal4 straps, 1.2 um wide, one over each bias switch, so that AP and AN see the same drawing. Each strap drops to the lower side of the ring through one via stack, below VB, which keeps VSSA away from the AN bus at the top of the row.

| Supply path | Current | Narrowest width | Cuts a level | Drop |
| --- | --- | --- | --- | --- |
| VSSA strap to guard ring | none (bulk tie only) | Metal4 1.2 um, Metal1 ring 1 um | 6 (Via1 to Via3) | 0 |

VSSA only ties the bulk of the switches, so the block draws no DC current from it and the straps serve as the pin interface alone.

The drawing changed XMD from eight fingers of 2.5 um to ten of 2 um, with the same 20 um, so that its gate straps line up with those of the bias switches.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| ron_ohm, extracted | 58.7 | 127.4 | 112.9 | 47.0 |
| ioff_na, extracted | 0.0004 | 0.00004 | 0.0059 | 0.109 |

These are from `signoff sim signoff/blorx_iso.toml iso --samples 0` at each corner, on the merged extraction (three transistors, the antenna tie and 25.3 fF of wiring), and are the same as before the straps and the antenna protection to the digits shown, with the dantenna and with the tie alike. The straps raised the coupling to VSSA from 0.52 to 0.77 fF on AN, the top bus, and from 0.18 to 0.35 fF on AP. `signoff run signoff/blorx_iso.toml` ends SIGNOFF PASS with no DRC error and an LVS match, and the kit's antenna deck finds no marker.

![Isolation switch layout](../plots/iso_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_iso.gds doc/plots/iso_layout.png`.
