# VGA

The VGA is a PMOS differential pair with a split tail, one current source per side, so the rsil degeneration string between the two sources carries no DC current. The LNA outputs reach the pair gates (GP, GN) through 5 pF MIM capacitors, and each gate is biased from VCM through 120 kohm of rppd. The drains are loaded by 2.4 kohm rppd resistors to VSSA, and NMOS bleed sinks take about three quarters of each branch current, so the loads can be large for a 0.32 V drop. OCM is the midpoint of two 100 kohm resistors across the outputs. INP drives OUTN, so the gain from INP-INN to OUTP-OUTN is non-inverting.

Every current comes from IB, which the bias cell sources at 12 to 35 uA over the corners. IB is sunk in a diode-connected NMOS (XM15), and a 2x NMOS mirror (XM16) feeds the PMOS diode (PB) of the tails, the VCM source and the bleed reference. The bleed reference (XM23 into the NMOS diode XM24) is a copy of the PB diode current, and the bleeds mirror it. The tails are 12 PB units and the bleeds 8.5, so the loads carry 3.5 units. Because both the tails and the bleeds hang from PB, the drain-voltage error of XM16 cancels at the outputs. VCM is 2 PB units into 2.0 kohm of rppd and a series NMOS switch, about 0.2 V at tt. In power-down the switch opens and a small PMOS pulls VCM to VDDA, so the pair gates follow it through the isolation switches and the 120 kohm gate resistors. The pair is then off and the tails have no drain voltage, which took the VGA's power-down leakage at ff_hot from 2.5 to 1.7 uA.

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
| Tails XM3, XM4 | 12 x (w=64u ng=16) l=1u | 12 x 44 uA at tt. The width keeps the tail Vdsat near 0.2 V at hot, low supply, and the long L keeps the current within a few percent of the diode when VDDA moves |
| String switches XM5, XM6 | w=400u ng=80 l=0.13u | 13 ohm each at code 11, small against 1/gm of 120 ohm |
| Step switches XM7, XM8 | w=80u and 60u, l=0.13u | Their resistance adds to the 300 ohm section (XM7) or is small against the 1550 ohm section (XM8) |
| Degeneration | rsil w=1u, 300, 690, 1550 ohm | Set for 6 dB steps at tt |
| Loads XR6, XR7 | rppd 2u x 17.8u, 2.4 kohm | 0.13 mA gives 0.32 V at tt |
| Bleeds XM13, XM14 | 17 x (w=56u ng=8) l=4u | 17 x 23 uA at tt. L=4u for output resistance, and the width keeps the Vdsat at 0.21 V at ff_hot, where the long NMOS threshold falls to 0.08 V |
| Bleed reference XM23, XM24 | 1 PB unit into 2 bleed units | Sets the bleed at 8.5 tail units |
| IB diode XM15, mirror XM16 | w=14u ng=2 l=4u, XM16 m=2 | IB pin between 0.34 and 0.43 V over the corners. Kept narrow, because XM16 sits across the supply in power-down |
| Coupling XC1, XC2 | cap_cmim 58u x 58u, 5.0 pF | About 4 times the pair gate capacitance including Miller, small for the macro's MIM budget |
| Gate bias XR1, XR2 | rppd 0.5u x 234u, 120 kohm | 0.6 us with the coupling capacitor at tt, as before the coupling was reduced |
| Sense XR8, XR9 | rppd 0.5u x 98u b=1, 100 kohm | About 40 times the load |
| VCM source XM18, XR10, XM26 | 2 PB units, rppd 1u x 7.5u, NMOS 10u switch | 90 uA into 2.0 kohm at tt. The value sets VCM between the pair margin at ff, 1.08 V, 125 C and the tail margin at ss, 1.08 V, 125 C with bcs resistors |
| VCM clamp XM27 | PMOS 1u/0.13u | Pulls VCM to VDDA in power-down |
| PD clamps | w=2u l=0.13u | IB to VSSA (XM21), PB to VDDA (XM22), bleed gate to VSSA (XM25) |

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

- After the review of the change the window was rebalanced for ss devices with bcs resistors at 1.08 V and 125 C, and the worst margins are now 0.109 V (tails, that crossing) and 0.115 V (pair, ff at 1.08 V and 125 C), from `make crossings` (note on crossed corners). Figures in the tables above were taken before that rebalance. A VCM that follows the pair threshold and the supply, rather than a bias current through a resistor, would widen the window.
- The coupling network loses about 2 dB at 21 MHz to the pair gate capacitance, since the coupling was cut from 14.7 to 5 pF for the macro's MIM budget.
- In power-down the pair sources settle near 0.17 V by leakage, and the midpoint of XM5 and XM6 floats toward VDDA. Neither is a bias line.
- The power-down current at ff_hot (2.4 uA) is mostly subthreshold leakage of the 1.5 mm of tail PMOS and of XM16.
