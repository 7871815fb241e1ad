# Bias layout: the split resistor

XRS was one rppd body of w=1u l=32u. It is now four straight segments in series (XRS1 to XRS4), so that the drawing has no bend and LVS merges the segments as it merges the schematic's. Each segment adds one pair of end contacts (rzspec/w, 35 ohm each at w=1u), so the segments are shorter than a quarter of 32 um. The total was first set to 4 x 7.795 um, which matches the single body at tt to 0.01%, but the rppd generator snaps the body length to 0.01 um and drew 7.8 um, so the extraction read l=7.8u against 7.795u in the schematic. The schematic now says 7.8u.

The end contacts have a temperature coefficient of -950 ppm/K against +170 ppm/K for the body, so the split cannot match the single body at every temperature. From an ngspice operating point of the resistors alone:

| Corner | One 32u body | Four 7.8u segments |
| --- | --- | --- |
| tt | 8291 ohm | 8296 ohm |
| ss_cold | 9031 ohm | 9031 ohm |
| ss_hot | 9292 ohm | 9252 ohm |
| ff_hot | 7614 ohm | 7616 ohm |

The start-up bench on the schematic gives 20.477, 12.427, 22.964 and 34.888 uA per output at tt, ss_cold, ss_hot and ff_hot, against 20.491, 12.426, 22.839 and 34.898 uA with the single body. The 0.55% rise at ss_hot follows from the 0.43% lower resistance there. Two segments of 15.86 um would be 0.18% low at ss_hot, but would make the pair's row about 8 um taller, and the current moves by more than this over mismatch (sigma 0.7 uA at tt).
