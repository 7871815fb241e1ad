# Mixer

The mixer is a tail-less double-balanced Gilbert cell. The VGA outputs reach the two NMOS transconductors through 4 pF MIM capacitors, and each gate is biased through 50 kohm of rppd from VB, the diode of the IB mirror, so the transconductor current is 20 times the bias-cell current. That current follows the constant-gm bias cell from 12 uA at ss_cold to 35 uA at ff_hot, so the block is sized to keep every saturated device in saturation at the top of that range and at 1.08 V. The transconductor sources sit on VSSA. An NMOS switching quad on their drains is driven from LOP and LON through PD-gated buffers (NOR of the LO and PD), so in power-down the quad gates sit at VSSA and a running LO draws no charge from VDDA. While ENA is high both buffers are held high, so both pairs of the quad conduct, each transconductor's current splits evenly between IFP and IFN, and nothing of a transmitter burst reaches the IF. Both buffers are the same AND-OR-invert gate fed from one ENA inverter, so the two LO phases keep equal delays and each ENA edge turns a pair on before the other turns off.

PMOS current sources load IFP and IFN. Their gate line CMI is driven by the CMFB amplifier output CMO, and the two are joined at the top level so that the loops bench can break the loop at that joint. Two 60 kohm rppd resistors across the outputs sense the common mode, and the amplifier compares it with 0.58 VDDA from an rppd divider that PD switches off. The amplifier is an NMOS pair with split tails at 2 times IB each, and its diode load XMD is one unit of the PMOS loads, so the loop is balanced when the loads carry the transconductor current. A 5 pF MIM capacitor across IFP and IFN sets the IF pole near 3 MHz together with the external load of 3 pF per side and 50 kohm differential.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| INP, INN | in | VGA outputs, DC near 0.3 V |
| LOP, LON | in | 20 MHz LO, 0 to VDDA |
| IFP, IFN | out | 1 MHz IF to the ADC driver |
| CMO | out | CMFB amplifier output |
| CMI | in | PMOS load gates, joined to CMO at the top level |
| PD | in | Power-down |
| ENA | in | Isolation, high while the transmitter fires and at wake-up; holds both quad pairs on |
| IB | in | Reference current from IB_MIX of the bias cell, 20 uA at tt, 12 to 35 uA over the corners |
| VDDA, VSSA | supply | Analog supply |

## Devices

| Device | Size | Reason |
| --- | --- | --- |
| XRIB | rppd 7.5 kohm, IB pin to VB | Lifts the IB pin by 0.15 V, above the 0.3 V floor of the bias interface at ff_hot |
| XMB | 4 x (2u/0.5u) | IB diode, 5 uA per unit |
| XM1, XM2 | 80 x (2u/0.5u) | 20 times IB, 0.43 mA at tt; L = 0.5u for output resistance |
| XS1 to XS4 | 13u/0.13u, 2 fingers | Keeps 0.1 V of margin on the transconductor at 1.08 V and 125 C, also with ss devices and bcs resistors, and still partly cascodes the transconductor (8u until the review of the change found 0.097 V there). Two fingers for the common centroid of the quad, and 13u rather than 12u because the narrower fingers have a higher threshold |
| XML1, XML2 | 10 x (60u/0.4u, 6 fingers) | Low current density, so the diode Vsg leaves room for the CMFB pair and tail at 1.08 V (40u until XMCB was found with 0.098 V at fs, 1.08 V, 125 C) |
| XMD | 60u/0.4u, 6 fingers | One load unit |
| XCP, XCN | 4 x (25.72u x 25.72u) MIM, 4 pF | Coupling from the VGA; 0.2 us with the bias resistor. Units of at most 30 um, sized with the model's perimeter term to within 0.03% of the former 51.5 um square |
| XCIF | 4 x (28.98u x 28.98u) MIM, 5 pF | IF pole near 3 MHz; units of at most 30 um, within 0.03% of the former two 41 um squares |
| XRSP, XRSN | rppd 60 kohm | CM sense, light load on the IF |
| XRR1, XRR2 | rppd 0.5u x 64.5u and 0.5u x 89.5u | REF at 0.58 VDDA |
| XMTA, XMTB | 8 x (2u/0.5u) | Split CMFB tail, 2 times IB each, equal to the diode current |
| XMCA, XMCB | 40u/0.5u, 4 fingers | Weak inversion, low Vgs for the tail at ss_cold |
| XRDG | rppd 7 kohm between the pair sources | Sets the loop transconductance without using headroom |

Fingers are 10 um wide or less, because the lv models give wider single fingers a shifted threshold.

The loads and the diode went from 40u to 60u units because XMCB kept only 0.098 V of |Vds| - Vdsat at fs, 1.08 V, 125 C with bcs passives over 8 mismatch samples. Only the diode's Vsg moves XMCB without moving the tails, and the diode sets the load current through the 1:10 mirror, so both grew together (note "Mixer: CMFB pair headroom at fs, 1.08 V, 125 C").

## Layout

`layout/blorx_mixer.tcl` places the kit's Magic generators and wires them as the LNA does, with straight Metal2 stubs onto Metal3 rails that run to Metal4 trunks at the left of the cell. From the bottom up:

- a band of the eight rppd resistors, each one straight bar, beside the MIM array. The array has three columns of four units: XCP (INP over GP), XCIF (IFP over IFN) and XCN (INN over GN), the IF column between the input columns. Bottom plates drop on Metal5 to the rails below the band and top plates rise on TopMetal1 to the rails above it, and nothing else uses Metal5 or TopMetal1;
- the transconductors in two rows of ten 8-finger units, A B B A A B B A A B and B A A B B A A B B A (A is XM1), so that both have their centroid at the middle of the two rows;
- the quad as S1 S2 S3 S4 S4 S3 S2 S1, each switch two 6.5 um fingers mirrored about the middle. Each LO phase, each transconductor drain and each IF output then has its centroid at the middle;
- the CMFB tails around the IB diode, 4-finger units in the order XMTA XMTB XMB XMTB XMTA, so the tails match each other and the diode that mirrors IB;
- the CMFB pair as 2-finger units A B B A (A is XMCA);
- the small NMOS and small PMOS rows (power-down logic, ENA inverter and both LO buffers), one finger each. The LA and LB stacks are the same devices in the same order, with their rails side by side;
- the loads in two rows of 6-finger units, A B B A A M B B A A B and its reverse (A is XML1), where M is half of the diode XMD, so that both loads and the diode have their centroid at the middle of the two rows.

Every matched row has a dummy finger at each end with all four terminals on its supply, and every row has its own tap ring, tied to VSSA or VDDA inside the block (each PMOS row in an n-well, the two load rows in one). The Metal3 buses over a row are ordered so that each net of a pair has the same kind of neighbour, and the second row of a pair has them mirrored.

The trunks of the ports run down to the bottom edge, where each port is labelled, in the order INP INN IB PD ENA CMI IFP IFN CMO VSSA LOP LON VDDA. The LO pins run between the supplies, because LO coupled into an input mixes down to an IF offset (note "Mixer layout: LO coupling in the trunks"). Inner trunks share columns where their heights allow. LA and LB run from the buffers to the quad as a pair of trunks on the right of the short rows, with their rails offset by one trunk pitch so that both have one length. Every net of a transistor is labelled in the top cell, so the merged extraction names each device after the schematic. The cell is 151.5 um wide and 374.9 um high (56,806 um2), of which the resistor band and the MIM array with their rails take the lowest 183 um. It holds 8,652 um2 of MIM.

![Mixer layout](../plots/mixer_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_mixer.gds doc/plots/mixer_layout.png`.

`signoff run signoff/blorx_mixer.toml` ends SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match, and mixer_conversion met at the four corners on the extracted netlist. The DRC findings on the way are in the note "Mixer layout: DRC findings".

### Extraction

`layout/extract.py` gives 59 devices: 36 transistors named after the schematic, three merged groups of shorted dummies, 8 rppd bars and 12 cap_cmim units, with 374 wiring capacitors (1,909 fF kept, 77 fF on the floating rppd bodies dropped). The pairs of nets load alike:

| Net pair | Wiring capacitance (fF) |
| --- | --- |
| LA, LB | 45.7, 47.6 |
| IFP, IFN | 280.4, 285.6 |
| GP, GN | 167.9, 168.9 |
| DA, DB | 92.1, 93.7 |
| INP, INN | 64.8, 68.0 |

The 5 fF more on IFN is mostly the bottom plate of XCIF.

### Block bench, schematic and extracted

From `signoff sim signoff/blorx.toml mixer --corner tt,ss_cold,ss_hot,ff_hot --samples 0` (schematic) and the same command on a copy of that configuration with the mixer's layout key set (extracted). The bias cell is drawn and extracted in both.

| Corner | conv_gain_db, schematic | conv_gain_db, extracted | cm_pm_deg, schematic | cm_pm_deg, extracted | lo_overshoot_mv, schematic | lo_overshoot_mv, extracted | if_offset_mv, extracted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.08 | 23.16 | 76.8 | 70.6 | 8.8 | 5.5 | -0.09 |
| ss_cold | 24.45 | 24.32 | 71.5 | 65.2 | 14.7 | 8.4 | -0.15 |
| ss_hot | 22.55 | 22.50 | 75.3 | 69.3 | 11.2 | 6.5 | -0.06 |
| ff_hot | 20.22 | 20.45 | 84.9 | 79.5 | 7.0 | 3.8 | -0.05 |

The operating point is the same on both netlists, so vds_margin is too (0.221, 0.125, 0.139 and 0.285 V). The wiring on CMI and CMO takes about 6 degrees from the CMFB margin. LA and LB carry more capacitance than on the schematic, which lowers the kick from the NOR stage. The analysis time of the bench in ngspice was 30 to 34 s on the schematic and 25 to 31 s extracted over the four corners (machine shared), so the merged netlist costs nothing measurable.

Over 8 mismatch samples at tt (`--corner tt --samples 8`) the IF offset has a standard deviation of 10.8 mV on the schematic and 14.4 mV extracted. The extracted netlist holds other instances (merged fingers, dummies), so its samples are other draws, and 8 samples do not separate the two.

### Chain with the mixer extracted

The chain runs used a copy of `signoff/blorx.toml` (and of `tools/crossings.toml` for the crossings) with the mixer's layout key set, against the configurations themselves, with the LNA and the bias cell extracted in both and each bench run alone.

| Bench and corner | Figure | Mixer schematic | Mixer extracted |
| --- | --- | --- | --- |
| mixer, four corners | conv_gain_db, lowest (ff_hot) | 20.22 | 20.45 |
| mixer, four corners | lo_overshoot_mv, highest (ss_cold) | 14.7 | 8.4 |
| gain, ss_hot (1.08 V, 125 C) | gain_db | 64.29 | 64.16 |
| gain, ff_hot at 1.08 V, 125 C | gain_db | 62.34 | 62.32 |
| loops, ss_cold | mixer_cm_pm_deg | 71.4 | 64.6 |
| loops, ff_hot | mixer_cm_pm_deg | 84.4 | 78.3 |
| headroom, fs 1.08 V 125 C bcs, 8 samples | mixer_margin, lowest | 0.133 | 0.133 |
| headroom, ss 1.08 V 125 C bcs, 8 samples | mixer_margin, lowest | 0.102 | 0.107 |
| headroom, ff 1.08 V 125 C, 8 samples | mixer_margin, lowest | 0.179 | 0.178 |
| headroom, sf 1.08 V 125 C bcs, 8 samples | mixer_margin, lowest | 0.129 | 0.134 |
| standby, ff_hot | idd_ua | 9.175 | 9.166 |

## Results

The bench tb/mixer.spice drives INP-INN with 1 mV peak at 21 MHz and 0.3 V DC through 4 kohm in each leg, runs the LO from 50 ohm with 1 ns edges and loads the IF as the ADC driver does. IB comes from a `blorx_bias` instance on its own supply source, so `idd_ma` and `idd_pd_ua` hold the mixer alone, and PD drives both. The operating point, the loop and the noise are taken with the LO static (LON high, one switch pair on).

| Figure | Meaning |
| --- | --- |
| vds_margin | lowest \|Vds\| - Vdsat over XM1, XM2, XML1, XML2, XMCA, XMCB, XMTA, XMTB at the operating point |
| cm_pm_deg | CMFB loop phase margin, Tian double injection at the CMO-CMI joint |
| conv_gain_db | 1 MHz DFT amplitude at the IF over the 21 MHz DFT amplitude at the input, 3 to 4 us |
| if_offset_mv | mean of v(IFP) - v(IFN) over the same 1 us, one whole IF period, LO running |
| lo_peak_v, lo_overshoot_mv | highest LA or LB voltage in a 150 ns run with a 50 ps step, and its excess over VDDA |
| idd_ma, idd_pd_ua | mixer supply current, receiving and in power-down with the LO running |
| en_nv | .noise estimate referred to INP-INN, LO static |

The figures below are from the schematic with the 8 um quad, before it was widened to 12 um, made by `signoff sim signoff/blorx.toml mixer ARGS --samples 0` with the arguments of each corner listed under Runs. The figures with the 12 um quad are in the note on crossed corners and in the datasheet. Those of the drawn block, with the two-finger 13 um quad and the 60u loads, are under Layout. The chain figures come from the `gain` and `loops` benches with the same arguments.

| Corner | conv_gain_db | vds_margin (V) | cm_pm_deg | lo_overshoot_mv | idd_ma | vif_cm (V) | IB (uA) | idd_pd_ua | en_nv, estimate |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.1 | 0.227 | 70 | 8 | 0.97 | 0.66 | 20.3 | 0.00633 | 5.2 |
| ss_cold | 24.7 | 0.130 | 66 | 15 | 0.51 | 0.58 | 12.3 | 0.000279 | 4.8 |
| ss_hot | 22.9 | 0.137 | 70 | 10 | 0.98 | 0.60 | 22.6 | 0.0602 | 6.4 |
| ff_hot | 21.7 | 0.251 | 77 | 7 | 1.74 | 0.76 | 34.6 | 1.02 | 6.0 |
| ff 1.08 V 125 C | 22.0 | 0.149 | 74 | 6 | 1.46 | 0.62 | 31.5 | 0.941 | 6.2 |
| ff 1.08 V -40 C | 24.6 | 0.200 | 69 | 7 | 0.83 | 0.59 | 17.7 | 0.00141 | 4.6 |
| ff 1.32 V -40 C | 23.8 | 0.318 | 73 | 6 | 1.05 | 0.73 | 20.0 | 0.00178 | 4.4 |
| ss 1.32 V -40 C | 25.1 | 0.243 | 69 | 9 | 0.69 | 0.71 | 14.3 | 0.000267 | 4.5 |
| ss 1.32 V 125 C | 23.0 | 0.258 | 72 | 9 | 1.22 | 0.73 | 25.4 | 0.0643 | 6.1 |
| tt 1.08 V -40 C | 24.9 | 0.165 | 67 | 9 | 0.65 | 0.59 | 14.8 | 0.000413 | 4.7 |
| tt 1.08 V 125 C | 22.6 | 0.148 | 72 | 8 | 1.20 | 0.61 | 26.6 | 0.268 | 6.3 |
| tt 1.32 V 125 C | 22.4 | 0.252 | 75 | 8 | 1.45 | 0.74 | 29.5 | 0.29 | 6.0 |

if_offset_mv is below 0.001 mV in magnitude at every corner without mismatch. Over 8 fixed-seed mismatch samples at tt it ran from -7.6 to 29.1 mV (-7.6, -4.1, 4.5, 5.7, 8.5, 9.4, 16.6 and 29.1 mV), with `signoff sim signoff/blorx.toml mixer --corner tt --samples 8` and a temporary stretch row on `mixer.if_offset_mv`. The configuration now holds that row (if_offset, its sigma), and the datasheet gives the figure of the CI run. The loads set most of it, because a load current error flows into the whole IF output resistance. vds_margin stayed between 0.222 and 0.240 V over the same samples.

Chain conversion gain and the phase margin of the mixer CMFB loop in the chain:

| Corner | gain.gain_db | loops.mixer_cm_pm_deg |
| --- | --- | --- |
| tt | 68.7 | 70 |
| ss_cold | 69.5 | 66 |
| ss_hot | 65.9 | 69 |
| ff_hot | 66.2 | 76 |
| ff 1.08 V 125 C | 64.8 | 73 |
| ff 1.08 V -40 C | 69.0 | 68 |
| ff 1.32 V -40 C | 70.0 | 72 |
| ss 1.32 V -40 C | 71.9 | 68 |
| ss 1.32 V 125 C | 68.0 | 72 |
| tt 1.08 V -40 C | 69.3 | 67 |
| tt 1.08 V 125 C | 65.4 | 71 |
| tt 1.32 V 125 C | 67.0 | 74 |

## Runs

| Corner | Arguments after the bench name |
| --- | --- |
| tt | `--corner tt` |
| ss_cold | `--corner ss_cold` |
| ss_hot | `--corner ss_hot` |
| ff_hot | `--corner ff_hot` |
| ff 1.08 V 125 C | `--corner ff_hot --at vdd=1.08` |
| ff 1.08 V -40 C | `--corner ff_hot --at vdd=1.08 --at temp=-40` |
| ff 1.32 V -40 C | `--corner ff_hot --at temp=-40` |
| ss 1.32 V -40 C | `--corner ss_cold --at vdd=1.32` |
| ss 1.32 V 125 C | `--corner ss_hot --at vdd=1.32` |
| tt 1.08 V -40 C | `--corner tt --at vdd=1.08 --at temp=-40` |
| tt 1.08 V 125 C | `--corner tt --at vdd=1.08 --at temp=125` |
| tt 1.32 V 125 C | `--corner tt --at vdd=1.32 --at temp=125` |
