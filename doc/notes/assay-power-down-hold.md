# Assay bench: wake-up from a short power-down

In the first assay the sequencer held PD high for about 1 us between the reference phase and ASSAY rising, so the wake-up started from a chain whose coupling nodes were still moving towards their power-down levels. Woken from a settled power-down the wake-up reads about 0.1 to 0.3 us longer (15.4 us at tt and ff_hot against 15.1 to 15.3 us), and a part in the field always wakes from a long sleep.

We ran the chain at ss_cold into power-down from its receiving operating point, with PD and ENA rising together and the LO running, and followed the coupling nodes for 12 us (a copy of the standby bench run folder, run by hand). The VGA gates and the mixer inputs are within 0.5 mV of their final level after 4 us. The LNA outputs, which are pulled to VDDA through the 40 kohm sense resistors and the CM clamp, are within 6 mV at 4 us and 1.5 mV at 6 us, and then creep on by leakage:

| node | 1 us | 2 us | 4 us | 6 us | 12 us |
|---|---|---|---|---|---|
| LNA output (V) | 0.975 | 1.045 | 1.074 | 1.077 | 1.079 |
| LNA CM node (V) | 1.070 | 1.075 | 1.077 | 1.078 | 1.079 |
| VGA gate (mV) | 14.6 | 4.65 | 0.49 | 0.07 | 0.01 |
| mixer input gate (mV) | 5.83 | 0.15 | 0.02 | 0.01 | 0.01 |

The assay now holds power-down for 6 us: ASSAY rises at 10 us instead of 5 us, TX_REQ at 30.5 us, and the run is 53 us long. With the first-cut blocks the ss_cold wake-up then read 15.5 us against 15.1 us before.
