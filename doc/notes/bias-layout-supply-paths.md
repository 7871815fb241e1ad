# Bias layout: supply paths

The first drawing took VDDA and VSSA on Metal4 trunks 0.6 um wide at the left edge, and each row's supply rail met its trunk with a single Via3 cut. At ff, 1.32 V, 125 C the cell draws 140 uA from VDDA, almost all of it in the mirror row, so one cut carried it all (35% of the 0.4 mA limit). From the drawing's geometry and the cut counts of its GDS, with the technology LEF's resistances times 1.35 for 125 C and the trunk taken as ideal, the mirror sources sat 4.7 to 5.3 mV below the trunk, over the 5 mV that a block may take. The capacitance-only extraction shows none of it.

The supplies are now Metal4 straps over the rows, five of each, which cross every supply rail with a Via3 array of five cuts. The mirror sources are 0.44 to 0.77 mV from the straps, and the reference XMP2 shares its VDDA strips with the mirrors, so the drop moves no output current against it. The VSSA end of XRS takes a stub 1.2 um wide with three Via2 cuts, so it sits 0.25 mV from the sources of XMN1, which set the loop current against it. The table of every path is in the bias cell's block note, under Supply paths.
