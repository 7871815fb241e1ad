# LNA coupling capacitance and the MIM area

The first cut lost 1.05 dB from pin to PMOS gate at ff 1.08 V -40 C and 1.16 dB at ff 1.32 V -40 C, with bcs capacitors, against the -1 dB of the pin-to-gate rows. The cold fast corner has the highest stage gain, so the Miller part of the PMOS gate capacitance is largest there, and the bcs MIM is smallest.

We first scaled the coupling to 44 pF (NMOS) and 110 pF (PMOS) per side, as 30 um units because the kit's Magic generator draws cap_cmim no larger than 30 um x 30 um. `signoff sim signoff/blorx.toml lna --corner ff_hot --at vdd=1.08,1.32 --at temp=-40 --samples 0` then gave -0.76 and -0.85 dB at the PMOS gate, but KLayout's DRC refused the layout under MIM.gR: 224 units are 201,600 um2 of MIM, and the kit allows 174,800 um2 in one design. The first cut's 126 pF per side was already 168,750 um2, so more capacitance was not available.

The operating point at ff 1.32 V -40 C showed why the PMOS gate was so heavy: about 2.4 pF of intrinsic gate capacitance and about 9 pF of Miller capacitance, Cgd multiplied by a stage gain of about 28 (11.3 pF in all, from the loss). We added a 0.23 pF MIM (12 um x 12 um) from each PMOS gate to the opposite output, about three quarters of the PMOS Cgd, which cancels most of the Miller part while the gate capacitance stays positive at every corner. With the same 110 pF the loss at ff 1.32 V -40 C fell from 0.85 to 0.37 dB, so the PMOS coupling came down to 77 pF (56 units). The array was then 178 units and 158,700 um2.

The input devices later lost the RF model (see `lna-rf-model-cpu.md`). Without it the model's gate fringe term is cfrw/ng for each instance, so the extracted NMOS, one device per finger, carries four times the fringe capacitance of the schematic's 4-finger units. Its Miller part took the extracted NMOS gate loss at ff 1.32 V -40 C to 0.83 dB. The NMOS coupling went up to 55 pF (40 units), which brings the array to 194 units and 173,100 um2, still under the limit.

With 55 pF and 77 pF the worst losses on the schematic are 0.54 dB (NMOS gate) and 0.46 dB (PMOS gate), both at ff 1.32 V -40 C, and on the extracted netlist 0.68 and 0.40 dB there. The CM phase margin stayed at 94 to 97 degrees.

## The macro's total

The kit recommends at most 174,800 um2 of MIM in one chip (MIM.gR), and the LNA's 173,100 um2 left no room for the VGA's input coupling (2 x 14.7 pF, 19,600 um2) and the mixer's input coupling and IF pole (11,300 um2). The macro came to about 204,000 um2, 17% over.

We cut all three. The VGA coupling went from 14.7 to 5.0 pF (58 um square) with the gate resistors raised from 40 to 120 kohm, and the mixer's from 6 to 4 pF with its gate resistors raised from 33 to 50 kohm, so that both coupling time constants, which set the recovery after a burst, stay where they were. The smaller capacitors lose more to the gate capacitance behind them, about 1.3 dB in the VGA and 0.9 dB in the mixer. The NMOS gate coupling of the LNA went from 40 to 32 units a side (55 to 44 pF), two of the ten NMOS columns of the array, with the remaining NMOS columns mirrored about the middle of the array. The extracted NMOS gate then loses 0.83 dB at ff 1.32 V -40 C, the worst crossing, against the row's 1 dB, and 0.50 dB at ss_hot, where noise is worst.

The mixer first got 3 pF with 66 kohm. Its block was checked at ss_cold and tt only, and the CI run of commit c731f98 then failed the row mixer_conversion at ff_hot, 18.98 dB against 19 dB, where the bcs MIM is smallest. With 4 pF the mixer bench gives 19.77 dB at ff_hot. The macro's MIM is now 174,100 um2 (LNA 158,700, VGA 6,700, mixer 8,700), 0.4% under the recommendation, and `python3 tools/mim_area.py` prints the sum. In that CI run the conversion gain at ff_hot had fallen from 64.9 to 61.8 dB (61.0 dB at its 1.08 V 125 C crossing), the noise at ss_hot stayed at 1.27 nV/rtHz, and every other row was met.
