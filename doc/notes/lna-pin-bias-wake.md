# LNA pins biased from inside: the wake-up after a real sleep

With the NMOS gates on the pins, the pins' DC level is the charge on the match's series capacitors (2 x 142 pF) against the coil. A review of the change found that the wake-up then depended on that charge, which the benches did not exercise:

- The probe model returned the coil to ground through 100 kohm, so the coil side floated for tens of microseconds, and the assay's 6 us of power-down left the capacitors mostly charged. The ss_cold assay read 14.9 us of wake-up.
- With the capacitors emptied by a long sleep (the same assay with the coil's return switched to 100 ohm while PD was high, run by hand), the ss_cold wake-up read 53 us, since the IF never settled before the burst: the pins dropped from 0.515 to 0.417 V after ENA fell, as the coil side discharged.
- With the coil grounded at DC, as a board would have it, IB alone (12.3 uA at ss_cold) charged the pins only to 0.376 V in the 14 us of ENA, and the LNA's gain was back within 1 dB only after about 80 us.
- The model's wake bench still drove the pins from 100 ohm to ground, which held the LNA off there.

## Cause

The pins' bias was set through 205 kohm from IB against 142 pF of series capacitance per side, 29 us of time constant, and the only faster path, the precharge switches, drew on IB's 12 to 35 uA. The probe model's 100 kohm coil return added a second slow time constant that a board need not have.

## Fix

- The probe model's coil returns to ground at its centre tap, and the datasheet requires a DC return on the coil side of the match, beside the rule that nothing gives the pins a DC path. With the coil grounded, the PD clamps empty the series capacitors within about a microsecond in power-down, so every wake-up starts from empty capacitors, and the assay's power-down is settled.
- The bias cell gives the LNA three times the current of the other blocks (60 uA at tt, 37 uA at ss_cold, 104 uA at ff_hot), and the replica XMBN has three fingers, so the gates' bias level is unchanged and the precharge switches charge the 284 pF to 0.55 V in about 4 us at ss_cold, within the 14 us of ENA. The bias cell's output mirror has long channels (1 um) and its LNA output stands at the replica's own level, so the extra current carries no error into that level. The standby current at ff_hot is 9.19 uA against 9.15 uA before (`signoff sim signoff/blorx.toml standby --corner ff_hot --samples 0`).
- A copy of the replica at twice IB, fed through an NMOS and a PMOS mirror inside the LNA (IBP), was tried first. Its level stood 8.6 mV above IB at tt and 22 to 45 mV above at ff_hot, from the channel-length modulation of the short-channel mirrors at unequal drain voltages, and the pins would then have settled from that level through 205 kohm with 29 us of time constant after ENA fell. At four times IB it also leaked 0.27 uA at ff_hot in power-down.
- The model's wake bench drives the pins through the probe model with no EMF.

## Runs

`signoff sim signoff/blorx.toml assay --corner C --samples 0` on the revision with the tripled IB and the grounded coil, every block extracted (tt and ss_cold with the burst EMF at 24 mV, ff_hot at 28 mV, see the note on the burst level):

| Corner | Pins in power-down, before PD falls | wake_us | recovery_us | echo_gain_db | burst_mvpp |
| --- | --- | --- | --- | --- | --- |
| tt | | 15.3 | 6.40 | 66.44 | 249 |
| ss_cold | 10 uV | 15.0 | 7.40 | 67.74 | 331 |
| ff_hot | | 15.4 | 5.00 | 63.37 | 221 |

At ss_cold the pins stand at 10 uV at the end of the 6 us of power-down, so the wake-up starts from empty capacitors, as after a long sleep, and they are 4 mV under their bias when ENA falls (0.5500 against 0.5539 V), which costs about 0.3 dB of gain until the 205 kohm bias resistors close the gap with 29 us of time constant.
