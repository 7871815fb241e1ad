# Mixer: CMFB pair headroom at fs, 1.08 V, 125 C

At the crossing of fs devices, 1.08 V and 125 C with bcs passives, the CMFB device XMCB kept 0.0978 V of |Vds| - Vdsat at worst over 8 fixed-seed mismatch samples, against the 0.1 V that the headroom rows ask for (`signoff sim tools/crossings.toml headroom --corner fs_1v08_hot_bcs --samples 8`, schematic).

XMCB sits between CMO, one diode Vsg below VDDA, and SB, one pair Vgs below REF. Its margin is therefore VDDA - Vsg(XMD) - REF + Vgs(XMCB) - Vdsat. At fs the NMOS pair has its lowest Vgs and the PMOS diode its highest Vsg, so both terms work against XMCB at once, and at 125 C the weak-inversion Vdsat is still 0.17 V.

Lowering REF, or a narrower or longer CMFB pair, lowers SB, but it lowers SA as well, and the tails are the tightest devices elsewhere (XMTA keeps about 0.1 V at ss, 1.08 V, 125 C with bcs passives). Only the diode's Vsg moves XMCB without touching them. XMD sets the load current through the 1:10 mirror, so the loads must scale with it, or the CMFB loop settles away from REF.

We made XMD and every load unit 1.5 times wider at the same length, 60u in six 10u fingers instead of 40u in four, so the current density falls by a third. Other ways were tried on the same samples first (XMCB lowest margin at fs, 1.08 V, 125 C, bcs, from 0.0978 V):

| Loads and diode | XMCB (V) |
| --- | --- |
| 40u in four fingers (before) | 0.0978 |
| 40u in eight 5u fingers | 0.0998 |
| 40u at L = 0.3u | 0.114 |
| 48u in six 8u fingers | 0.114 |
| 50u in five 10u fingers | 0.117 |
| 60u in six 10u fingers (kept) | 0.1315 |
| 80u in eight 10u fingers | 0.153 |

The shorter length was not kept, because it lowers the output resistance at the IF. The 80u loads give more than the 30 mV that was asked for at twice the area.

The lowest margin of each device over the same 8 samples, before (the mixer of commit 98ab3c0) and now (which also has the two-finger quad of the drawing), from the decks that `signoff sim tools/crossings.toml headroom --corner CORNER --samples 8` wrote, run once with each mixer netlist:

| Crossing (8 samples) | XM1, XM2 | XML1, XML2 | XMCB | XMTA, XMTB |
| --- | --- | --- | --- | --- |
| fs, 1.08 V, 125 C, bcs | 0.183, 0.190 to 0.186, 0.189 | 0.267, 0.272 to 0.279, 0.286 | 0.099 to 0.133 | 0.154, 0.169 to 0.159, 0.171 |
| ss, 1.08 V, 125 C, bcs | 0.139, 0.146 to 0.141, 0.142 | 0.273, 0.279 to 0.285, 0.295 | 0.146 to 0.178 | 0.098, 0.115 to 0.102, 0.117 |
| ff, 1.08 V, 125 C | 0.196, 0.203 to 0.200, 0.203 | 0.250, 0.254 to 0.261, 0.268 | 0.146 to 0.179 | 0.182, 0.190 to 0.186, 0.193 |
| sf, 1.08 V, 125 C, bcs | 0.151, 0.157 to 0.154, 0.155 | 0.255, 0.261 to 0.267, 0.276 | 0.189 to 0.222 | 0.125, 0.136 to 0.129, 0.138 |

These runs have the bias cell drawn, which moves IB a little, so XMCB starts from 0.099 V here rather than 0.098 V. With the wider loads alone (the quad still one 12u finger) every margin of the transconductors, loads and tails rose or stayed at all four crossings. The two-finger quad then moved XM1 up by up to 3 mV and XM2 down by up to 4 mV, so XM2 ends 3 mV lower than before at ss, 1.08 V, 125 C with bcs passives, at 0.142 V. XMCA loses 5 mV, from about 0.5 V. The tail XMTA, which was under 0.1 V at that crossing in these samples, now keeps 0.102 V.

The conversion gain and the CMFB phase margin of the block bench on the schematic, from the decks of `signoff sim signoff/blorx.toml mixer --corner CORNER --samples 0`, in the same way:

| Corner | conv_gain_db, before | conv_gain_db, now | cm_pm_deg, before | cm_pm_deg, now |
| --- | --- | --- | --- | --- |
| tt | 22.57 | 23.08 | 73.9 | 76.8 |
| ss_cold | 24.30 | 24.45 | 67.3 | 71.5 |
| ss_hot | 22.21 | 22.55 | 72.0 | 75.3 |
| ff_hot | 19.77 | 20.22 | 83.1 | 84.9 |

The chain's loops bench gives the mixer CMFB loop 71.4 degrees at ss_cold and 84.4 degrees at ff_hot now, against 67.1 and 81.8 degrees before. The larger loads add gate capacitance on CMI, yet the margin rose at every corner run.
