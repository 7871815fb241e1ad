# Bias cell

The bias cell is a beta multiplier with K = 4 and an rppd resistor, so every current that it hands out is a constant-gm current that tracks one resistor. XMN1 is the unit NMOS, XMN2 four of them with the resistor in its source, and the PMOS pair XMP1 and XMP2 closes the loop. Three PMOS mirrors of twice the unit current feed the IB pins of the LNA, the VGA and the mixer, each of which sinks its current in an NMOS diode.

The start-up device XMS1 injects current from VP into VN while the node SU is high. SU is pulled up by two weak PMOS devices in series and pulled down by XMS4 once VN rises, so the start-up stops conducting as soon as the loop carries current and then draws only the sub-microampere pull-up current. PD opens the pull-up, holds SU low, clamps VP to VDDA and VN to VSSA, so every mirror is off and no node floats.

## Layout

`layout/blorx_bias.tcl` places the kit's Magic generators and wires them as the LNA script does, with straight Metal2 stubs onto Metal3 rails. Every signal net that runs between rows has a vertical Metal4 trunk at the left edge of the cell, and a rail takes a via only at its own trunk. NS and SP stay within one row and have rails of their own. The supply rails meet Metal4 straps over the rows instead, which are the VDDA and VSSA pins (see Supply paths). The devices stand in four rows, from the bottom up:

- the beta-multiplier NMOS, with the four 2-finger units of XMN2 drawn as two 4-finger cells on either side of the 2-finger XMN1 and a one-finger dummy on VSSA at each end, so that the 1:4 pair shares one centroid. XRS stands at the right end of the row as four straight 7.8 um rppd segments joined at alternate ends, with both chain ends on the rails above;
- the start-up NMOS and the NMOS clamp (XMNDI, XMS5, XMS4, XMS1, XMCN);
- the start-up PMOS and the PMOS clamp (XMPDI, XMCP, XMS2, XMS3);
- the PMOS mirror, one 24-finger cell of 4 um fingers with VDDA on every even strip. Each odd strip is the drain of one 2-finger unit, in the order XMO1 XMO1 XMO2 XMO1 XMO3 XMP1 XMP2 XMO3 XMO1 XMO2 XMO1 XMO1, and a dummy on VDDA stands at each end. XMO1 has six units, since the LNA takes three times the current of the other blocks to precharge its pins (note on the LNA's pin bias and the wake-up). The output units are symmetric about the middle, and XMP1 and XMP2 sit one strip pitch (1.38 um) either side of it.

The start-up and clamp rows lie between the pair and the mirror, next to VN, VP and SU. Each row has a tap ring of its own, tied to VSSA or VDDA at its left side, and the two PMOS rows share one n-well. Every cell has its gate contacts at the bottom only, so the strips rise to the rails above and the gate leaves on Metal1 below the cell. A dummy has its gate joined to one of its strips on Metal1. Wiring uses Metal1 to Metal4 only.

The signal ports are labelled on their trunks at the left edge, and VDDA and VSSA on the straps. PDB, SU, VN and VP are labelled on their trunks and NS and SP on their rails, so that every merged transistor of the extraction takes the name of its schematic device. PD reaches nothing but small gates, so each start-up row has an antenna tie on its PD rail, a 1 um NMOS with gate, drain and source on PD and its bulk on VSSA (XTIEPD, m=2). The NMOS row's tie ends that row on a stub to the rail below it. The PMOS row's tie stands right of that row, outside its n-well, in a tap ring tied to the row's VSSA rail, and the PD rail is drawn on to its stub on Metal3. Both are n+ diffusions in the substrate. They replace the kit's p+ diode (dpantenna) in the n-well of the previous drawing, which PD, driven from VDDD, would forward-bias into the well and so back-power VDDA while VDDA is off or still ramping (note "Mixer layout: antenna diodes"). The kit's antenna deck finds no marker. The cell is 47.7 um wide and 61.6 um high (2,937 um2, the area_um2 figure of the sign-off run), 2.4 um narrower than before because the supplies left the bank of trunks.

![Bias cell layout](../plots/bias_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_bias.gds doc/plots/bias_layout.png`.

The drawing changed the schematic in two places:

| Device | First cut | Drawn | Reason |
| --- | --- | --- | --- |
| XRS | rppd w=1u l=32u | XRS1 to XRS4, rppd w=1u l=7.8u in series | Straight segments, merged by LVS. Each segment adds two end contacts, so the total body is 31.2 um for the same 8.29 kohm at tt (see the note on the split resistor) |
| XMS2, XMS3 | w=0.15u l=4u | w=0.25u l=6.5u | The generator's devices under 0.25 um fail M1.b. The longer channel keeps the 0.7 uA pull-up (see the note on the width of the start-up pull-up) |

### Supply paths

VDDA and VSSA are vertical Metal4 straps 2 um wide at x = 16.5, 22.5, 29.0, 35.0 and 41.5 um, the VSSA straps over the NMOS rows and the VDDA straps over the PMOS rows, each labelled as a pin. The top level lands Via4 arrays on them along their whole length, and Metal5 and above stay free. A strap takes a Via3 array on every rail of its net that it crosses from side to side, so each supply rail is fed every 6 to 7 um.

- The output mirrors XMO1 to XMO3 and XMP1 share the VDDA strips of their reference XMP2 in one 24-finger cell, so every strip that feeds the mirror lies between 0.44 and 0.77 mV from the straps at ff_hot, and XMP2's own strips at 0.76 mV. The table was computed before XMO1 grew from two to six units, which adds 0.07 mA at ff_hot to the mirror's strips and was not counted again.
- XMN1 and the VSSA end of XRS, which set the loop current between them, sit on one rail. The resistor end takes a stub 1.2 um wide with three Via2 cuts, so the two ends lie 0.38 and 0.62 mV from the straps, 0.25 mV apart.

The table gives each path at ff, 1.32 V, 125 C, where the cell draws its largest current, 140 uA from VDDA and 35 uA into VSSA (the outputs return through the blocks). The currents are from an operating point of the schematic with the startup bench's diode loads, run by hand. Resistances are the technology LEF's values times 1.35 for 125 C (0.182 ohm a square on Metal1, 0.139 on Metal2 to Metal4, 29.7 ohm a contact, 27 ohm a via cut), widths and lengths come from the script, and the cut counts from `build/layout/blorx_bias.gds` read with KLayout. Each rail was solved as a resistive line between the straps' Via3 arrays, with every strip injecting its own current. The local path of a strip is its contacts, its Via1 cuts, half its strip, its stub and its Via2 cut.

| Supply, path | Current | Narrowest width (um) | Cuts | Highest density | R (ohm) | Drop (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| VDDA, mirror strip (two fingers) | 17.4 uA | M1 0.30, M2 0.20 | 11 contacts, 9 Via1, 1 Via2 | Metal1 0.058 mA/um (6%), Via2 17 uA a cut (4%) | 34.3 | 0.60 |
| VDDA, mirror rail | 0.139 mA | M3 0.6 | 5 crossings of 5 Via3 | rail 0.050 mA/um (2%), Via3 6 uA a cut (2%) | 5.4 a crossing | 0.17 |
| VDDA, strap to the farthest mirror source | | | | | | 0.77 |
| VDDA, XMS3 (start-up pull-up) | 0.82 uA | M2 0.20 | 1 contact, 1 Via1, 1 Via2 | under 1% | 88.5 | 0.07 |
| VSSA, XMN1 source strip (one finger) | 8.7 uA | M1 0.30, M2 0.20 | 6 contacts, 5 Via1, 1 Via2 | Metal1 0.029 mA/um (3%) | 38.5 | 0.34 |
| VSSA, XRS end | 17.0 uA | M2 1.2 | 3 contacts, 2 Via1, 3 Via2 | Via1 8.5 uA a cut (2%) | 32.8 | 0.56 |
| VSSA, beta multiplier rail | 35 uA | M3 0.6 | 5 crossings of 5 Via3 | rail 0.028 mA/um (1%) | 5.4 a crossing | 0.07 |
| VSSA, strap to XMN1 and to the XRS end | | | | | | 0.38, 0.62 |
| VSSA, XMS4 (start-up pull-down) | 0.82 uA | M2 0.20 | 3 contacts, 2 Via1, 1 Via2 | under 1% | 54.7 | 0.05 |

The strip rows give the drop of their own path, the rail rows that of their farthest node, and the strap rows the total. The rows of single devices give the total. The worst drop from a strap to a device source is 0.77 mV, against the 5 mV that the block may take, and the worst density is 6% of the Metal1 limit in the mirror strips. The first drawing fed the whole cell through one Via3 cut at each supply trunk, and the same estimate gave 5.3 mV to the mirror sources (note "Bias layout: supply paths").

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

The antenna ties that replaced the p+ diode leave every figure of the sign-off run unchanged to the digits printed. The drawing itself does not move the output current. The split resistor moves it by -0.07% at tt and +0.55% at ss_hot, where the end contacts of the segments lower the resistance by 0.43%. The start-up is one or two 20 ns steps slower than in the first cut, from the larger pull-up devices and the wiring capacitance on SU, and stays far inside the 10 us of the startup row.

Over 16 mismatch samples at tt (`signoff sim CONFIG startup --corner tt --samples 16`) every sample starts in 0.06 us, with the bias cell extracted and as a schematic. ib_final_ua spans 18.68 to 21.62 uA (sigma 0.82 uA) extracted and 18.99 to 21.48 uA (sigma 0.70 uA) on the schematic. The two netlists draw different samples, and the spreads agree within the error of 16 samples.

The output current follows 1/(mobility R^2), so it moves from 0.6 to 1.7 times its typical value over the corners while the transconductance of each block stays nearly constant. With the start-up device disabled the cell still starts at tt through leakage, but at ss_cold it stays at zero current for the whole run. The planted start-up fault, drawn with the antenna ties in place, still gives 130 us at ss_cold in the chain's startup bench (`signoff sim signoff/blorx.toml startup --corner ss_cold --samples 0` on a patched copy rebuilt by `make layout`).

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

The merged extraction holds 23 devices: the 17 MOS devices of the schematic (the two antenna ties merged into one), one merged dummy of each type and the four rppd segments, with 74 wiring capacitors (175.1 fF). The startup bench took 1.53 to 2.22 s of ngspice analysis time a corner on it in the sign-off run, and 1.49 to 2.22 s on the schematic in the chain runs above, on a shared machine.
