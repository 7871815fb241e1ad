# Crossed corners

The locked corners pair each process with one supply and temperature (tt 1.2 V 27 C, ss 1.08 V at both temperature ends, ff 1.32 V 125 C), and the passives follow the process. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, and the passives vary independently of the transistors, so we ran each block's shortest bench and the chain's gain and headroom benches once at eleven crossings: ff at 1.08 V hot and cold and at 1.32 V cold, ss at 1.32 V at both temperature ends, tt at 1.08 V at both ends and at 1.32 V hot, and three passives crossings, ss at 1.08 V with bcs passives at both temperature ends and ff at 1.32 V and 125 C with wcs passives. The review of the change added ss at 1.08 V and 125 C with bcs passives, where the VGA tails and the mixer transconductors had kept only 0.097 V, and the review of the finished specification added sf and fs at 1.08 V and 125 C with each passive set, where the mixer's CMFB device and the VGA tails had kept 0.098 V over mismatch. The corners are in `tools/crossings.toml`, and `make crossings` runs them, then runs the headroom bench over 8 fixed-seed mismatch samples at every crossing, and writes the table below (`tools/crossing_table.py`). A headroom under 0.1 V, nominal or in any sample, is marked in the table and fails the target. Every block is drawn and extracted, and fed from the bias cell.

These figures come from `make crossings` on a fresh clone of commit 11e0181, made outside CI (19 minutes on 8 cores, beside other runs). The NMOS gates of the LNA are the pins there, so the pin-to-NMOS-gate column reads 0 dB. The last column is the worst chain headroom over the 8 samples.

| crossing | chain gain (dB) | chain headroom (V) | LNA pin to N gate (dB) | LNA pin to P gate (dB) | LNA noise (nV/rtHz) | LNA CM PM (deg) | VGA headroom (V) | VGA gain (dB) | mixer gain (dB) | mixer headroom (V) | LO overshoot (mV) | mixer CM PM (deg) | switch (ohm) | start-up (us) | chain headroom, worst of 8 samples (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 62.27 | 0.1209 | 0 | -0.5785 | 1.168 | 97.18 | 0.1209 | 15.46 | 21.23 | 0.1809 | 3.933 | 74.02 | 76.95 | 0.1 | 0.1117 |
| ff_1v08_cold | 66.92 | 0.1435 | 0 | -0.6302 | 0.9211 | 95.2 | 0.1435 | 15.45 | 23.8 | 0.1954 | 4.815 | 67.91 | 75.74 | 0.08 | 0.1332 |
| ff_1v32_cold | 67.42 | 0.1817 | 0 | -0.6576 | 0.8746 | 94.66 | 0.1817 | 15.88 | 22.37 | 0.3136 | 4.323 | 73.57 | 38 | 0.06 | 0.1704 |
| ss_1v32_cold | 69.86 | 0.1685 | 0 | -0.2728 | 0.9499 | 94.35 | 0.1685 | 16.29 | 24.25 | 0.238 | 6.331 | 67.77 | 46.55 | 0.08 | 0.1596 |
| ss_1v32_hot | 65.5 | 0.215 | 0 | -0.2814 | 1.221 | 96.13 | 0.215 | 16.5 | 22.01 | 0.2488 | 6.061 | 72.53 | 55.09 | 0.1 | 0.2046 |
| tt_1v08_cold | 67.4 | 0.1353 | 0 | -0.4401 | 0.975 | 95.13 | 0.1353 | 15.6 | 24.32 | 0.1604 | 6.238 | 65.89 | 98.39 | 0.1 | 0.126 |
| tt_1v08_hot | 63.11 | 0.1635 | 0 | -0.4202 | 1.229 | 97.24 | 0.1635 | 15.83 | 22 | 0.1713 | 5.145 | 71.24 | 91.73 | 0.1 | 0.1555 |
| tt_1v32_hot | 64.36 | 0.1751 | 0 | -0.4238 | 1.175 | 96.29 | 0.1751 | 16.21 | 21.27 | 0.2838 | 4.964 | 75.46 | 50.13 | 0.08 | 0.1654 |
| ss_1v08_cold_bcs | 67.51 | 0.1136 | 0 | -0.5592 | 0.9639 | 95.07 | 0.1284 | 15.12 | 24.57 | 0.1136 | 8.468 | 64.33 | 127.3 | 0.12 | 0.1037 |
| ff_1v32_hot_wcs | 64.09 | 0.1342 | 0 | -0.3356 | 1.162 | 96.07 | 0.1342 | 16.35 | 20.47 | 0.2913 | 3.837 | 79.67 | 46.98 | 0.08 | 0.1237 |
| ss_1v08_hot_bcs | 63.32 | 0.1175 | 0 | -0.5166 | 1.231 | 97.37 | 0.1352 | 15.58 | 22.48 | 0.1175 | 6.522 | 68.56 | 112.9 | 0.12 | 0.107 |
| sf_1v08_hot_bcs | 63.26 | 0.1311 | 0 | -0.5616 | 1.199 | 97.15 | 0.1311 | 15.4 | 22.35 | 0.1423 | 5.142 | 69.73 | 101.3 | 0.1 | 0.1225 |
| sf_1v08_hot | 63.69 | 0.1294 | 0 | -0.433 | 1.224 | 97.02 | 0.1294 | 15.67 | 22.44 | 0.1548 | 5.143 | 69.82 | 101.3 | 0.1 | 0.1209 |
| sf_1v08_hot_wcs | 63.95 | 0.1281 | 0 | -0.3268 | 1.248 | 96.9 | 0.1281 | 15.88 | 22.43 | 0.1654 | 5.145 | 69.98 | 101.3 | 0.1 | 0.1197 |
| fs_1v08_hot_bcs | 62.18 | 0.1345 | 0 | -0.5298 | 1.204 | 97.51 | 0.1452 | 15.69 | 21.4 | 0.1345 | 5.043 | 72.72 | 83.57 | 0.1 | 0.1289 |
| fs_1v08_hot | 62.62 | 0.1376 | 0 | -0.4082 | 1.23 | 97.35 | 0.1624 | 15.95 | 21.47 | 0.1376 | 4.952 | 73 | 83.57 | 0.1 | 0.1348 |
| fs_1v08_hot_wcs | 62.89 | 0.1401 | 0 | -0.3074 | 1.254 | 97.21 | 0.162 | 16.17 | 21.47 | 0.1401 | 4.948 | 73.33 | 83.57 | 0.1 | 0.1373 |

Nothing failed. The lowest headroom over the mismatch samples is 0.104 V, on the mixer's CMFB tail at ss, 1.08 V, -40 C with bcs passives, and 0.107 V at ss, 1.08 V, 125 C with bcs passives. At ff, 1.08 V, 125 C the VGA pair keeps 0.121 V nominal and 0.112 V over mismatch. The worst pin-to-PMOS-gate loss is 0.66 dB, at ff, 1.32 V, -40 C. The mismatch samples differ from those of the earlier run, since the redrawn blocks list other instances. At the sf and fs crossings the worst sample keeps 0.120 V or more. The mixer conversion is lowest at ff, 1.32 V, 125 C with wcs passives (20.47 dB against the 19 dB of the row mixer_conversion), and the VGA's code 11 gain at ss, 1.08 V, -40 C with bcs passives (15.12 dB, where the block row asks 15 dB at the locked corners). The first-cut review had found the gain at 58.8 dB, the mixer devices in triode and the pin-to-PMOS-gate loss at -1.16 dB at these crossings (cases V1 to V3 of the design review table), and those were mended before the earlier runs.

An earlier run on the circuits of commit 89709a9 (the LNA drawn, the other blocks schematics, eleven crossings) had the chain headroom within 10% of its limit at the two passives crossings of ss at 1.08 V (0.109 and 0.110 V) and the mixer conversion at 19.77 dB at ff, 1.32 V, 125 C with wcs passives.

The supply and temperature crossings stay in CI as rows of `signoff/blorx.toml` with `at = {vdd = [1.08, 1.32], temp = [-40, 125]}`, which run every combination at each locked corner: gain_crossings, headroom, lna_pin_to_ngate_crossings, lna_pin_to_pgate_crossings, lna_cm_stability_crossings and mixer_cm_stability_crossings. No `at` reaches the passives crossings or the sf and fs processes. All of them held here, so they are recorded in this note. The row headroom_mismatch takes the same 8 samples at tt in CI.
