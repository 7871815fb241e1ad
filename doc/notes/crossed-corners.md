# Crossed corners

The locked corners pair each process with one supply and temperature (tt 1.2 V 27 C, ss 1.08 V at both temperature ends, ff 1.32 V 125 C), and the passives follow the process. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, and the passives vary independently of the transistors, so we ran each block's shortest bench and the chain's gain and headroom benches once at eleven crossings: ff at 1.08 V hot and cold and at 1.32 V cold, ss at 1.32 V at both temperature ends, tt at 1.08 V at both ends and at 1.32 V hot, and three passives crossings, ss at 1.08 V with bcs passives at both temperature ends and ff at 1.32 V and 125 C with wcs passives. The review of the change added ss at 1.08 V and 125 C with bcs passives, where the VGA tails and the mixer transconductors had kept only 0.097 V. The corners are in `tools/crossings.toml`, and `make crossings` runs them and writes the table below (`tools/crossing_table.py`). The LNA is the extracted layout and the other blocks are schematics, every block fed from the bias cell.

These figures come from that run on the circuits and benches of commit 5ca3c99, made outside CI:

| crossing | chain gain (dB) | chain headroom (V) | LNA pin to N gate (dB) | LNA pin to P gate (dB) | LNA noise (nV/rtHz) | LNA CM PM (deg) | VGA headroom (V) | VGA gain (dB) | mixer gain (dB) | mixer headroom (V) | LO overshoot (mV) | mixer CM PM (deg) | switch (ohm) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 63.8 | 0.1146 | -0.5128 | -0.3665 | 1.13 | 97.2 | 0.1146 | 16.98 | 21.41 | 0.1475 | 6.431 | 76.15 | 75.36 | 0.06 |
| ff_1v08_cold | 68.62 | 0.1501 | -0.623 | -0.3876 | 0.8909 | 95.27 | 0.1501 | 17.1 | 24.1 | 0.1917 | 6.569 | 69.96 | 73.69 | 0.04 |
| ff_1v32_cold | 69.03 | 0.1882 | -0.6815 | -0.3999 | 0.8429 | 94.74 | 0.1882 | 17.53 | 22.47 | 0.3098 | 5.779 | 75.81 | 37.29 | 0.04 |
| ss_1v32_cold | 71.17 | 0.1743 | -0.5649 | -0.1642 | 0.9206 | 94.44 | 0.1743 | 17.82 | 24.33 | 0.2349 | 8.664 | 70.65 | 45.36 | 0.04 |
| ss_1v32_hot | 66.74 | 0.2136 | -0.4556 | -0.179 | 1.186 | 96.17 | 0.2136 | 17.95 | 22.03 | 0.2443 | 9.064 | 75.27 | 53.96 | 0.06 |
| tt_1v08_cold | 69.11 | 0.1414 | -0.5487 | -0.2717 | 0.9464 | 95.2 | 0.1414 | 17.19 | 24.73 | 0.157 | 9.025 | 68.03 | 95.16 | 0.06 |
| tt_1v08_hot | 64.64 | 0.1493 | -0.4493 | -0.2685 | 1.194 | 97.27 | 0.1577 | 17.32 | 22.18 | 0.1493 | 8.08 | 73.48 | 89.43 | 0.06 |
| tt_1v32_hot | 65.74 | 0.1686 | -0.4965 | -0.2679 | 1.138 | 96.33 | 0.1686 | 17.7 | 21.34 | 0.2512 | 7.804 | 77.76 | 49.23 | 0.04 |
| ss_1v08_cold_bcs | 69.41 | 0.11 | -0.619 | -0.3434 | 0.9354 | 95.15 | 0.1357 | 16.77 | 25.18 | 0.11 | 14.03 | 65.85 | 122.4 | 0.06 |
| ff_1v32_hot_wcs | 65.4 | 0.1285 | -0.4666 | -0.2126 | 1.124 | 96.12 | 0.1285 | 17.75 | 20.48 | 0.2588 | 6.251 | 82.03 | 46.27 | 0.04 |
| ss_1v08_hot_bcs | 65.05 | 0.1094 | -0.4946 | -0.3286 | 1.197 | 97.4 | 0.1094 | 17.16 | 22.86 | 0.1122 | 9.906 | 70.29 | 109.6 | 0.06 |

Nothing failed. The chain headroom comes within 10% of its 0.1 V at the two passives crossings of ss at 1.08 V: 0.109 V on the VGA tails at 125 C and 0.110 V on the mixer CMFB tail XMTA at -40 C. At ff, 1.08 V, 125 C the VGA pair keeps 0.115 V, and the VGA common-mode level VCM is set between that pair margin and the tail margin, so the window cannot be widened by moving it. The pin-to-NMOS-gate loss is at worst -0.68 dB, at ff, 1.32 V, -40 C, against -1 dB. The first-cut review had found the gain at 58.8 dB, the mixer devices in triode and the pin-to-PMOS-gate loss at -1.16 dB at these crossings (cases V1 to V3 of the design review table), and those were mended before this run.

The supply and temperature crossings stay in CI as rows of `signoff/blorx.toml` with `at = {vdd = [1.08, 1.32], temp = [-40, 125]}`, which run every combination at each locked corner: gain_crossings, headroom, lna_pin_to_ngate_crossings, lna_pin_to_pgate_crossings, lna_cm_stability_crossings and mixer_cm_stability_crossings. No `at` reaches the passives crossings. All three held here, so they are recorded in this note, the two within 10% of the headroom limit among them.
