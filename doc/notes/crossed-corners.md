# Crossed corners

The locked corners pair each process with one supply and temperature (tt 1.2 V 27 C, ss 1.08 V at both temperature ends, ff 1.32 V 125 C), and the passives follow the process. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, and the passives vary independently of the transistors, so we ran each block's shortest bench and the chain's gain and headroom benches once at eleven crossings: ff at 1.08 V hot and cold and at 1.32 V cold, ss at 1.32 V at both temperature ends, tt at 1.08 V at both ends and at 1.32 V hot, and three passives crossings, ss at 1.08 V with bcs passives at both temperature ends and ff at 1.32 V and 125 C with wcs passives. The review of the change added ss at 1.08 V and 125 C with bcs passives, where the VGA tails and the mixer transconductors had kept only 0.097 V, and the review of the finished specification added sf and fs at 1.08 V and 125 C with each passive set, where the mixer's CMFB device and the VGA tails had kept 0.098 V over mismatch. The corners are in `tools/crossings.toml`, and `make crossings` runs them, then runs the headroom bench over 8 fixed-seed mismatch samples at every crossing, and writes the table below (`tools/crossing_table.py`). A headroom under 0.1 V, nominal or in any sample, is marked in the table and fails the target. Every block is drawn and extracted, and fed from the bias cell.

These figures come from `make crossings` on a fresh clone of commit 8e4bc22, made outside CI (664 s on 8 cores). The last column is the worst chain headroom over the 8 samples.

| crossing | chain gain (dB) | chain headroom (V) | LNA pin to N gate (dB) | LNA pin to P gate (dB) | LNA noise (nV/rtHz) | LNA CM PM (deg) | VGA headroom (V) | VGA gain (dB) | mixer gain (dB) | mixer headroom (V) | LO overshoot (mV) | mixer CM PM (deg) | switch (ohm) | start-up (us) | chain headroom, worst of 8 samples (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 62.24 | 0.1209 | -0.4487 | -0.3845 | 1.176 | 97.19 | 0.1209 | 15.55 | 21.24 | 0.1809 | 3.933 | 73.96 | 76.95 | 0.08 | 0.113 |
| ff_1v08_cold | 66.87 | 0.1435 | -0.5413 | -0.4116 | 0.9271 | 95.25 | 0.1435 | 15.56 | 23.81 | 0.1954 | 4.771 | 67.85 | 75.74 | 0.06 | 0.1257 |
| ff_1v32_cold | 67.34 | 0.1817 | -0.5818 | -0.4251 | 0.8807 | 94.73 | 0.1817 | 15.98 | 22.38 | 0.3136 | 4.287 | 73.49 | 38 | 0.04 | 0.1617 |
| ss_1v32_cold | 69.84 | 0.1685 | -0.4759 | -0.185 | 0.9552 | 94.44 | 0.1685 | 16.46 | 24.25 | 0.238 | 6.312 | 67.71 | 46.55 | 0.06 | 0.1483 |
| ss_1v32_hot | 65.45 | 0.215 | -0.3869 | -0.1946 | 1.229 | 96.17 | 0.215 | 16.65 | 22.02 | 0.2488 | 6.034 | 72.46 | 55.09 | 0.08 | 0.1947 |
| tt_1v08_cold | 67.41 | 0.1353 | -0.4742 | -0.2931 | 0.9805 | 95.19 | 0.1353 | 15.76 | 24.33 | 0.1604 | 6.201 | 65.84 | 98.39 | 0.08 | 0.1176 |
| tt_1v08_hot | 63.1 | 0.1635 | -0.3913 | -0.2848 | 1.237 | 97.26 | 0.1635 | 15.96 | 22.01 | 0.1713 | 5.106 | 71.19 | 91.73 | 0.08 | 0.1563 |
| tt_1v32_hot | 64.34 | 0.1751 | -0.4246 | -0.2847 | 1.182 | 96.32 | 0.1751 | 16.33 | 21.28 | 0.2838 | 4.95 | 75.39 | 50.13 | 0.06 | 0.1666 |
| ss_1v08_cold_bcs | 67.48 | 0.1136 | -0.5311 | -0.3675 | 0.9706 | 95.14 | 0.1284 | 15.26 | 24.59 | 0.1136 | 8.393 | 64.3 | 127.3 | 0.1 | 0.1063 |
| ff_1v32_hot_wcs | 64.09 | 0.1342 | -0.3992 | -0.2279 | 1.169 | 96.11 | 0.1342 | 16.48 | 20.48 | 0.2913 | 3.788 | 79.58 | 46.98 | 0.06 | 0.1252 |
| ss_1v08_hot_bcs | 63.28 | 0.1175 | -0.4295 | -0.3467 | 1.24 | 97.38 | 0.1352 | 15.7 | 22.49 | 0.1175 | 6.493 | 68.51 | 112.9 | 0.08 | 0.1106 |
| sf_1v08_hot_bcs | 63.21 | 0.1311 | -0.4377 | -0.3741 | 1.208 | 97.17 | 0.1311 | 15.5 | 22.36 | 0.1423 | 5.127 | 69.68 | 101.3 | 0.08 | 0.1235 |
| sf_1v08_hot | 63.68 | 0.1294 | -0.3958 | -0.2922 | 1.232 | 97.04 | 0.1294 | 15.79 | 22.45 | 0.1548 | 5.129 | 69.77 | 101.3 | 0.08 | 0.1218 |
| sf_1v08_hot_wcs | 63.96 | 0.1281 | -0.3611 | -0.2244 | 1.255 | 96.93 | 0.1281 | 16.03 | 22.44 | 0.1654 | 5.135 | 69.92 | 101.3 | 0.08 | 0.1206 |
| fs_1v08_hot_bcs | 62.17 | 0.1345 | -0.4338 | -0.3553 | 1.213 | 97.52 | 0.1452 | 15.8 | 21.4 | 0.1345 | 5.021 | 72.66 | 83.57 | 0.08 | 0.1325 |
| fs_1v08_hot | 62.62 | 0.1376 | -0.3927 | -0.2775 | 1.237 | 97.37 | 0.1624 | 16.09 | 21.48 | 0.1376 | 4.975 | 72.94 | 83.57 | 0.08 | 0.1356 |
| fs_1v08_hot_wcs | 62.93 | 0.1401 | -0.3586 | -0.213 | 1.261 | 97.24 | 0.162 | 16.33 | 21.48 | 0.1401 | 4.941 | 73.27 | 83.57 | 0.08 | 0.1381 |

Nothing failed. The lowest headroom over the mismatch samples is 0.106 V, on the mixer's CMFB tail at ss, 1.08 V, -40 C with bcs passives, and 0.111 V at ss, 1.08 V, 125 C with bcs passives. At ff, 1.08 V, 125 C the VGA pair keeps 0.121 V nominal and 0.113 V over mismatch. At the sf and fs crossings, where the review had found 0.098 V, the worst sample keeps 0.121 V or more, after the wider mixer loads and VGA tails. The pin-to-NMOS-gate loss is at worst -0.58 dB, at ff, 1.32 V, -40 C, against -1 dB. The mixer conversion is lowest at ff, 1.32 V, 125 C with wcs passives (20.48 dB against the 19 dB of the row mixer_conversion), and the VGA's code 11 gain at ss, 1.08 V, -40 C with bcs passives (15.26 dB, where the block row asks 15 dB at the locked corners). The first-cut review had found the gain at 58.8 dB, the mixer devices in triode and the pin-to-PMOS-gate loss at -1.16 dB at these crossings (cases V1 to V3 of the design review table), and those were mended before the earlier runs.

An earlier run on the circuits of commit 89709a9 (the LNA drawn, the other blocks schematics, eleven crossings) had the chain headroom within 10% of its limit at the two passives crossings of ss at 1.08 V (0.109 and 0.110 V) and the mixer conversion at 19.77 dB at ff, 1.32 V, 125 C with wcs passives.

The supply and temperature crossings stay in CI as rows of `signoff/blorx.toml` with `at = {vdd = [1.08, 1.32], temp = [-40, 125]}`, which run every combination at each locked corner: gain_crossings, headroom, lna_pin_to_ngate_crossings, lna_pin_to_pgate_crossings, lna_cm_stability_crossings and mixer_cm_stability_crossings. No `at` reaches the passives crossings or the sf and fs processes. All of them held here, so they are recorded in this note. The row headroom_mismatch takes the same 8 samples at tt in CI.
