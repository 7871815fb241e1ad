# VGA

The VGA is a PMOS differential pair with a split tail, one current source per side, so the rsil degeneration string between the two sources carries no DC current. The LNA outputs reach the pair gates (GP, GN) through 5 pF MIM capacitors, and each gate is biased from VCM through 120 kohm of rppd. The drains are loaded by 2.4 kohm rppd resistors to VSSA, and NMOS bleed sinks take about three quarters of each branch current, so the loads can be large for a 0.32 V drop. OCM is the midpoint of two 100 kohm resistors across the outputs. INP drives OUTN, so the gain from INP-INN to OUTP-OUTN is non-inverting.

Every current comes from IB, which the bias cell sources at 12 to 35 uA over the corners. IB is sunk in a diode-connected NMOS (XM15), and a 2x NMOS mirror (XM16) feeds the PMOS diode (PB) of the tails, the VCM source and the bleed reference. The bleed reference (XM23 into the NMOS diode XM24) is a copy of the PB diode current, and the bleeds mirror it. The tails are 12 PB units and the bleeds 8.5, so the loads carry 3.5 units. Because both the tails and the bleeds hang from PB, the drain-voltage error of XM16 cancels at the outputs. VCM is 2 PB units into 2.0 kohm of rppd and a series NMOS switch, about 0.2 V at tt. In power-down the switch opens and a small PMOS pulls VCM to VDDA, so the pair gates follow it through the isolation switches and the 120 kohm gate resistors. The pair is then off and the tails have no drain voltage, which took the VGA's power-down leakage at ff_hot from 2.5 to 1.7 uA. An NMOS switch (XM28) between PB and the drain of XM16 opens in power-down, which cuts the leakage of XM16 from the PB clamp to VSSA from 0.66 to 0.22 uA at ff_hot.

Every DC level here is a bias current through an rppd resistor. The constant-gm bias makes that product rise by a factor of 2.2 from ss_cold to ff_hot, so VCM runs from 0.13 to 0.32 V and the outputs from 0.23 to 0.44 V. At 1.08 V the outputs stay at 0.39 V or below, which keeps the gate drive of the isolation switches on these nodes. The higher levels only occur at 1.32 V.

## Gain steps

The degeneration string has three rsil sections in series (300, 690 and 1550 ohm), which are shorted in thermometer order by PMOS switches:

| G1 G0 | Sections in circuit | Switches closed |
| --- | --- | --- |
| 11 | none | XM5 and XM6 in series across the string, XM7, XM8 |
| 10 | 300 | XM7 across the 690 and 1550 sections |
| 01 | 300 and 690 | XM8 across the 1550 section |
| 00 | all | none |

Every step doubles 1/gm plus half the string, so the gain falls by 6 dB per code. The switch gates are driven only by the inverters on G1 and G0 (G1B, G0B), and a switch closes when its gate is low. If the inverters are removed, code 11 leaves every section in and the gain is 18 dB low.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| INP, INN | in | Signal from the LNA outputs, DC near 0.6 V |
| GP, GN | inout | Pair gates, shorted to VCM by the isolation switches |
| VCM | out | Gate bias, 0.13 to 0.30 V, about 2 kohm; VDDA in power-down |
| OUTP, OUTN | out | Output to the mixer, DC 0.23 to 0.44 V |
| OCM | out | Midpoint of the output sense resistors |
| G1, G0 | in | Gain code, 11 is the maximum gain |
| PD | in | Power-down, every branch off and every bias line at a rail |
| IB | in | Reference current from the bias cell (IB_VGA), about 20 uA at tt |
| VDDA, VSSA | supply | Analog supply |

## Devices

| Device | Size | Reason |
| --- | --- | --- |
| Input pair XM1, XM2 | w=300u ng=60 l=0.18u | gm/Id of 16 at 0.5 mA. L=0.18u doubles the output resistance of the minimum length at a gate capacitance the coupling capacitors can still drive |
| Tails XM3, XM4 | 12 x (w=96u ng=16) l=0.75u | 12 x 44 uA at tt. Twice the W/L of the first 64u/1u units, for the tail margin at slow PMOS, 1.08 V and 125 C (see the note on the tail headroom). The output level at ff_hot stays at 0.44 V |
| String switches XM5, XM6 | w=400u ng=80 l=0.13u | 13 ohm each at code 11, small against 1/gm of 120 ohm |
| Step switches XM7, XM8 | w=80u and 60u, l=0.13u | Their resistance adds to the 300 ohm section (XM7) or is small against the 1550 ohm section (XM8) |
| Degeneration | rsil w=1u, 300, 690, 1550 ohm | Set for 6 dB steps at tt. The 1550 ohm section is three straight 74.48u segments (XR5A to XR5C) in place of one body bent twice |
| Loads XR6, XR7 | rppd 2u x 17.8u, 2.4 kohm | 0.13 mA gives 0.32 V at tt |
| Bleeds XM13, XM14 | 17 x (w=56u ng=8) l=4u | 17 x 23 uA at tt. L=4u for output resistance, and the width keeps the Vdsat at 0.21 V at ff_hot, where the long NMOS threshold falls to 0.08 V |
| Bleed reference XM23, XM24 | 1 PB unit into 2 bleed units | Sets the bleed at 8.5 tail units |
| IB diode XM15, mirror XM16 | w=14u ng=2 l=4u, XM16 m=2 | IB pin between 0.34 and 0.43 V over the corners. Kept narrow, because XM16 sits across the supply in power-down |
| XM16 drain switch XM28 | NMOS w=42u ng=6 l=0.13u | Opens in power-down. Its drop lowers the drain voltage of XM16, and with it every VGA current by 1 to 2% |
| Coupling XC1, XC2 | 4 x cap_cmim 28.98u x 28.98u each, 5.06 pF | About 4 times the pair gate capacitance including Miller, small for the macro's MIM budget. The generator draws units of at most 30 um, and 28.98u keeps the value of one 58u x 58u unit to 0.04% with the extra perimeter |
| Gate bias XR1, XR2 | rppd 0.5u, four straight 58.3u segments, 120 kohm | 0.6 us with the coupling capacitor at tt, as before the coupling was reduced. The segments match one 234u body to 0.1% at tt, ss_cold, ss_hot and ff_hot, and stand beside the capacitors |
| Sense XR8, XR9 | rppd 0.5u, two straight 98.23u segments, 100 kohm | About 40 times the load. Two segments in place of one body bent once |
| VCM source XM18, XR10, XM26 | 2 PB units, rppd 1u x 7.5u, NMOS 10u switch | 90 uA into 2.0 kohm at tt. The value sets VCM between the pair margin at ff, 1.08 V, 125 C and the tail margin at ss, 1.08 V, 125 C with bcs resistors |
| VCM clamp XM27 | PMOS 1u/0.13u | Pulls VCM to VDDA in power-down |
| PD clamps | w=2u l=0.13u | IB to VSSA (XM21), PB to VDDA (XM22), bleed gate to VSSA (XM25) |
| Antenna ties XTIEG1, XTIEG0, XTIEPD (NMOS) | w=1u l=0.13u, gate, source and drain on the net | G1, G0 and PD reach only gates in the block, over long rails, until the chip connects them (see the note on the VGA antenna markers). One tie per net at the start of the small NMOS row, bulk on VSSA. The PMOS row's ties on the same nets were removed, since a p+ diffusion in the VDDA n-well on a net driven from outside the VDDA domain feeds VDDA from it while VDDA is off; the kit's deck counts the NMOS ties for the whole net |

## Layout

`layout/blorx_vga.tcl` places the kit's Magic generators and wires them as the LNA script does, with straight Metal2 stubs onto Metal3 rails and a vertical Metal4 trunk at the left edge for every net that joins two groups. A rail takes a via only at its own trunk, and a trunk spans only its own rails. The trunks and rails are ordered so that GP and GN, OUTP and OUTN, and INP and INN never run side by side. NS and PBC stay within one row and have buses of their own. Multi-finger cells keep their gate straps on Metal1 and take the gate to Metal2 above the cell, and wiring uses Metal1 to Metal4 only, with Metal5 and TopMetal1 in the capacitor columns.

The lower part of the cell holds, from the left:

- the resistor bank: XR3, XR4 and the three XR5 segments of rsil side by side, then the two segments of each sense resistor and the loads XR6 and XR7. The rows to its right take their rails across the resistor bodies, and the bank's own rails run below and above the whole group;
- the NMOS array in one p-tap ring. Its bottom row holds XM16 in two halves on either side of the IB diode XM15, with XM28 beside them. Nine rows of four 8-finger bleed units follow, XM13 and XM14 alternating within a row and swapping from row to row, with the two XM24 units at the ends of the middle row;
- the tail array in one n-well, four rows of seven 16-finger units. XM3 and XM4 alternate and swap from row to row, so both have their centroid in the middle, where the references stand in one column (XM17, XM18 twice, XM23). A dummy finger on VDDA closes each row;
- the degeneration switches in one row, XM7, then XM5 and XM6 in units of 20 fingers in the order ABBAABBA (A is XM5), then XM8.

The loads return to VSSA on the bus of the first bleed row, which is widened over their heads, and not on a rail of the bank.

A tap strip crosses both arrays between every two rows, so that no device is more than 20 um from a tap. The upper part holds the input pair, one row of twenty 6-finger units in the order ABBA (A is XM1) with a dummy finger on VDDA at each end, so that both sides share one centroid. The coupling capacitors stand directly above it, 8 MIM units of 28.98 um in four columns A B B A (A is XC1). Their bottom plates drop on Metal5 to the pair's own gate rails, and TopMetal1 over each column joins the top plates up to the INP and INN rails. The gate resistors stand on either side of the columns as four straight segments each, with both ends on the same gate rails, and VCM runs between the GP and GN rails. The small NMOS and PMOS (decode, power-down and the VCM switch) stand left of the capacitors, each row in its own tap ring, the NMOS row starting with the antenna ties of G1, G0 and PD, whose stubs fall to the rails of their nets below the row. XR10 stands right of the NMOS row, between the VR rail and the VCM gate rail (see Signal wiring below).

The signal ports are labelled on their trunks at the top edge (INP, INN, GP, GN, VCM, G1, G0, PD) or the bottom edge (OUTP, OUTN, OCM, IB), and every other net that a transistor touches is labelled on its trunk or bus, so that each merged transistor of the extraction takes its schematic name. VDDA and VSSA are labelled on their supply straps (see Supply paths below). Their trunks at the left edge remain, unlabelled, and join the rails that carry no current (rings, dummies, decode and clamps). The cell is 274.7 um wide and 318.0 um high (87,372 um2, the area_um2 figure of `signoff run signoff/blorx_vga.toml`), of which 6,719 um2 is MIM.

![VGA layout](../plots/vga_layout.png)

The plot is made by `$PYTHON_EXE tools/plot_layout.py build/layout/blorx_vga.gds doc/plots/vga_layout.png`.

The floorplan was chosen for the gain at 21 MHz, which the pair gates cost four times as much as the outputs per femtofarad (see the note on the gain lost to wiring). The faults met on the way are in the note on the VGA layout's DRC and LVS findings.

The drawing changed the schematic in four places, each with its reason in the device table above: the coupling capacitors as 4 units each, the gate resistors as four segments, and XR5 and the sense resistors as straight segments. The headroom repair changed two more, the PB units to 96u/0.75u and the new XM16 drain switch XM28 (see the note on the tail headroom). The split resistors match the single bodies to 0.2% or better at tt, ss_cold, ss_hot and ff_hot (ngspice operating point of the resistors alone).

### Extracted layout

`layout/extract.py` merges the parallel fingers into 64 devices: the 28 schematic transistors and the antenna ties by name, the two dummy groups, 8 MIM units and 20 resistor segments. The extracted gate nets carry 41 fF (GP) and 46 fF (GN) to VSSA and 5.5 fF between the two, as before the signal runs. The figures below were taken on the drawing before the signal runs and the antenna ties, except where a paragraph says otherwise. The vga bench takes 0.27 s of ngspice analysis time at tt on the extracted netlist, and 0.08 to 0.33 s at the other corners (rusage, sign-off run).

| Corner | gain_db schematic | gain_db extracted | vds_margin (V) | idd_pd_ua |
| --- | --- | --- | --- | --- |
| tt | 16.225 | 16.109 | 0.172 | 0.007 |
| ss_cold | 15.984 | 15.789 | 0.127 | 0.000 |
| ss_hot | 16.382 | 16.200 | 0.166 | 0.179 |
| ff_hot | 15.914 | 15.867 | 0.133 | 1.671 |

The schematic column is from `signoff sim signoff/blorx.toml vga --corner CORNER --samples 0 --schematic`, the extracted one from `signoff run signoff/blorx_vga.toml`, which ends SIGNOFF PASS with no DRC error, an LVS match and the vga_gain row met at all four corners (at least 15 dB, worst 15.789 dB at ss_cold). The margins and the power-down current are the same on both netlists to 0.1 mV and 0.01 uA. The supply straps added 11 fF from each output to VSSA and took 0.005 dB of gain; before them the extracted column read 16.112, 15.794, 16.204 and 15.868 dB.

The chain was run with the VGA extracted from a copy of `signoff/blorx.toml` (and of `tools/crossings.toml`) that lists its layout, and with the VGA schematic from the configurations themselves, each by `signoff sim CONFIG BENCH --corner CORNER --samples 0` (8 samples for the headroom). The LNA, bias cell, isolation switch and mixer were extracted in both:

| Bench, corner | Figure | VGA schematic | VGA extracted |
| --- | --- | --- | --- |
| vga, ss_hot | gain_db | 16.382 | 16.204 |
| vga, ss_cold | gain_db | 15.984 | 15.794 |
| gain, ss_hot | conversion gain | 64.16 dB | 63.95 dB |
| gain, ss_hot | active power | 6.577 mW | 6.577 mW |
| noise, ss_hot | en_nv | 1.3103 nV/rtHz | 1.3106 nV/rtHz |
| standby, ff_hot | idd_ua | 9.170 uA | 9.153 uA |
| headroom, fs 1.08 V 125 C bcs, worst of 8 | vga_margin | 0.134 V | 0.135 V |

Over all 17 crossings of `tools/crossings.toml` with 8 samples each, the lowest VGA margin is 0.102 V on the schematic (pair, ff 1.08 V 125 C) and 0.111 V extracted (bleeds, ss 1.08 V -40 C bcs). The fixed seeds draw different samples on the two netlists, so single crossings differ by up to 10 mV.

This chain table was taken before the supply straps and antenna protection and was not run again. With the present drawing, `signoff run signoff/blorx_vga.toml` ends SIGNOFF PASS with a code 11 gain of 15.975, 15.588, 16.027 and 15.784 dB at tt, ss_cold, ss_hot and ff_hot. The Metal4 signal runs cost 0.20 dB at ss_cold against the drawing before them, so the vga_gain row keeps 0.59 dB there. The vga bench of `signoff/blorx.toml` gives 15.588 dB and a vds_margin of 0.127 V at ss_cold, and 15.784 dB and 0.133 V at ff_hot, and meets vga_headroom at both.

### Supply paths

VDDA and VSSA are vertical Metal4 straps over the device rows, each labelled as a pin on Metal4, on which the macro lands Via4 arrays from its Metal5 and TopMetal1 grid along their whole length. Metal5 and above stay free over the rows.

| Straps | Net | Width | Over |
| --- | --- | --- | --- |
| 8 | VDDA | 2.4 um | the tail array, in the gaps between units, where the source strips of both neighbours meet |
| 5 | VSSA | 2.4 um | the NMOS array, on its two outer strips and in the gaps between the bleed units |
| 1 | VSSA | 7.46 um | both loads, on the widened VSSA bus of the first bleed row |
| 1 | VSSA | 2.7 um | the small NMOS row, on a Metal3 plate over the source of XM26 |
| 1 | VDDA | 2.7 um | the small PMOS row |

Every path is sized for ff_hot, the largest current of any corner or crossing: 2.129 mA from VDDA and 2.164 mA into VSSA with IB, by `signoff sim signoff/blorx_vga.toml vga --corner ff_hot --samples 0` on the extracted netlist. The 1.32 V, 125 C crossings of tt and ss draw 1.805 and 1.541 mA. The branch currents are those of the same operating point: 76 uA per tail unit and up to 78 uA per reference unit, 41.5 uA per bleed unit, 205 uA per load, 156 uA in XM26, 35 uA in XM15 and 74 uA in XM16. The pair row, the switch row and the decode and clamp devices draw no DC current from the supplies.

The table follows each path from a strap to the farthest device source. Resistances are at 125 C: 0.182 ohm a square on Metal1, 0.139 on Metal2 to Metal4, 29.7 ohm a contact and 27 ohm a via cut. The geometry is that of `layout/blorx_vga.tcl`, and every cut count was read from `build/layout/blorx_vga.gds` with KLayout. The row buses were solved as resistor chains with a current sink at each source strip, held at the straps on both sides of a unit. XM15 and XM16 are taken from the left strap alone, although the strap over the loads also reaches their bus. For the resistors the path ends at the Metal1 head, because the kit's rppd model holds the head resistance. Densities are against the LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4 and 0.4 mA a cut. A strap's density assumes that its whole current enters at one end.

| Path and segment | Current (uA) | Narrowest width | Cuts | Density (of the limit) | R at 125 C (ohm) | Drop (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| **VDDA, tail array** | | | | | | |
| strap, interior (4 rows) | 312.6 | M4 2.4 um |  | 0.130 mA/um (6.5%) | pin | |
| via3, strap to row bus | 78.2 |  | 12 | 6.5 uA/cut (1.6%) | 2.25 | 0.176 |
| row bus to the middle strip of a unit | 39.1 | M3 1 um |  | 0.039 mA/um (2.0%) | 0.76 | 0.030 |
| via2, bus to strip | 9.8 |  | 2 | 4.9 uA/cut (1.2%) | 13.50 | 0.132 |
| strip, Metal2 | 9.8 | M2 0.2 um |  | 0.049 mA/um (2.4%) | 0.65 | 0.006 |
| via1 along the strip | 9.8 |  | 14 | 0.7 uA/cut (0.2%) | 1.93 | 0.019 |
| contacts along the strip | 9.8 |  | 17 |  | 1.75 | 0.017 |
| **total** | | | | | | **0.38** |
| **VSSA, bleed array** | | | | | | |
| strap, interior (9 rows) | 373.4 | M4 2.4 um |  | 0.156 mA/um (7.8%) | pin | |
| via3, strap to row bus | 41.5 |  | 12 | 3.5 uA/cut (0.9%) | 2.25 | 0.093 |
| row bus to the middle strip of a unit | 20.7 | M3 1 um |  | 0.021 mA/um (1.0%) | 1.31 | 0.027 |
| via2, bus to strip | 10.4 |  | 2 | 5.2 uA/cut (1.3%) | 13.50 | 0.140 |
| strip, Metal2 | 10.4 | M2 0.2 um |  | 0.052 mA/um (2.6%) | 1.22 | 0.013 |
| via1 along the strip | 10.4 |  | 17 | 0.6 uA/cut (0.2%) | 1.59 | 0.016 |
| contacts along the strip | 10.4 |  | 20 |  | 1.48 | 0.015 |
| **total** | | | | | | **0.30** |
| **VSSA, XM15 and XM16** | | | | | | |
| via3, left strap to row bus | 109.1 |  | 12 | 9.1 uA/cut (2.3%) | 2.25 | 0.246 |
| row bus, 28.9 um to the far strip of XM16 | 90.6 | M3 1 um |  | 0.091 mA/um (4.5%) | 2.42 | 0.219 |
| via2, bus to strip | 18.6 |  | 2 | 9.3 uA/cut (2.3%) | 13.50 | 0.251 |
| strip, Metal2 | 18.6 | M2 0.2 um |  | 0.093 mA/um (4.6%) | 1.22 | 0.023 |
| via1 along the strip | 18.6 |  | 17 | 1.1 uA/cut (0.3%) | 1.59 | 0.030 |
| contacts along the strip | 18.6 |  | 20 |  | 1.48 | 0.028 |
| **total** | | | | | | **0.80** |
| **VSSA, loads XR6 and XR7** | | | | | | |
| strap over both loads | 410.2 | M4 7.46 um |  | 0.055 mA/um (2.7%) | pin | |
| via3, strap to widened bus | 410.2 |  | 102 | 4.0 uA/cut (1.0%) | 0.26 | 0.109 |
| via2, bus to Metal2 plate | 205.1 |  | 28 | 7.3 uA/cut (1.8%) | 0.96 | 0.198 |
| Metal2 plate, 1.1 um | 205.1 | M2 1.86 um |  | 0.110 mA/um (5.5%) | 0.08 | 0.017 |
| via1 on the head and its extension | 205.1 |  | 21 | 9.8 uA/cut (2.4%) | 1.29 | 0.264 |
| Metal1 head | 205.1 | M1 1.96 um |  | 0.105 mA/um (10.5%) | 0.05 | 0.010 |
| **total** | | | | | | **0.60** |
| **VSSA, XM26** | | | | | | |
| strap over the small NMOS row | 156.0 | M4 2.7 um |  | 0.058 mA/um (2.9%) | pin | |
| via3, strap to plate | 156.0 |  | 126 | 1.2 uA/cut (0.3%) | 0.21 | 0.033 |
| via2, plate to widened strip | 156.0 |  | 72 | 2.2 uA/cut (0.5%) | 0.38 | 0.058 |
| via1 along the strip | 156.0 |  | 24 | 6.5 uA/cut (1.6%) | 1.12 | 0.175 |
| contacts along the strip | 156.0 |  | 30 |  | 0.99 | 0.154 |
| **total** | | | | | | **0.42** |

The worst drop is 0.80 mV, to the far source strip of XM16, against 5 mV for the block's own paths, and the highest density is 10.5% of the limit, in the Metal1 heads of the loads. The Metal1 of a source strip carries current only between neighbouring via1 and contact cuts, under 0.03 mA/um. Each reference shares the source bus of its mirrors: XM17, XM18 and XM23 stand in the middle column of the tail rows, XM24 at the ends of the middle bleed row, and XM15 between the halves of XM16. Their sources lie within 0.15 mV of those of their mirrors in the two arrays, and within 0.22 mV for XM15 and XM16. If the macro landed on one end of a strap only, the 129 um straps of the NMOS array would add up to 1.5 mV, and every path would still stay under 2.5 mV.

A copy of the extracted netlist with each of these drops lumped into its device's source, as a resistor at its 125 C value, gives 2.128 mA at ff_hot against 2.129 mA, an output level 0.3 mV higher and the same margins to 0.1 mV, at ff_hot and at ff_hot with 1.08 V (vga bench). The first drawing and its repair are in the note on the VGA supply paths.

The table was read on the drawing before the signal runs. The runs left every supply strap, bus and via array as it was and moved the groups by up to 4.4 um, and the cut counts were not read again.

### Signal wiring

SP, SN, OUTP, OUTN, VCM and VR carry DC, and SP, SN and NS carry the whole signal current at code 11, so their wiring is drawn for resistance as well. SP and SN run on vertical Metal4, 1.6 um wide, from the tail rows through the switch row to the pair row, and OUTP and OUTN from the pair row through the nine bleed rows down to the two outer rails of the lower band, which are 1.6 um wide and reach under the NMOS array. There are nine runs of each net, taken in turn over the pair's width and kept clear of the supply straps, each with a via3 array on every bus of its net that it crosses. The loads drop onto those rails on 1.86 um Metal2 plates. XR10 stands right of the small NMOS row with its head on the VR rail, the first rail above the row, next to a 1.2 um Metal2 plate on the drain of XM26, and its foot on the VCM gate rail, so the VCM current flows in none of the wiring that the pair gates see.

signoff extracts no wire resistance, so the table below is a hand count. Lengths and widths come from `layout/blorx_vga.tcl`, and every via2 and via3 count was read from `build/layout/blorx_vga.gds` with KLayout. Resistances are at 125 C (0.139 ohm a square on Metal2 to Metal4, 27 ohm a via cut, 29.7 ohm a contact), parallel runs and cut arrays are taken as parallel resistors, and the spread along a bus between two runs is taken at a twelfth of its segment's resistance. Currents are those of ff_hot, one side.

| Net | Path | Resistance | Current | Drop |
| --- | --- | --- | --- | --- |
| SP, SN | pair sources to the runs: 40 via2, 36 or 32 via3, 23.6 um of 7 runs | 1.72, 1.81 ohm | 0.91 mA | 1.6 mV |
| SP, SN | runs to the string switches: 28 or 32 via3, 44 via2 | 1.67, 1.55 ohm | signal only | |
| NS | XM5 to XM6: 40 via2 on each side, one unit's length of bus | 1.65 ohm | signal only | |
| SP, SN | tails to the runs: 192 via2 and 288 via3 over four rows, 41 um of 9 runs | 0.63 ohm | 0.91 mA | 0.57 mV |
| OUTP, OUTN | pair drains to the runs: 30 via2, 32 via3 | 1.74 ohm | 0.91 mA | 1.58 mV |
| OUTP, OUTN | runs to the bleed rows: 152 um of 9 runs, via3 and via2 of nine rows | 1.97 ohm | 0.91 mA | 1.79 mV |
| OUTP, OUTN | bleed rows to the output rail: 28 um of 9 runs, 81 via3, 44 um of the 1.6 um rail | 4.60 ohm | 0.205 mA | 0.94 mV |
| OUTP, OUTN | output rail to the load head: 8 via2, Metal2 plate, 21 via1 | 5.72, 5.24 ohm | 0.205 mA | 1.17 mV |
| VCM | VCM gate rail to the foot of XR10: 4 via2, 11.7 um plate, 8 via1 | 12.0 ohm | 0.156 mA | 1.87 mV |
| VR | head of XR10 to the drain of XM26: 8 via1, 4 via2, 8 um of rail, 6 via2, 12 um plate, 24 via1, 30 contacts | 20.2 ohm | 0.156 mA | 3.15 mV |
| SP, SN, N1, N2 | string ends to their switches, over trunks and the bank's stubs | 70, 63, 50, 105 ohm | signal only, codes 10 to 00 | |

The largest drops are 3.4 mV from the pair drains to the bleeds, 2.1 mV from the tails to the pair sources and 5.0 mV of the 0.30 V of VCM at ff_hot (1.7%). At code 11 each side of the pair sees 4.2 ohm more degeneration against 133 ohm of 1/gm and switch. The same resistors, each with tc1 of 3.53e-3, are put into a copy of the extracted netlist by `$PYTHON_EXE tools/vga_wires.py build/layout/blorx_vga.spice build/supply/blorx_vga_wires.spice`, and the vga bench was run on it with `signoff sim tools/vga_wires.toml vga --corner CORNER --samples 0` and on the extracted netlist with the same corners, which are those of `tools/crossings.toml`:

| Point | Figure | Extracted | With the wiring |
| --- | --- | --- | --- |
| ss_cold | gain_db, code 11 | 15.588 dB | 15.499 dB |
| ff_hot | gain_db, code 11 | 15.784 dB | 15.582 dB |
| ss, 1.08 V, 125 C, bcs | tail_margin | 0.135 V | 0.130 V |
| fs, 1.08 V, 125 C, bcs | tail_margin | 0.145 V | 0.140 V |
| ff, 1.08 V, 125 C | pair_margin | 0.121 V | 0.121 V |
| ss, 1.08 V, -40 C, bcs | bleed_margin | 0.128 V | 0.128 V |
| ss_cold | vds_margin | 0.127 V | 0.127 V |
| ff_hot | vds_margin | 0.133 V | 0.133 V |

The first drawing and its repair are in the note on the resistance of the VGA signal wiring.

## Results

The testbench tb/vga.spice feeds IB from the bias cell (`blorx_bias`, output IB_VGA) on a supply source of its own at the corner voltage, so idd_ma counts the VGA alone. PD drives both. The pins are driven from an ideal 21 MHz differential source with 0.6 V DC and 1.5 kohm (noisy=0) in each leg, and each output is loaded with 0.6 pF to VSSA. Gains are from INP-INN to OUTP-OUTN, and en_nv is the output noise over that gain. Power-down is a second operating point with PD at VDDA.

Each margin is |Vds| - |Vdsat| from the PSP operating point (vdss). pair_margin, tail_margin and bleed_margin are the lower of the two sides of each group, and vds_margin is the lowest of the three (row vga_headroom, at least 0.1 V). mirror_margin covers the bias mirrors that drive the PB diode, VCM and the bleed reference (XM16, XM18, XM23). They carry no signal, so they are printed but not part of vds_margin.

The figures below are from the schematic before the VCM rebalance and the power-down clamp, by `signoff sim signoff/blorx.toml vga --corner CORNER --samples 0`, with `--at vdd=V --at temp=T` added for the crossings, which are reached from the locked corner of the same process.

| Point | ib_ua | idd_ma | vcm (V) | vout_dc (V) | pair | tail | bleed | vds_margin | mirror |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 20.5 | 1.24 | 0.204 | 0.316 | 0.276 | 0.307 | 0.176 | 0.176 | 0.54 |
| tt 1.08 V -40 C | 14.9 | 0.89 | 0.148 | 0.247 | 0.325 | 0.274 | 0.141 | 0.141 | 0.47 |
| tt 1.08 V 125 C | 26.8 | 1.55 | 0.259 | 0.371 | 0.174 | 0.147 | 0.178 | 0.147 | 0.37 |
| tt 1.32 V 125 C | 29.7 | 1.79 | 0.296 | 0.425 | 0.189 | 0.307 | 0.226 | 0.189 | 0.59 |
| ss_cold | 12.4 | 0.73 | 0.133 | 0.235 | 0.368 | 0.256 | 0.131 | 0.131 | 0.44 |
| ss 1.32 V -40 C | 14.4 | 0.91 | 0.163 | 0.280 | 0.382 | 0.428 | 0.173 | 0.173 | 0.67 |
| ss_hot | 22.8 | 1.31 | 0.240 | 0.355 | 0.219 | 0.133 | 0.167 | 0.133 | 0.35 |
| ss 1.32 V 125 C | 25.6 | 1.53 | 0.278 | 0.410 | 0.233 | 0.292 | 0.217 | 0.217 | 0.56 |
| ff_hot | 34.8 | 2.11 | 0.315 | 0.442 | 0.146 | 0.319 | 0.236 | 0.146 | 0.61 |
| ff 1.08 V 125 C | 31.7 | 1.85 | 0.278 | 0.389 | 0.131 | 0.158 | 0.188 | 0.131 | 0.39 |
| ff 1.08 V -40 C | 17.9 | 1.09 | 0.162 | 0.259 | 0.283 | 0.291 | 0.149 | 0.149 | 0.50 |
| ff 1.32 V -40 C | 20.1 | 1.30 | 0.192 | 0.301 | 0.300 | 0.463 | 0.187 | 0.187 | 0.73 |

Margins are in volts.

| Point | gain_db | gain10_db | gain01_db | gain00_db | en_nv (nV/rtHz) | idd_pd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 17.63 | 11.65 | 5.78 | -0.11 | 3.41 | 0.016 |
| tt 1.08 V -40 C | 17.29 | 12.09 | 6.91 | 1.60 | 3.13 | 0.001 |
| tt 1.08 V 125 C | 17.47 | 10.67 | 4.39 | -1.61 | 3.94 | 1.06 |
| tt 1.32 V 125 C | 17.89 | 10.89 | 4.40 | -1.89 | 3.78 | 1.17 |
| ss_cold | 17.25 | 11.80 | 6.63 | 1.43 | 3.28 | 0.0003 |
| ss 1.32 V -40 C | 17.94 | 12.31 | 6.82 | 1.24 | 3.05 | 0.0004 |
| ss_hot | 17.61 | 10.51 | 4.15 | -1.84 | 4.09 | 0.60 |
| ss 1.32 V 125 C | 18.10 | 10.77 | 4.16 | -2.15 | 3.89 | 0.69 |
| ff_hot | 17.56 | 10.99 | 4.66 | -1.57 | 3.68 | 2.39 |
| ff 1.08 V 125 C | 17.19 | 10.78 | 4.64 | -1.33 | 3.82 | 2.25 |
| ff 1.08 V -40 C | 17.19 | 12.26 | 7.17 | 1.84 | 3.02 | 0.004 |
| ff 1.32 V -40 C | 17.64 | 12.57 | 7.26 | 1.69 | 2.88 | 0.006 |

The code 11 gain stays between 17.2 and 18.1 dB against a budget of 17 dB typical and 15 dB worst. These tables were taken with the 14.7 pF coupling. With the 5 pF coupling the bench gives 16.2, 10.8, 5.2 and -0.5 dB for the four codes at tt (`signoff sim signoff/blorx.toml vga --corner tt --samples 0` at commit 401eb96), and the margins are unchanged. The steps spread at hot (7.1, 6.4 and 6.0 dB at ss_hot) because rsil rises by about 50% at 125 C in the slow corner while the switches and 1/gm rise less.

The three headroom limits are close together: the bleeds at cold, low supply (output at its lowest), the tails at hot, low supply (VCM at its highest against the supply) and the pair at ff 125 C (output at its highest). Any one of them can only be raised by sizing at the expense of another.

## Open points

- With the wider tails the worst nominal margins at the crossings are 0.121 V (pair, ff at 1.08 V and 125 C) and 0.129 V (bleeds, ss at 1.08 V and -40 C with bcs resistors), and the tails keep 0.135 V at slow PMOS (note on the tail headroom). Over 8 mismatch samples the pair at ff, 1.08 V, 125 C falls to 0.102 V, largely through the spread of the output level, which follows the tail and bleed currents. Figures in the tables above were taken before the VCM rebalance. A VCM that follows the pair threshold and the supply, rather than a bias current through a resistor, would widen the window.
- The coupling network loses about 2 dB at 21 MHz to the pair gate capacitance, since the coupling was cut from 14.7 to 5 pF for the macro's MIM budget.
- In power-down the pair sources and the midpoint of XM5 and XM6 sit at 1.29 V at ff_hot, 30 mV under the pair gates. None of them is a bias line.
- The VGA's power-down current at ff_hot is 1.68 uA: 1.06 uA of tail leakage through the pair into the loads, 0.22 uA through XM16 and XM28, 0.14 uA through the VCM clamp and 0.08 uA through XM23 (vga bench on the schematic).
- The drawn block keeps 0.59 dB of code 11 gain above the vga_gain row at ss_cold, its worst corner, and 0.50 dB with the wiring of Signal wiring added. The pair gates are the nodes to watch when the macro's wiring is added.
- The string ends still reach their switches over trunks and long stubs (50 to 105 ohm at 125 C), which shifts the gain of codes 10 to 00. Their steps were not rerun with the wiring.
