# LNA

The LNA is a current-reuse complementary common-source stage on each side. An NMOS (source on VSSA) and a PMOS (source on VDDA) share one branch with their drains on the output. The NMOS gates are the pins themselves, and the PMOS gates are AC-coupled from the pins through their own MIM capacitors. The NMOS gates, and with them the pins, are biased from IB through 205 kohm, and IB sinks the bias-cell current in a diode-connected replica of the input NMOS. The coil's match reaches the pins through its series capacitors, so nothing else sets their DC level, and the board must give them no DC path. The match's series capacitors then hold the pins' bias against the coil, so the coil side must have a DC return to VSSA (a grounded centre tap, as in the bench's probe model), and while ENA is high the pins charge from IB, which the bias cell makes three times as large as for the other blocks. The PMOS gates are biased from CMI. Two 40 kohm resistors average OUTP and OUTN onto CMO, and CMO is joined to CMI at the top level, so the PMOS gates close the only common-mode loop in the block. RFP drives OUTN, so the differential gain from RFP-RFN to OUTP-OUTN is non-inverting.

Each PMOS gate also sees the opposite output through a 0.22 pF neutralisation capacitor, about 90% of the PMOS gate-drain capacitance at tt. Without it the Miller part of the PMOS gate capacitance is about 9 pF at ff 1.32 V -40 C, which the coupling capacitor could only outweigh with more MIM area than the kit allows in one design (see the note on the coupling area). The NMOS gates carried coupling capacitors of their own until the macro's MIM was held to half a chip's budget (note on the LNA's MIM budget).

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| RFP, RFN | in | RF input from the coil match (200 ohm differential), NMOS gates; biased inside, no DC path allowed outside |
| OUTP, OUTN | out | Output to the VGA coupling capacitors |
| CMO | out | Sensed output common mode |
| CMI | in | PMOS gate bias, joined to CMO at the top level |
| ENA | in | Closes the precharge switches across the four bias resistors |
| PD | in | Power-down, every branch off and every bias line at a rail |
| IB | in | Bias-cell current (20 uA at tt), sunk in the replica |
| VDDA, VSSA | supply | Analog supply |

The layout also labels PGATE_P and PGATE_N in its top cell, so benches can probe them on the extracted netlist. The NMOS gates are RFP and RFN.

## Devices

| Device | Size | Reason |
| --- | --- | --- |
| Input NMOS | 5 x (w=42u ng=4) l=0.13u, 10.5 um fingers, rfmode=1 | 1.8 mA per side at tt; minimum L has the highest Vt in this kit (reverse short-channel effect), which sets the standby leakage |
| Input PMOS | 6 x (w=100u ng=4) l=0.3u, 25 um fingers, rfmode=1 | Vsg of about 0.5 V at the branch current puts the output CM near VDDA/2; L=0.3u for output resistance |
| Replica XMBN | 3 x (w=3.5u) l=0.13u | About 1:30 at tt. One input finger is 10.5 um wide, so the replica cannot be a finger of the same width; its finger was set for 3.7 mA at tt with a third of IB. It takes three fingers because the bias cell gives the LNA three times the current of the other blocks (60 uA at tt, 37 uA at ss_cold), with which the precharge switches charge the match's 2 x 142 pF in about 4 us at ss_cold. It stands at the end of the NMOS input row with its source on the inputs' source bus |
| PMOS gate coupling | 35 x cap_cmim 30u x 30u, 48 pF | Pin to gate at least -0.66 dB extracted at the corners and the cold fast crossing, with neutralisation, and the macro's MIM within half a chip's budget |
| Neutralisation | cap_cmim 12u x 12u, 0.22 pF, PGATE_P to OUTP and PGATE_N to OUTN | About 90% of the model's PMOS Cgd at tt (245 fF); the input impedance keeps a positive real part from 0.1 MHz to 10 GHz at every corner the review of the change tried |
| Bias resistors | rppd 0.5u, four straight 100 um segments in series, 205 kohm | 0.02 nV/rtHz a side (NMOS gate, 4kT Rs^2/Rb) and 0.04 nV/rtHz (PMOS gate, 4kT\|Rs+1/(jwCc)\|^2/Rb) at the pin |
| CM sense resistors | rppd 0.5u x 77u, 40 kohm | 2% of the output conductance |
| Precharge switches | w=8u l=0.13u, both types | Ron of 0.8 kohm at tt and 4 kohm at ss_cold. While ENA is high they short the pins to IB and the PMOS gates to CMI |
| PD clamps | w=0.5u to 1u l=0.13u | IB and the NMOS gates (so the pins) to VSSA, CMI and the PMOS gates to VDDA. The pins' clamps also empty the match's series capacitors in power-down, so every wake-up starts from the same state |
| Antenna ties | w=1u l=0.13u, gate, drain and source on one net | NMOS ties on ENA and PD, PMOS ties on PD_B and ENA_B; their diffusion protects the small gates on those long rails in the kit's antenna rules. ENA and PD come from outside the VDDA domain, so they get no p+ diffusion in the VDDA n-well, which would feed VDDA from them while it is off |

The MIM capacitors have their top plate on the pin and their bottom plate on the gate, since the bottom plate's capacitance to the substrate costs under 0.1 dB at the gate, whereas on the pin it would add to the load on the coil match.

## Gate resistance

The input devices use the kit's RF model (rfmode=1), which adds gate resistance and NQS gate noise. Its fixed gate resistance rgo, 40 ohm for the NMOS and 22 ohm for the PMOS (rgo = rfmode * 40.0 in the kit's parameter file), belongs to each instance and is not divided by the finger count; only the distributed poly term (rshg) falls with ng.

The drawn LNA is simulated from the project's extraction with parallel fingers merged (note on the merged extraction), which writes each input device as m copies of one contacted finger, as Magic extracts it: m=20 for each NMOS side and m=24 for each PMOS side. Every finger is contacted at both ends in the drawing, so rgo once per finger is the drawn device, and the merged netlist carries the same four RF instances that a per-finger extraction would, but in four devices instead of 88. The first drawn LNA ran without the RF model, because 88 RF fingers made the assay overrun (note on the RF model and the CPU time).

Gate resistance per side, from the ngspice operating point (rg of one instance over the parallel count), with an estimate from the drawing (the model's distributed poly term plus one 15 ohm poly contact at each end of every finger, the contact resistance of the kit's Magic extraction rules):

| Gate resistance per side | NMOS | PMOS |
| --- | --- | --- |
| RF model, one instance per 4-finger unit (schematic) | 9.5 ohm | 8.3 ohm |
| RF model, one instance per finger (extracted, simulated) | 3.5 ohm | 5.5 ohm |
| Drawing, distributed poly and contacts | 1.9 ohm | 4.9 ohm |

The RF model also adds a little gate capacitance to a device of one or two fingers (its dlq term), so the pin-to-PMOS-gate loss reads 0.15 dB more per finger than per unit. The noise and loss of both forms, on the extracted LNA with the input devices written either way (`signoff sim signoff/blorx.toml lna noise --corner C --samples 0` at commit 5b0b52c, the unit form from a copy of the netlist):

| Figure | tt, per finger | tt, per unit | ss_hot, per finger | ss_hot, per unit |
| --- | --- | --- | --- | --- |
| LNA bench en_nv (nV/rtHz) | 1.057 | 1.103 | 1.291 | 1.343 |
| noise row, LNA and VGA (nV/rtHz) | 1.067 | 1.114 | 1.311 | 1.363 |
| folded estimate (nV/rtHz) | 1.567 | 1.632 | 1.920 | 1.993 |
| pin to PMOS gate (dB) | -0.288 | -0.142 | -0.204 | -0.091 |

The signed-off figures are those per finger. The unit form bounds them from above, by 0.05 nV/rtHz at ss_hot, well inside the 1.8 nV/rtHz of the noise rows.

## Layout

`layout/blorx_lna.tcl` places the kit's Magic generators and wires them with straight Metal2 stubs onto Metal3 rails. Every signal rail runs to the left edge of the cell, where each signal net that leaves the block has a vertical Metal4 trunk, and a rail takes a via only at its own trunk. The OUTP and OUTN trunks are 2.4 um wide, since they carry the branch current between the NMOS and PMOS rows. Next to the trunks the devices are stacked, from the bottom up:

- the bias and CM sense resistors, each bias resistor four straight 100 um rppd segments joined at alternate ends, as in the schematic, so that LVS merges them;
- the small NMOS devices and the small PMOS devices, each row in its own tap ring (the PMOS row in one n-well), each ending in its antenna ties;
- the input NMOS, units of 4 fingers in the order A B B A A B B A A B (A is the RFP side), with a dummy finger on VSSA at each end and the three fingers of the replica XMBN after the last dummy, inside a p-tap guard ring;
- the input PMOS, units of 4 fingers in the order A B B A A B B A A B B A with a dummy on VDDA at each end, inside an n-tap guard ring.

The input units take their sources on the even strips and their drains on the odd ones, over three Metal3 buses that cross the row: the source bus from 0.06 to 0.52 of the finger width, and a drain bus for each side above it, 0.18 of the width each. Both gate straps of every unit are wired, so each finger is fed from both ends.

VDDA and VSSA come in on ten vertical Metal4 straps, 4 um wide at a 6 um pitch, over both input rows and the small-device rows. They are the block's supply pins, on which the top level lands its grid. VDDA and VSSA alternate over the NMOS row, which is fed at 70, 82 and 94 um, and VDDA alone takes the rest of the PMOS row. Each strap drops a Via3 array onto every supply rail of its net that it crosses, so each source bus is fed at several points along its length, and every supply rail reaches the tap ring ties on the left.

The MIM array stands to the right: 7 rows of 30 um units in 10 columns, each column on one gate net, the RFP and RFN columns in the order A B B A A B B A A B, which puts both centroids within a tenth of a column of the middle. The two neutralisation capacitors stand at its left end. Its rails run below and above the device stack. The array holds 63,300 um2 of MIM.

Every port and the two PMOS gate nets are labelled, the signal nets on their trunks and VDDA and VSSA on one strap each. `make layout` writes `build/layout/blorx_lna.gds` and adds EXTBlock over the rppd bodies, which Magic leaves out. The cell is 0.150 mm2, most of it the MIM array.

![LNA layout](../plots/lna_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_lna.gds doc/plots/lna_layout.png`.

## Supply paths

The largest LNA current of any corner or crossing is at ff, 1.32 V, 125 C: 6.72 mA from the lna bench. Each input row carries all of it, the NMOS row from VSSA and the PMOS row from VDDA. The replica's 0.10 mA comes from the bias cell and returns on the NMOS source bus, and the small devices carry microamperes. `tools/lna_supply.py` reads the GDS, counts the cuts of every via level in the path and computes each segment at 125 C (the technology LEF's sheet and cut resistances times 1.35), from the straps to the farthest finger source. The table below is its output, from `make supply-rerun` on the GDS of this revision. A segment's current is the largest that any one copy of it carries: the strap serving most of the row, a source strip between two fingers.

VSSA, sg13_lv_nmos row: 6.72 mA over 40 fingers, fed by 3 straps

| Segment | Current (mA) | Narrowest | Density | Limit | R at 125 C (ohm) | Drop (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| Via3, strap to source bus | 2.612 | 80 cuts | 0.033 | 0.4 | 0.338 | 0.882 |
| Metal3 source bus, strap edge to row end | 1.119 | 4.83 um | 0.232 | 2 | 0.086 | 0.097 |
| Via2, bus to source strip | 0.336 | 12 cuts | 0.028 | 0.4 | 2.250 | 0.756 |
| Via1 along the strip | 0.336 | 25 cuts | 0.013 | 0.4 | 1.080 | 0.363 |
| Metal1 and Metal2 strip beyond the bus | 0.161 | 0.26 and 0.2 um | 0.351 | 1 | 0.880 | 0.142 |
| contacts along the strip | 0.336 | 31 cuts |  |  | 0.958 | 0.322 |
| total, strap to the farthest finger source | | | | | | 2.561 |

VDDA, sg13_lv_pmos row: 6.72 mA over 48 fingers, fed by 7 straps

| Segment | Current (mA) | Narrowest | Density | Limit | R at 125 C (ohm) | Drop (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| Via3, strap to source bus | 1.347 | 192 cuts | 0.007 | 0.4 | 0.141 | 0.189 |
| Metal3 source bus, strap edge to row end | 0.449 | 11.50 um | 0.039 | 2 | 0.024 | 0.011 |
| Via2, bus to source strip | 0.280 | 28 cuts | 0.010 | 0.4 | 0.964 | 0.270 |
| Via1 along the strip | 0.280 | 60 cuts | 0.005 | 0.4 | 0.450 | 0.126 |
| Metal1 and Metal2 strip beyond the bus | 0.134 | 0.26 and 0.2 um | 0.292 | 1 | 2.094 | 0.281 |
| contacts along the strip | 0.280 | 73 cuts |  |  | 0.407 | 0.114 |
| total, strap to the farthest finger source | | | | | | 0.992 |

Replica source to the farthest NMOS finger source: at most 1.679 mV

The block's own paths drop at most 2.6 mV, within the 5 mV that a block may take of the 10 mV from the macro's pin, and every layer and via stays under 40% of its current limit, the Metal1 strips (0.35 mA/um against 1 mA/um) being the closest. The straps are counted as equipotential, since the top level lands its grid along their whole length. A strap carries at most 2.6 mA, 0.65 mA/um of its 4 um, but fed from one end its 139 um would add about 6 mV, which the top level must avoid. The replica's source sits on the NMOS source bus, 1.7 mV at most from the farthest NMOS finger source, so a drop along the supply shifts headroom and not the bias current.

The outputs carry the branch current as well, from the NMOS drains to the PMOS drains through the drain buses and the 2.4 um OUTP and OUTN trunks. From the drawing (about 68 um of 1.89 um Metal3 on the NMOS row and of 4.5 um Metal3 on the PMOS row counted from the trunk with the distributed part at half weight, 12 and 36 Via3 cuts at the trunk, 36 um of trunk between the rows), each output path is about 12 ohm at 125 C: 41 mV at ff, 1.32 V, 125 C (3.36 mA a side) and 22 mV at ss_hot, shared between the NMOS and PMOS drains. It takes that much from the headroom of the input devices, whose margins are 0.27 V or more at every corner, and it does not move the gain, since 12 ohm is small against the output resistance. The densities are 1.77 mA/um on the NMOS drain bus, 1.4 mA/um on the trunk and 0.28 mA a cut at the trunk's Via3, under the limits. This estimate is made by hand from the script's geometry and was not simulated.

signoff checks neither current density nor drop, and the capacitance-only extraction cannot see them. As the check that stands in, `make supply-rerun` moves the input devices' sources behind the table's resistances (straps to bus, which the replica shares, and bus to finger) in a copy of the extracted netlist and runs the lna bench on it at ff_hot, beside the bench on the capacitance-only netlist:

| Netlist at ff, 1.32 V, 125 C | idd_ma | en_nv (nV/rtHz) | gain_db | vds_n_margin (V) |
| --- | --- | --- | --- | --- |
| extracted, capacitance only | 6.7205 | 1.1222 | 26.976 | 0.518 |
| extracted, with the drawn supply paths at 125 C | 6.5999 | 1.1262 | 26.958 | 0.519 |

These are from `make supply-rerun` on a fresh clone of commit 11e0181. The current falls by 1.8% and the noise rises by 0.004 nV/rtHz, within the 2% and 0.01 nV/rtHz allowed. The lumped resistances put every finger at the drop of the farthest one, so the current falls less in the drawing. With the first drawn LNA's 1.2 um Metal4 trunks the same comparison had given 4.09 mA against 6.72 mA.

## Results

The bench `tb/lna.spice` drives the pins from a 21 MHz source with 100 ohm in each leg and loads each output with 1.5 pF to VSSA. IB comes from `blorx_bias` on its own supply, so idd_ma counts the LNA alone, and PD drives both cells. The leg resistors carry noisy=0, and en_nv is the output noise over the pin-to-output gain. The CM loop is measured by Middlebrook double injection at the 0 V source between CMO and CMI, once with ENA low and once with ENA high. Power-down is a second operating point with PD at VDDA.

The headroom figures come from one replica unit of each input device in the bench, whose terminals follow NGATE_P or PGATE_P, OUTN and VDDA through unity-gain VCVS, because the extracted devices are renumbered. At tt, ss_cold and ff_hot the replica gave exactly the |Vds| - Vdsat of XMNP and XMPP read by @ probes on the schematic.

Under `signoff/blorx_lna.toml`, which lists only blorx_lna, signoff inlines the bench's own copy of `ip/blorx_bias.spice`, so the bias cell stays a schematic there.

The signed-off figures, with the RF model on the merged extraction, are from `signoff run signoff/blorx_lna.toml` in the CI run of commit 11e0181 (bias cell from its schematic, as the bench includes it). The pin-to-NMOS-gate figure is 0 dB at every corner, since the NMOS gates are the pins. At ff, 1.32 V, -40 C, the worst crossing for the coupling, the PMOS gate loses 0.66 dB (row lna_pin_to_pgate_crossings of the same run).

| Corner | idd_ma | gain_db | pin_to_pgate_db | en_nv | vds_n_margin | vds_p_margin | cm_pm_deg | idd_pd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.721 | 27.420 | -0.431 | 1.050 | 0.419 | 0.449 | 95.7 | 0.027 |
| ss_cold | 2.082 | 28.240 | -0.285 | 1.012 | 0.313 | 0.522 | 94.9 | 0.000 |
| ss_hot | 3.665 | 25.678 | -0.293 | 1.284 | 0.271 | 0.418 | 97.1 | 0.187 |
| ff_hot | 6.721 | 26.976 | -0.600 | 1.122 | 0.518 | 0.351 | 96.3 | 5.467 |

The tables that follow are from the first drawn LNA, with the NMOS gates coupled through MIM, before the RF model came back and before the extraction merged its fingers, and are kept for comparison.

### Schematic, without the RF model

From `signoff sim signoff/blorx.toml lna --corner CORNER --samples 0`, with `--at vdd=V --at temp=T` for the crossings.

| Corner | idd_ma | ib_ua | gain_db | pin_to_ngate_db | pin_to_pgate_db | en_nv | vds_n_margin | vds_p_margin | cm_pm_deg | cm_pm_ena_deg | idd_pd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.723 | 20.349 | 27.297 | -0.399 | -0.282 | 1.007 | 0.419 | 0.449 | 95.7 | 96.8 | 0.027 |
| ss_cold | 2.082 | 12.260 | 28.152 | -0.394 | -0.187 | 0.974 | 0.313 | 0.522 | 94.9 | 96.8 | 0.000 |
| ss_hot | 3.649 | 22.693 | 25.595 | -0.296 | -0.173 | 1.238 | 0.272 | 0.418 | 97.1 | 97.9 | 0.187 |
| ff_hot | 6.721 | 34.797 | 26.833 | -0.420 | -0.394 | 1.070 | 0.518 | 0.351 | 96.3 | 97.2 | 5.469 |
| ff 1.08 V 125 C | 5.396 | 31.619 | 25.522 | -0.378 | -0.368 | 1.117 | 0.310 | 0.337 | 97.2 | 98.0 | 4.757 |
| ff 1.08 V -40 C | 3.147 | 17.691 | 27.694 | -0.488 | -0.425 | 0.880 | 0.362 | 0.437 | 95.2 | 96.7 | 0.005 |
| ff 1.32 V -40 C | 4.083 | 19.980 | 28.890 | -0.536 | -0.458 | 0.833 | 0.577 | 0.446 | 94.7 | 96.4 | 0.007 |
| ss 1.32 V -40 C | 2.842 | 14.260 | 29.455 | -0.442 | -0.192 | 0.911 | 0.528 | 0.532 | 94.4 | 96.0 | 0.000 |
| ss 1.32 V 125 C | 4.744 | 25.481 | 27.027 | -0.335 | -0.175 | 1.174 | 0.478 | 0.433 | 96.1 | 97.0 | 0.215 |
| tt 1.08 V -40 C | 2.536 | 14.713 | 27.675 | -0.425 | -0.292 | 0.936 | 0.335 | 0.480 | 95.1 | 96.7 | 0.001 |
| tt 1.08 V 125 C | 4.429 | 26.693 | 25.367 | -0.326 | -0.258 | 1.181 | 0.289 | 0.377 | 97.2 | 98.0 | 1.303 |
| tt 1.32 V 125 C | 5.645 | 29.653 | 26.748 | -0.366 | -0.272 | 1.125 | 0.496 | 0.392 | 96.3 | 97.2 | 1.498 |

### Extracted layout, per finger, without the RF model

From `signoff sim signoff/blorx_lna.toml lna --corner CORNER --samples 0` on the netlist that `signoff extract signoff/blorx_lna.toml` then wrote (one device per finger), and for the last two rows `signoff sim signoff/blorx_lna.toml lna --corner ff_hot --at vdd=1.08,1.32 --at temp=-40 --samples 0`.

| Corner | idd_ma | gain_db | pin_to_ngate_db | pin_to_pgate_db | en_nv | vds_n_margin | vds_p_margin | cm_pm_deg | idd_pd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.723 | 27.189 | -0.527 | -0.269 | 1.018 | 0.419 | 0.449 | 95.7 | 0.027 |
| ss_cold | 2.082 | 28.011 | -0.508 | -0.175 | 0.985 | 0.313 | 0.522 | 95.0 | 0.000 |
| ss_hot | 3.649 | 25.485 | -0.410 | -0.189 | 1.251 | 0.272 | 0.418 | 97.1 | 0.187 |
| ff_hot | 6.722 | 26.735 | -0.563 | -0.377 | 1.083 | 0.518 | 0.351 | 96.3 | 5.467 |
| ff 1.08 V -40 C | 3.147 | 27.591 | -0.623 | -0.388 | 0.891 | 0.362 | 0.437 | 95.3 | 0.005 |
| ff 1.32 V -40 C | 4.083 | 28.791 | -0.681 | -0.400 | 0.843 | 0.577 | 0.446 | 94.7 | 0.007 |

`signoff run signoff/blorx_lna.toml` ends SIGNOFF PASS in the CI run of 8e4bc22: no DRC error, an LVS match, and the lna_noise row met at the four corners on the merged extraction with the RF model (en_nv 1.057, 1.018, 1.291 and 1.131 nV/rtHz at tt, ss_cold, ss_hot and ff_hot, against at most 1.8). The planted fault `tests/faults/lna_missing_pmos_unit.patch` leaves one PMOS unit out of the script, and LVS reports XMPP at W=500 against W=600.

The CM loop has a single dominant pole at the PMOS gates (205 kohm with the coupling capacitance) and a DC loop gain of 18 to 23 dB. On the schematic it crosses unity at 82 kHz at tt (53 to 125 kHz over the runs above) with ENA low, and at 490 kHz (320 to 750 kHz) with ENA high.

## Extraction and CPU time

Magic's extraction of the LNA holds 111 MOS instances (88 input fingers, 4 dummies and the 19 small devices), 194 cap_cmim units, 18 rppd segments and 4.3 pF of wiring capacitance. The merged extraction that the benches simulate (note on the merged extraction) holds 25 MOS instances, the four input devices among them with m=20 and m=24, and 4.08 pF of wiring, having dropped 0.22 pF on the floating rppd bodies. The schematic has 23 MOS instances.

With the first drawn LNA, one device per finger and no RF model, the chain's assay took 854 CPU-seconds at tt against 489 with the LNA schematic, and with the RF model on every finger it did not finish in 30 minutes (note on the RF model and the CPU time). With every block drawn and merged, and the RF model on, the assay took 435 CPU-seconds at tt and 482 at most in the CI run of 8e4bc22. With the NMOS gates on the pins, the assay at tt took 891 CPU-seconds against 888 for the previous LNA (commit 420f806), both run at once on a machine shared with five other simulations, so the change leaves the assay's CPU time where it was.

## Open points

- The standby current of the chain at ff_hot is 9.16 uA of the 10 uA allowed (CI run of 8e4bc22, every block extracted), of which the LNA's input devices leak about 5.5 uA. The 10.5 um input fingers leak more than the first cut's 3 um fingers, whose narrow-width effect raised their threshold.
- The replica ratio is set by simulation, not by geometry, so the LNA current follows the narrow-width effect across corners (3.67 mA at ss_hot, 6.72 mA at ff_hot from the bias cell).
- The PMOS coupling leans on neutralisation of about three quarters of the PMOS Cgd. A real Cgd more than a quarter below the model's would over-neutralise the PMOS gates.
- The noise is signed off with one RF instance per drawn finger. One instance per 4-finger unit reads 0.05 nV/rtHz higher at ss_hot (see Gate resistance).
