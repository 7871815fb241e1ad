# VGA headroom at the real bias

The VGA stacks three saturated devices between the rails on each side: the tail, the input pair and the bleed sink. At 1.08 V that leaves about 0.45 V of margin in total to share out, and every margin must be at least 0.1 V of |Vds| - Vdsat (PSP vdss) at every corner and crossing.

## What the ideal reference hid

The first block bench fed IB from an ideal 20 uA source. The bias cell, a constant-gm beta multiplier, gives 12.4 uA at ss_cold and 34.8 uA at ff_hot. Every DC level in the VGA that is a current through a resistor (the output through the loads, VCM through XR10) follows IB times an rppd resistance, and that product moves by a factor of 2.2 between ss_cold and ff_hot. With the bench fed from the bias cell, the first cut gave:

- bleed sinks 0.061 V at ss_hot and 0.077 V at ss_cold, because the outputs sat at 0.21 V at ss_cold while the long bleeds (L=4u, threshold down to 0.08 V at hot) ran at 0.26 to 0.30 V of Vdsat at hot;
- tails 0.032 V at ss_hot, 0.039 V at tt 1.08 V 125 C and 0.042 V at ff 1.08 V 125 C, because VCM rose to 0.32 to 0.37 V at hot, low supply.

## Sizing alone

We first widened the bleeds (the IB diode with them), widened the tails together with their diode, lowered VCM and changed the load. A grid over these sizes topped out near 0.11 V of worst margin. The limit was the output level at high supply. The output current is the tail current less the bleed current, so any relative error between the two is multiplied by 24/7 = 3.4 at the outputs. XM16, the NMOS mirror that feeds the PMOS diode, sees 0.6 to 0.9 V of drain voltage against 0.3 to 0.4 V on the IB diode, and at ff 125 C its current rose 2.7% more than IB from 1.08 V to 1.32 V. That moved the output from 0.42 V to 0.51 V and took the pair margin at ff_hot down with it.

A wider IB diode also lowered the IB pin and so raised the current from the bias cell, and it made XM16 leak 2 uA in power-down at ff_hot, because XM16 sits across the full supply with its gate at VSSA.

## Fix

- The bleed gates now come from their own reference (XM23 into XM24), a copy of the tail diode current, so the XM16 error reaches the tails and the bleeds alike. The output moves 14% from 1.08 V to 1.32 V at ff_hot instead of 21%.
- The bleeds and their reference are 4 times wider at the same L (w=56u ng=8), which brings their Vdsat at ff_hot from 0.30 V to 0.21 V. XM15 and XM16 keep their old size, so the IB pin and the XM16 leakage are unchanged.
- The tails, their diode and the VCM source are twice as wide (w=64u ng=16), which takes about 0.04 V off the tail Vdsat at hot.
- VCM is lowered from 0.27 V to 0.20 V at tt (XR10 3k to 2.2k), which gives the tails their margin at hot, low supply.
- The loads are 2.4 kohm instead of 1.8 kohm, which lifts the output at ss_cold for the bleeds and also recovers the gain lost to the wider bleeds.

The worst margins are now 0.131 V (bleeds, ss_cold), 0.131 V (pair, ff 1.08 V 125 C) and 0.133 V (tails, ss_hot), from `signoff sim signoff/blorx.toml vga --corner CORNER --samples 0` on the schematic. The three limits are close together, so there is little left to trade by sizing. A further step would need a VCM that follows the pair threshold and the supply rather than IB times a resistor.
