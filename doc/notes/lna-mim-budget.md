# LNA coupling within half a chip's MIM

The macro's MIM must stay at or under 87,400 um2, half the kit's recommended total for one chip (MIM.gR, 174,800 um2), so that a chip holding BLORX keeps room for its own capacitors. The LNA held 158,700 um2 of the macro's 174,100 um2: 32 NMOS and 56 PMOS units of 30 um a side. With the VGA (6,700 um2) and the mixer (8,700 um2), the LNA's share is about 72,000 um2, and about 63,000 um2 if the second mixer of the planned I/Q mode (about 8,650 um2) is to fit later.

The loss from pin to gate is set by the coupling capacitor against everything behind it. The worst case is ff, 1.32 V, -40 C with bcs passives, where the stage gain and so the Miller part of each gate are largest and the MIM is smallest. There the PMOS gate loads its coupling with about 5 pF on the schematic (neutralised) and the NMOS gate with about 4.4 pF extracted, so no single cut of the arrays keeps both losses under 1 dB.

## Options

Every figure below is from the LNA bench, `signoff sim CONFIG lna --corner C --samples 0`, with `--at vdd=1.32 --at temp=-40` for the cold fast crossing. The schematic runs used the LNA subcircuit written each way in a scratch copy, with the RF model per 4-finger unit as in `ip/blorx_lna.spice`.

| Option | Units a side (NMOS + PMOS) | LNA MIM (um2) | Pin to NMOS gate, ff 1.32 V -40 C (dB) | Pin to PMOS gate, ff 1.32 V -40 C (dB) | en_nv tt / ss_hot (nV/rtHz) | Source |
| --- | --- | --- | --- | --- | --- | --- |
| drawn before this change | 32 + 56 | 158,700 | -0.68 | -0.40 | 1.057 / 1.291 | extracted, CI run of 8e4bc22 |
| NMOS gates from the pins | 0 + 56 | 101,100 | 0 | -0.54 | | schematic |
| NMOS gates from the pins | 0 + 35 | 63,300 | 0 | -0.86 | 1.085 / 1.324 | schematic |
| NMOS gates from the pins, drawn | 0 + 35 | 63,300 | 0 | -0.66 | 1.050 / 1.284 | extracted |
| NMOS neutralised (6 um MIM), both arrays smaller | 8 + 35 | 77,800 | -1.30 | -0.83 | 1.118 / 1.357 | schematic |
| NMOS neutralised (7 um MIM), both arrays smaller | 8 + 35 | 77,800 | -0.89 | -0.84 | 1.120 / 1.360 | schematic |
| NMOS neutralised (7 um MIM), both arrays smaller | 12 + 30 | 76,000 | -0.59 | -0.98 | 1.110 / 1.350 | schematic |
| NMOS neutralised (10 um MIM) | 8 + 30 | 68,900 | +0.73 | -1.03 | 1.132 / | schematic |

Neutralising the NMOS gates works, but the NMOS Cgd is small (a 7 um MIM, about 0.08 pF, already cancels most of it), and the loss then swings by 0.4 dB for one micron of the neutralising capacitor and turns into gain peaking (+0.73 dB at a 10 um capacitor, a negative gate capacitance). It also needs at least 76,000 um2 for both losses under 1 dB, more than the 63,000 um2 aimed at.

Biasing the NMOS gates from the pins removes the NMOS array and its loss outright. The match couples the coil to the pins through its series capacitors, so the pins carry no DC path but the LNA's own 205 kohm bias resistors from IB, and the NMOS gates set the pins' level (about 0.42 to 0.55 V). The bias-resistor noise is then 4kT Rs^2/Rb, 0.02 nV/rtHz a side, and the noise falls a little. The precharge switches now short the pins to IB while ENA is high, which loads the match with about the same 1 kohm differential that the switches behind the NMOS coupling did.

We chose the pins with 35 PMOS units a side (48 pF): the LNA holds 63,300 um2 and the macro 78,700 um2, which leaves room for the second mixer of the I/Q mode (87,300 um2 with it). The worst extracted loss is 0.66 dB at the PMOS gate at ff, 1.32 V, -40 C. The drawn figures are from `signoff sim signoff/blorx_lna.toml lna` on commit 0012873.

## What the pins now require

- No bench source and no probe model may give the pins a DC path. The probe model lost its 100 kohm resistors from each pin to ground, and every bench source that drives the pins directly goes through 10 nF.
- The board must not either: the datasheet says so at the pins.
- In power-down the PD clamps pull the NMOS gates, and so the pins, to VSSA.

The row `mim_area` of the chain configuration holds the macro's total (`python3 tools/mim_area.py`) to 87,400 um2.
