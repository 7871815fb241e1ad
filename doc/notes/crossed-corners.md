# Crossed corners

The locked corners pair each process with one supply and temperature (tt 1.2 V 27 C, ss 1.08 V at both temperature ends, ff 1.32 V 125 C), and the passives follow the process. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, and the passives vary independently of the transistors, so we ran each block's shortest bench and the chain's gain and headroom benches once at ten crossings: ff at 1.08 V hot and cold and at 1.32 V cold, ss at 1.32 V at both temperature ends, tt at 1.08 V at both ends and at 1.32 V hot, and the two passives crossings, ss at 1.08 V and -40 C with bcs passives and ff at 1.32 V and 125 C with wcs passives. The corners are in `tools/crossings.toml`, and `make crossings` runs them and writes the table below (`tools/crossing_table.py`). The LNA is the extracted layout and the other blocks are schematics, every block fed from the bias cell.

These figures come from that run on the circuits and benches of commit 8c7216e, made outside CI:

| crossing | chain gain (dB) | chain headroom (V) | LNA pin to N gate (dB) | LNA pin to P gate (dB) | LNA noise (nV/rtHz) | LNA CM PM (deg) | VGA headroom (V) | VGA gain (dB) | mixer gain (dB) | mixer headroom (V) | LO overshoot (mV) | mixer CM PM (deg) | switch (ohm) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 64.54 | 0.1312 | -0.5128 | -0.3665 | 1.13 | 97.2 | 0.1312 | 17.19 | 22.04 | 0.1489 | 6.485 | 73.45 | 75.36 | 0.06 |
| ff_1v08_cold | 69.14 | 0.1492 | -0.623 | -0.3876 | 0.8909 | 95.27 | 0.1492 | 17.19 | 24.62 | 0.2004 | 6.601 | 68.12 | 73.69 | 0.04 |
| ff_1v32_cold | 70.24 | 0.1873 | -0.6815 | -0.3999 | 0.8429 | 94.74 | 0.1873 | 17.64 | 23.79 | 0.318 | 5.849 | 72.01 | 37.29 | 0.04 |
| ss_1v32_cold | 71.95 | 0.1735 | -0.5649 | -0.1642 | 0.9206 | 94.44 | 0.1735 | 17.94 | 25.07 | 0.2428 | 8.637 | 68.34 | 45.36 | 0.04 |
| ss_1v32_hot | 67.75 | 0.2167 | -0.4556 | -0.179 | 1.186 | 96.17 | 0.2167 | 18.1 | 23.01 | 0.2582 | 9.251 | 71.86 | 53.96 | 0.06 |
| tt_1v08_cold | 69.34 | 0.1405 | -0.5487 | -0.2717 | 0.9464 | 95.2 | 0.1405 | 17.29 | 24.88 | 0.1654 | 9.125 | 66.82 | 95.16 | 0.06 |
| tt_1v08_hot | 65.12 | 0.1472 | -0.4493 | -0.2685 | 1.194 | 97.27 | 0.1472 | 17.47 | 22.64 | 0.1477 | 8.154 | 71.31 | 89.43 | 0.06 |
| tt_1v32_hot | 66.91 | 0.1889 | -0.4965 | -0.2679 | 1.138 | 96.33 | 0.1889 | 17.89 | 22.45 | 0.2524 | 8.04 | 73.92 | 49.23 | 0.04 |
| ss_1v08_cold_bcs | 69.41 | 0.1183 | -0.619 | -0.3434 | 0.9354 | 95.15 | 0.1349 | 16.87 | 25.1 | 0.1183 | 14.71 | 64.99 | 122.4 | 0.06 |
| ff_1v32_hot_wcs | 66.65 | 0.1497 | -0.4666 | -0.2126 | 1.124 | 96.12 | 0.1497 | 17.99 | 21.65 | 0.2597 | 6.533 | 77.56 | 46.27 | 0.04 |

Nothing failed. The closest figures to a limit are the chain headroom of 0.118 V (mixer CMFB tail XMTA) at ss, 1.08 V, -40 C with bcs passives against 0.1 V, and the pin-to-NMOS-gate loss of -0.68 dB at ff, 1.32 V, -40 C against -1 dB. Neither is within 10% of its limit. The first-cut review had found the gain at 58.8 dB, the mixer devices in triode and the pin-to-PMOS-gate loss at -1.16 dB at these crossings (cases V1 to V3 of the design review table), and those were mended before this run.

The supply and temperature crossings stay in CI as rows of `signoff/blorx.toml` with `at = {vdd = [1.08, 1.32], temp = [-40, 125]}`, which run every combination at each locked corner: gain_crossings, headroom, lna_pin_to_ngate_crossings, lna_pin_to_pgate_crossings, lna_cm_stability_crossings and mixer_cm_stability_crossings. No `at` reaches the two passives crossings, and both held here, so they are recorded in this note only.
