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
| VDDA, VSSA | supply | Analog supply, pins on the Metal4 straps over the rows |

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
| XTIELOP, XTIELON, XTIEENA, XTIEPD | 2 x (1u/0.13u) NMOS each, gate, drain and source on LOP, LON, ENA or PD, bulk on VSSA | Antenna protection of the pin nets that reach only gates, one on each rail of each logic row, n+ in the substrate |

Fingers are 10 um wide or less, because the lv models give wider single fingers a shifted threshold.

The loads and the diode went from 40u to 60u units because XMCB kept only 0.098 V of |Vds| - Vdsat at fs, 1.08 V, 125 C with bcs passives over 8 mismatch samples. Only the diode's Vsg moves XMCB without moving the tails, and the diode sets the load current through the 1:10 mirror, so both grew together (note "Mixer: CMFB pair headroom at fs, 1.08 V, 125 C").

## Layout

`layout/blorx_mixer.tcl` places the kit's Magic generators and wires them as the LNA does, with straight Metal2 stubs onto Metal3 rails that run to Metal4 trunks at the left of the cell. The supply rails run instead to Metal4 straps over the rows, which are the VDDA and VSSA pins (see Supply paths). From the bottom up:

- a band of the eight rppd resistors, each one straight bar, beside the MIM array. The array has three columns of four units: XCP (INP over GP), XCIF (IFP over IFN) and XCN (INN over GN), the IF column between the input columns. Bottom plates drop on Metal5 to the rails below the band and top plates rise on TopMetal1 to the rails above it, and nothing else uses Metal5 or TopMetal1;
- the transconductors in two rows of ten 8-finger units, A B B A A B B A A B and B A A B B A A B B A (A is XM1), so that both have their centroid at the middle of the two rows;
- the quad as S1 S2 S3 S4 S4 S3 S2 S1, each switch two 6.5 um fingers mirrored about the middle. Each LO phase, each transconductor drain and each IF output then has its centroid at the middle;
- the CMFB tails around the IB diode, 4-finger units in the order XMTA XMTB XMB XMTB XMTA, so the tails match each other and the diode that mirrors IB;
- the CMFB pair as 2-finger units A B B A (A is XMCA);
- the small NMOS and small PMOS rows (power-down logic, ENA inverter and both LO buffers), one finger each. The LA and LB stacks are the same devices in the same order, with their rails side by side. The NMOS row ends with the antenna ties of its PD, ENA, LOP and LON rails, and those of the PMOS row stand right of it, outside its n-well, in a tap ring of their own;
- the loads in two rows of 6-finger units, A B B A A M B B A A B and its reverse (A is XML1), where M is half of the diode XMD, so that both loads and the diode have their centroid at the middle of the two rows.

Every matched row has a dummy finger at each end with all four terminals on its supply, and every row has its own tap ring, tied to VSSA or VDDA inside the block (each PMOS row in an n-well, the two load rows in one). The Metal3 buses over a row are ordered so that each net of a pair has the same kind of neighbour, and the second row of a pair has them mirrored.

The trunks of the signal ports run down to the bottom edge, where each port is labelled, in the order INP INN IB PD ENA CMI IFP IFN CMO, VSSA, LOP LON, VDDA. The VSSA and VDDA trunks are no longer pins. They stay beside the LO trunks as shields, because LO coupled into an input mixes down to an IF offset (note "Mixer layout: LO coupling in the trunks"). The VSSA trunk joins only the rails of the resistor band, and the VDDA trunk only the top rail of the loads, so neither carries current. Inner trunks share columns where their heights allow. LA and LB run from the buffers to the quad as a pair of trunks on the right of the short rows, with their rails offset by one trunk pitch so that both have one length. Every net of a transistor is labelled in the top cell, so the merged extraction names each device after the schematic. The cell is 151.5 um wide and 374.9 um high (56,806 um2), of which the resistor band and the MIM array with their rails take the lowest 183 um. It holds 8,652 um2 of MIM.

![Mixer layout](../plots/mixer_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_mixer.gds doc/plots/mixer_layout.png`.

`signoff run signoff/blorx_mixer.toml` ends SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match, and mixer_conversion met at the four corners on the extracted netlist. The DRC findings on the way are in the note "Mixer layout: DRC findings".

### Extraction

`layout/extract.py` gives 63 devices: 40 transistors named after the schematic (the two ties of each net merged into one), three merged groups of shorted dummies, 8 rppd bars and 12 cap_cmim units, with 371 wiring capacitors (1,991 fF kept, 77 fF on the floating rppd bodies dropped). The supply straps added about 80 fF, spread evenly over the pairs, because every strap crosses all the buses of a row. The pairs of nets load alike:

| Net pair | Wiring capacitance (fF) |
| --- | --- |
| LA, LB | 48.9, 50.7 |
| IFP, IFN | 287.8, 291.9 |
| GP, GN | 173.8, 174.9 |
| DA, DB | 97.2, 98.8 |
| INP, INN | 65.5, 68.8 |
| LOP, LON | 79.6, 79.9 |

The 4 fF more on IFN is mostly the bottom plate of XCIF.

### Supply paths

VDDA and VSSA are vertical Metal4 straps 2 um wide over the rows, each labelled as a pin, on which the top level lands Via4 arrays along the whole length. Metal5 and TopMetal1 stay free over the rows. Eight VSSA straps (x = 41.5 to 125.5 um, 12 um apart) cover the NMOS rows and seven VDDA straps (x = 41.5 to 113.5 um) the PMOS rows, and the two straps left of the MIM array also reach the VSSA rails above the resistor band. A strap takes a Via3 array on every rail of its net that it crosses from side to side.

- In the rows of the transconductors, the CMFB tails and the loads, a Metal2 bar 1.2 um wide under the row joins the source stubs and is stitched to the Metal3 rail over it by three rows of Via2 cuts along the whole row. Each source rail is thus fed from every strap that crosses it, about every 12 um, and no source current passes a single cut.
- In the logic rows, XMRON, XMCON and the supply devices of the LO buffers (XLAPT, XLBPT, XLANE, XLBNE) have their source stubs widened to 0.8 um, with four Via2 cuts at the rail.
- The IB diode XMB stands in the tail row on the same VSSA straps as the transconductors that mirror it. Its sources lie 0.25 to 0.40 mV from the straps at ff_hot and the transconductors' 0.30 to 0.52 mV, so the two differ by 0.28 mV at most against the 2 mV allowed. The CMFB diode XMD stands within the load rows.
- The transconductor rows carry A and B units in complementary orders, and so do the load rows, so the drop along a row adds no offset between XM1 and XM2 or between XML1 and XML2. The matched rows themselves are as drawn before.

The table gives each path at ff, 1.32 V, 125 C, the largest current of the corners and crossings (1.784 mA from VDDA, against 1.495 mA at tt and 1.255 mA at ss with 1.32 V and 125 C, from `signoff sim signoff/blorx_mixer.toml mixer --corner ff_hot --samples 0` and the same with `--at vdd=1.32 --at temp=125` at the other corners). Device currents are from the operating point of that deck. The LO buffers' average and peak currents are from a 300 ns transient of the same deck with a 20 ps step, run by hand. Resistances are the kit's technology LEF values times 1.35 for 125 C: 0.182 ohm a square on Metal1, 0.139 on Metal2 to Metal4, 29.7 ohm a contact and 27 ohm a via cut. Widths and lengths come from the script's geometry, and the cut counts from `build/layout/blorx_mixer.gds` read with KLayout. Each source row was solved as a resistive line (bar and rail in parallel) between the straps' Via3 arrays, with every source strip injecting its own current. The local path of a strip is its contacts, its Via1 cuts, half its Metal1 and Metal2 strips and its stub, and the Via2 cuts beside the stub. Densities are the largest current in a path against the LEF's limits (Metal1 1 mA/um, Metal2 to Metal4 2 mA/um, 0.4 mA a cut).

| Supply, path | Current | Narrowest width (um) | Cuts | Highest density | R (ohm) | Drop (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| VSSA, XM1 and XM2 source strip (two fingers) | 20.1 uA | M1 0.30, M2 0.20 | 6 contacts, 5 Via1, 6 Via2 | Metal1 0.067 mA/um (7%) | 15.9 | 0.32 |
| VSSA, transconductor row bus (each of two rows) | 0.803 mA | M2 1.2, M3 1.2 | 693 Via2, 8 crossings of 15 Via3 | line 0.074 mA/um (4%), Via3 7.3 uA a cut (2%) | 1.8 a crossing | 0.21 |
| VSSA, strap to the farthest transconductor source | | | | | | 0.52 |
| VSSA, XMTA, XMTB and XMB source strip | 19.5 uA | M1 0.30, M2 0.20 | 6 contacts, 5 Via1, 6 Via2 | Metal1 0.065 mA/um (7%) | 15.9 | 0.31 |
| VSSA, tail row bus | 0.191 mA | M2 1.2, M3 1.2 | 258 Via2, 3 crossings of 15 Via3 | line 0.050 mA/um (3%), Via3 4.5 uA a cut (1%) | 1.8 a crossing | 0.13 |
| VSSA, strap to the farthest tail or XMB source | | | | | | 0.44 |
| VSSA, XLANE and XLBNE (LO buffers), average | 3.6 uA | M2 0.8, M3 0.8 | 8 contacts, 7 Via1, 4 Via2, 2 crossings of 10 Via3 | under 1% | 17.2 | 0.08 |
| VSSA, the same at the 0.42 mA peak of an LO edge | 0.42 mA | | | | | 8.6 |
| VSSA, XRR2 end of the REF divider | 18.1 uA | M2 0.20 (43 um stub), M3 1.2 | 1 Via2, 15 Via3 | Via2 18 uA a cut (5%) | 58.9 | 1.07 |
| VDDA, XML1, XML2 and XMD source strip (two fingers) | 26.8 uA | M1 0.30, M2 0.20 | 29 contacts, 24 Via1, 6 Via2 | Metal2 0.134 mA/um (7%) | 9.1 | 0.24 |
| VDDA, load row bus (each of two rows) | 0.841 mA | M2 1.2, M3 1.2 | 603 Via2, 7 crossings of 15 Via3 | line 0.093 mA/um (5%), Via3 8.7 uA a cut (2%) | 1.8 a crossing | 0.25 |
| VDDA, strap to the farthest load source | | | | | | 0.49 |
| VDDA, XMCON (CMFB sense branch) | 78.5 uA | M1 0.30, M2 0.8, M3 0.8 | 11 contacts, 9 Via1, 4 Via2, 3 crossings of 10 Via3 | Metal1 0.26 mA/um (26%) | 16.4 | 1.43 |
| VDDA, XMRON (REF divider) | 18.1 uA | M1 0.30, M2 0.8, M3 0.8 | 6 contacts, 5 Via1, 4 Via2 | Metal1 0.06 mA/um (6%) | 21.1 | 0.51 |
| VDDA, XLAPT and XLBPT (LO buffers), average | 3.6 uA | M1 0.30, M2 0.8, M3 0.8 | 11 contacts, 9 Via1, 4 Via2 | under 1% | 16.4 | 0.15 |
| VDDA, the same at the 0.36 mA peak of an LO edge | 0.36 mA | | | | | 6.8 |
| VSSA or VDDA, one strap fed from one end only | 0.30 mA at most | M4 2.0 | | 0.15 mA/um (8%) | 0.07 an um | |

The strip rows give the drop of their own path, the bus rows that of their farthest node, and the strap rows the total. The rows of single devices and of XRR2 give the total. R is that of the row's own path. The worst drop from a strap to a device source is 1.43 mV (XMCON), against the 5 mV that the block may take, and the worst density is the Metal1 strip of XMCON at 26% of its limit, counted as if the whole current ran along the strip. The LO buffers' peaks last about 0.2 ns on each edge, fall on LA and LB alike, and do not count against the DC limits. With the drawn supply resistances lumped at the mean drop of each group (0.28 ohm for XM1 and XM2, 1.65 ohm for the tail row, 0.24 ohm for the loads, 18 ohm for XMCON) and added to the extracted netlist, the operating point at ff_hot gives 0.16% less transconductor current and 0.14% less block current than the capacitance-only netlist. The first drawing fed each source rail from one via at its trunk, and the same estimate gave 9.5% less transconductor current (note "Mixer layout: supply paths").

### Antenna ties

PD, ENA, LOP and LON reach nothing but small gates in the block. Each of their rails in each logic row reaches a 1 um NMOS with gate, drain and source on the net and its bulk on VSSA, an n+ diffusion in the substrate. The NMOS row's four ties end that row, each on a Metal2 stub to its rail below. The PMOS row's four stand right of its n-well in a tap ring joined to the NMOS row's ring on Metal1, and each rises on a Metal2 stub to its rail, which is drawn on to it on Metal3. No piece of these nets up to Metal3 is therefore left without a diffusion of its own row. The kit's antenna deck finds no marker (`bash tools/antenna.sh build/antenna build/layout/blorx_mixer.gds`), against 26 Ant.b markers on the ENA, LOP and LON gates with no protection.

The ties replace the kit's p+ diodes (dpantenna, cathode on VDDA) of the previous drawing. PD and ENA are driven from VDDD and LOP and LON from the LO source, so with VDDA off or still ramping a p+ diode in the VDDA n-well conducts into the well, back-powers VDDA and can trigger latch-up. A tie driven below VSSA conducts into the grounded substrate instead. The kit's n+ diode (dantenna) is not used, because its model stalls an ngspice transient at the first edge of its net (note "Mixer layout: antenna diodes"). The chain's standby row gives 9.151 uA at ff_hot with the ties (`signoff sim signoff/blorx.toml standby --corner ff_hot --samples 0`, every block extracted), against 9.154 uA with the p+ diodes.

### Block bench before and after the supply repair

`signoff run signoff/blorx_mixer.toml` (bias cell as a schematic, mixer extracted, no mismatch) after the repair, against `signoff sim` of the same configuration at each corner on the drawing before it:

| Corner | conv_gain_db, before | conv_gain_db, after | cm_pm_deg, before | cm_pm_deg, after | lo_overshoot_mv, before | lo_overshoot_mv, after | if_offset_mv, before | if_offset_mv, after | idd_ma, after |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.16 | 23.15 | 70.64 | 70.66 | 5.47 | 5.38 | -0.089 | -0.089 | 0.995 |
| ss_cold | 24.32 | 24.31 | 65.16 | 65.17 | 8.41 | 8.13 | -0.145 | -0.145 | 0.532 |
| ss_hot | 22.50 | 22.49 | 69.29 | 69.31 | 6.50 | 6.15 | -0.059 | -0.060 | 1.015 |
| ff_hot | 20.45 | 20.44 | 79.45 | 79.47 | 3.80 | 3.58 | -0.048 | -0.048 | 1.784 |

vds_margin and idd_ma are unchanged to the digits printed. The straps load LA and LB a little more, which lowers the LO overshoot. In the chain configuration (`signoff sim signoff/blorx.toml mixer --corner ss_cold,ff_hot --samples 0`) mixer_conversion is met with 20.44 dB at ff_hot and lo_overshoot with 8.09 mV at ss_cold. The figures of the next table were taken before the supply repair.

The antenna ties that later replaced the p+ diodes move only the LO overshoot (0.15 to 0.36 mV up), because the wiring of LOP, LON, LA and LB at the right end of the logic rows changed with them. `signoff run signoff/blorx_mixer.toml` with the ties ends SIGNOFF PASS:

| Corner | conv_gain_db | cm_pm_deg | lo_overshoot_mv | if_offset_mv | idd_ma | idd_pd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.15 | 70.66 | 5.53 | -0.090 | 0.995 | 0.009 |
| ss_cold | 24.31 | 65.17 | 8.48 | -0.145 | 0.532 | 0.001 |
| ss_hot | 22.49 | 69.31 | 6.51 | -0.060 | 1.015 | 0.067 |
| ff_hot | 20.44 | 79.47 | 3.79 | -0.048 | 1.784 | 1.212 |

In the chain configuration (`signoff sim signoff/blorx.toml mixer --corner C --samples 0` at ss_cold and ff_hot) mixer_conversion is met with 20.44 dB at ff_hot and lo_overshoot with 8.48 mV at ss_cold, against at most 20 mV.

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
