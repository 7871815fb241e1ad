# Mixer layout: supply paths

The first drawing took VDDA and VSSA on Metal4 trunks 1 um wide in the bank at the left edge. Each row brought its supply there on a Metal3 rail 0.8 um wide, which met the trunk with one Via3 array of four cuts, and every source stub reached its rail through a single Via2 cut. The capacitance-only extraction cannot see any of this, so the benches showed nothing.

We estimated the drop at ff, 1.32 V, 125 C (1.784 mA from VDDA) from the drawing's geometry and the cut counts of its GDS, with the technology LEF's resistances times 1.35 for 125 C and the trunk itself taken as ideal:

| Path | First drawing | Now |
| --- | --- | --- |
| trunk or strap to the farthest transconductor source | 15.5 mV | 0.52 mV |
| trunk or strap to the farthest load source | 14.7 mV | 0.49 mV |
| mean transconductor source against the IB diode XMB | 10.6 mV | 0.13 mV |
| Via3 at the trunk, transconductor row | 200 uA a cut (50% of the limit) | 7.3 uA a cut at a strap |
| Metal3 rail, transconductor row | 1.0 mA/um (50%) | 0.074 mA/um |

The transconductors mirror XMB, which sat on a rail of its own with a fifth of their current, so the drop came off their gate-source voltage. With the drop of each group lumped as a resistor in the extracted netlist, the operating point at ff_hot gave 9.5% less transconductor current and 8.4% less block current than without. With the drawing of now it gives 0.16% and 0.14% less.

We replaced the trunks as pins by Metal4 straps over the rows, crossing every supply rail about every 12 um with a Via3 array of 10 to 15 cuts. The source stubs of the transconductor, tail and load rows are joined by a Metal2 bar under the row, stitched to the rail by Via2 cuts along its whole length, and the small devices that carry current have wide source stubs with four Via2 cuts. The IB diode stays in the tail row, on the same straps as the transconductors. The old trunks stay in the bank as shields of the LO trunks, tied to their supply at one rail each. The table of every path is in the mixer's block note, under Supply paths.
