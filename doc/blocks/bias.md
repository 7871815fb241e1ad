# Bias cell

The bias cell is a beta multiplier with K = 4 and an rppd resistor, so every current that it hands out is a constant-gm current that tracks one resistor. XMN1 is the unit NMOS, XMN2 four of them with the resistor in its source, and the PMOS pair XMP1 and XMP2 closes the loop. Three PMOS mirrors of twice the unit current feed the IB pins of the LNA, the VGA and the mixer, each of which sinks its current in an NMOS diode.

The start-up device XMS1 injects current from VP into VN while the node SU is high. SU is pulled up by two weak PMOS devices in series and pulled down by XMS4 once VN rises, so the start-up stops conducting as soon as the loop carries current and then draws only the sub-microampere pull-up current. PD opens the pull-up, holds SU low, clamps VP to VDDA and VN to VSSA, so every mirror is off and no node floats.

## Layout

`layout/blorx_bias.tcl` places the kit's Magic generators and wires them as the LNA script does, with straight Metal2 stubs onto Metal3 rails. Every net that runs between rows has a vertical Metal4 trunk at the left edge of the cell, and a rail takes a via only at its own trunk. NS and SP stay within one row and have rails of their own. The devices stand in four rows, from the bottom up:

- the beta-multiplier NMOS, with the four 2-finger units of XMN2 drawn as two 4-finger cells on either side of the 2-finger XMN1 and a one-finger dummy on VSSA at each end, so that the 1:4 pair shares one centroid. XRS stands at the right end of the row as four straight 7.8 um rppd segments joined at alternate ends, with both chain ends on the rails above;
- the start-up NMOS and the NMOS clamp (XMNDI, XMS5, XMS4, XMS1, XMCN);
- the start-up PMOS and the PMOS clamp (XMPDI, XMCP, XMS2, XMS3);
- the PMOS mirror, one 16-finger cell of 4 um fingers with VDDA on every even strip. Each odd strip is the drain of one 2-finger unit, in the order XMO1 XMO2 XMO3 XMP1 XMP2 XMO3 XMO2 XMO1, and a dummy on VDDA stands at each end. The output units are symmetric about the middle, and XMP1 and XMP2 sit one strip pitch (1.38 um) either side of it.

The start-up and clamp rows lie between the pair and the mirror, next to VN, VP and SU. Each row has a tap ring of its own, tied to VSSA or VDDA at its left side, and the two PMOS rows share one n-well. Every cell has its gate contacts at the bottom only, so the strips rise to the rails above and the gate leaves on Metal1 below the cell. A dummy has its gate joined to one of its strips on Metal1. Wiring uses Metal1 to Metal4 only.

The ports are labelled on their trunks at the left edge. PDB, SU, VN and VP are labelled on their trunks and NS and SP on their rails, so that every merged transistor of the extraction takes the name of its schematic device. The cell is 50.1 um wide and 61.6 um high (3,085 um2, the area_um2 figure of the sign-off run).

![Bias cell layout](../plots/bias_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_bias.gds doc/plots/bias_layout.png`.

The drawing changed the schematic in two places:

| Device | First cut | Drawn | Reason |
| --- | --- | --- | --- |
| XRS | rppd w=1u l=32u | XRS1 to XRS4, rppd w=1u l=7.8u in series | Straight segments, merged by LVS. Each segment adds two end contacts, so the total body is 31.2 um for the same 8.29 kohm at tt (see the note on the split resistor) |
| XMS2, XMS3 | w=0.15u l=4u | w=0.25u l=6.5u | The generator's devices under 0.25 um fail M1.b. The longer channel keeps the 0.7 uA pull-up (see the note on the width of the start-up pull-up) |

## Results

The start-up bench tb/startup.spice releases PD at 2 us on a fixed supply and, in a second cell, ramps VDDA from zero over 100 us with PD low. Each cell is loaded by NMOS diodes as the blocks load it. start_us is the larger of the times to 90% of the final current, from PD falling and from VDDA reaching its corner value, and ib_final_ua is the final current of one output.

The extracted figures are from `signoff run signoff/blorx_bias.toml`, which ends SIGNOFF PASS (no DRC error, an LVS match, and the startup row met at the four corners), and the schematic figures from `signoff sim signoff/blorx_bias.toml startup --schematic --corner tt,ss_cold,ss_hot,ff_hot --samples 0`. The first cut is the schematic before the drawing, from `signoff sim signoff/blorx.toml startup --samples 0`.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| ib_final_ua, first cut | 20.491 | 12.426 | 22.839 | 34.898 |
| ib_final_ua, schematic | 20.477 | 12.427 | 22.964 | 34.888 |
| ib_final_ua, extracted | 20.477 | 12.427 | 22.964 | 34.888 |
| start_us, first cut | 0.04 | 0.06 | 0.06 | 0.04 |
| start_us, schematic | 0.06 | 0.06 | 0.08 | 0.04 |
| start_us, extracted | 0.06 | 0.1 | 0.1 | 0.06 |

The drawing itself does not move the output current. The split resistor moves it by -0.07% at tt and +0.55% at ss_hot, where the end contacts of the segments lower the resistance by 0.43%. The start-up is one or two 20 ns steps slower than in the first cut, from the larger pull-up devices and the wiring capacitance on SU, and stays far inside the 10 us of the startup row.

Over 16 mismatch samples at tt (`signoff sim CONFIG startup --corner tt --samples 16`) every sample starts in 0.06 us, with the bias cell extracted and as a schematic. ib_final_ua spans 18.68 to 21.62 uA (sigma 0.82 uA) extracted and 18.99 to 21.48 uA (sigma 0.70 uA) on the schematic. The two netlists draw different samples, and the spreads agree within the error of 16 samples.

The output current follows 1/(mobility R^2), so it moves from 0.6 to 1.7 times its typical value over the corners while the transconductance of each block stays nearly constant. With the start-up device disabled the cell still starts at tt through leakage, but at ss_cold it stays at zero current for the whole run.

### In the chain

These runs used a copy of `signoff/blorx.toml` with the bias cell's layout key set, against `signoff/blorx.toml` itself with the bias cell as a schematic, each as `signoff sim CONFIG BENCH --corner CORNER --samples 0`. The startup bench of the chain gave the figures of the table above, and the startup_mismatch row (16 samples at tt) those of the paragraph above.

| Bench | Corner | Figure | Schematic | Extracted |
| --- | --- | --- | --- | --- |
| lna | ss_cold | ib_ua | 12.261 | 12.261 |
| lna | ss_cold | gain_db | 28.046 | 28.046 |
| mixer | ss_hot | iib_ua | 22.742 | 22.742 |
| mixer | ss_hot | conv_gain_db | 22.546 | 22.546 |
| standby | ff_hot | idd_ua | 9.2215 | 9.2211 |

## Extraction and CPU time

The merged extraction holds 22 devices: the 16 MOS devices of the schematic, one merged dummy of each type and the four rppd segments, with 74 wiring capacitors (178.6 fF). The startup bench took 1.53 to 2.22 s of ngspice analysis time a corner on it in the sign-off run, and 1.49 to 2.22 s on the schematic in the chain runs above, on a shared machine.
