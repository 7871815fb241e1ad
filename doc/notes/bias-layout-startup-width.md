# Bias layout: width of the start-up pull-up

The first cut drew the weak pull-up XMS2 and XMS3 at w=0.15u l=4u. The kit's PMOS generator draws such a device, but not one that passes the kit's KLayout deck. A channel under 0.3 um gets a dogbone, and the Metal1 pad on each source and drain contact comes within 0.13 to 0.16 um of the Metal1 strap on the gate contacts (M1.b, 0.18 um). We drew single devices at l=4u of 0.15, 0.2, 0.25 and 0.3 um with gate contacts on both sides, on one side only, and with Metal2 on them, and of 0.21 to 0.24 um with contacts on both sides. Every width up to 0.24 um failed M1.b in every variant, and 0.25 um was the first that passed.

Both devices are now w=0.25u l=6.5u. The longer channel keeps the pull-up current of the pair, taken from an ngspice operating point of the two devices alone with SU held at VSSA:

| Corner | w=0.15u l=4u | w=0.25u l=6.5u |
| --- | --- | --- |
| tt | 0.72 uA | 0.71 uA |
| ss_cold | 0.56 uA | 0.56 uA |
| ss_hot | 0.35 uA | 0.38 uA |
| ff_hot | 0.81 uA | 0.82 uA |

With this change alone (the resistor still one body), the start-up bench on the schematic gives the same output current as the first cut at tt and ss_hot, the two corners we ran. start_us rises by one 20 ns step at both (0.06 and 0.08 us), which we put down to the larger device on SU.

Two more DRC findings came with the narrow device:

- The contact pads are 0.06 um2, under the Metal1 and Metal2 minimum areas (M1.d, M2.d). The layout script grows each pad upwards on Metal1, away from the gate strap, and the Metal2 stub to the rail covers the rest.
- With conn_gates 1 on a one-finger cell the generator stretches the gate strap to the far pad, so even the 0.25 um device failed M1.b in the first drawing. The script now asks for conn_gates only on cells of more than one finger.
