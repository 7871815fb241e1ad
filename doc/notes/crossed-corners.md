# Crossed corners

The locked corners pair each process with one supply and temperature (tt 1.2 V 27 C, ss 1.08 V at both temperature ends, ff 1.32 V 125 C), and the passives follow the process. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, and the passives vary independently of the transistors, so we ran each block's shortest bench and the chain's gain and headroom benches once at eleven crossings: ff at 1.08 V hot and cold and at 1.32 V cold, ss at 1.32 V at both temperature ends, tt at 1.08 V at both ends and at 1.32 V hot, and three passives crossings, ss at 1.08 V with bcs passives at both temperature ends and ff at 1.32 V and 125 C with wcs passives. The review of the change added ss at 1.08 V and 125 C with bcs passives, where the VGA tails and the mixer transconductors had kept only 0.097 V. The corners are in `tools/crossings.toml`, and `make crossings` runs them and writes the table below (`tools/crossing_table.py`). The LNA is the extracted layout and the other blocks are schematics, every block fed from the bias cell.

These figures come from that run on the circuits and benches of commit 89709a9, made outside CI. Earlier runs, before the mixer's LO hold and the coupling cut for the MIM budget, gave gains 1.6 to 2.1 dB higher and the same headroom.

| crossing | chain gain (dB) | chain headroom (V) | LNA pin to N gate (dB) | LNA pin to P gate (dB) | LNA noise (nV/rtHz) | LNA CM PM (deg) | VGA headroom (V) | VGA gain (dB) | mixer gain (dB) | mixer headroom (V) | LO overshoot (mV) | mixer CM PM (deg) | switch (ohm) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 61.75 | 0.1147 | -0.6227 | -0.3673 | 1.133 | 97.1 | 0.1147 | 15.54 | 20.67 | 0.1475 | 7.052 | 77.02 | 75.36 | 0.06 |
| ff_1v08_cold | 66.57 | 0.1501 | -0.7603 | -0.3889 | 0.8926 | 95.18 | 0.1501 | 15.63 | 23.35 | 0.1917 | 7.343 | 70.55 | 73.69 | 0.04 |
| ff_1v32_cold | 66.69 | 0.1882 | -0.8332 | -0.4016 | 0.8446 | 94.65 | 0.1882 | 16.01 | 21.58 | 0.3098 | 6.553 | 77.22 | 37.29 | 0.04 |
| ss_1v32_cold | 69.54 | 0.1743 | -0.6912 | -0.1669 | 0.9219 | 94.37 | 0.1743 | 16.62 | 23.7 | 0.2349 | 9.694 | 71.28 | 45.36 | 0.04 |
| ss_1v32_hot | 65.07 | 0.2136 | -0.5546 | -0.1808 | 1.188 | 96.09 | 0.2136 | 16.76 | 21.41 | 0.2443 | 10.12 | 76.1 | 53.96 | 0.06 |
| tt_1v08_cold | 67.42 | 0.1414 | -0.6695 | -0.2734 | 0.9479 | 95.12 | 0.1414 | 15.9 | 24.12 | 0.157 | 9.926 | 68.37 | 95.16 | 0.06 |
| tt_1v08_hot | 62.8 | 0.1493 | -0.5453 | -0.2696 | 1.196 | 97.18 | 0.1577 | 16.03 | 21.55 | 0.1493 | 8.949 | 74.09 | 89.43 | 0.06 |
| tt_1v32_hot | 63.8 | 0.1686 | -0.6041 | -0.2694 | 1.139 | 96.24 | 0.1686 | 16.37 | 20.62 | 0.2512 | 8.677 | 78.91 | 49.23 | 0.04 |
| ss_1v08_cold_bcs | 67.65 | 0.11 | -0.7553 | -0.345 | 0.9372 | 95.06 | 0.1357 | 15.44 | 24.56 | 0.11 | 14.49 | 66.07 | 122.4 | 0.06 |
| ff_1v32_hot_wcs | 63.55 | 0.1286 | -0.5683 | -0.2142 | 1.126 | 96.04 | 0.1286 | 16.49 | 19.77 | 0.2588 | 6.864 | 83.54 | 46.27 | 0.04 |
| ss_1v08_hot_bcs | 63.19 | 0.1094 | -0.6 | -0.3296 | 1.199 | 97.3 | 0.1094 | 15.8 | 22.22 | 0.1122 | 11.06 | 70.71 | 109.6 | 0.06 |

Nothing failed. The chain headroom comes within 10% of its 0.1 V at the two passives crossings of ss at 1.08 V: 0.109 V on the VGA tails at 125 C and 0.110 V on the mixer CMFB tail XMTA at -40 C. At ff, 1.08 V, 125 C the VGA pair keeps 0.115 V, and the VGA common-mode level VCM is set between that pair margin and the tail margin, so the window cannot be widened by moving it. The pin-to-NMOS-gate loss is at worst -0.83 dB, at ff, 1.32 V, -40 C, against -1 dB, with the NMOS coupling at 44 pF. The mixer conversion is lowest at ff, 1.32 V, 125 C with wcs passives (19.77 dB against the 19 dB of the row mixer_conversion), the same as at ff_hot. The first-cut review had found the gain at 58.8 dB, the mixer devices in triode and the pin-to-PMOS-gate loss at -1.16 dB at these crossings (cases V1 to V3 of the design review table), and those were mended before this run.

The supply and temperature crossings stay in CI as rows of `signoff/blorx.toml` with `at = {vdd = [1.08, 1.32], temp = [-40, 125]}`, which run every combination at each locked corner: gain_crossings, headroom, lna_pin_to_ngate_crossings, lna_pin_to_pgate_crossings, lna_cm_stability_crossings and mixer_cm_stability_crossings. No `at` reaches the passives crossings. All three held here, so they are recorded in this note, the two within 10% of the headroom limit among them.
