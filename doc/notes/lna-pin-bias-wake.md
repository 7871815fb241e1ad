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
- The precharge switches take the pins to IBP instead of IB. IBP is two replica fingers beside XMBN, fed with twice IB through an NMOS and a PMOS mirror, so it sits at the gates' bias level with twice the drive. It charges the 284 pF to 0.55 V in about 7 us at ss_cold, within the 14 us of ENA. Four times IB was tried first and charged faster, but its branch leaked 0.27 uA at ff_hot in power-down and took the standby current from 9.15 to 9.42 uA of the 10 uA allowed; at twice IB it is 9.29 uA (`signoff sim signoff/blorx.toml standby --corner ff_hot --samples 0`).
- The model's wake bench drives the pins through the probe model with no EMF.

ASSAYRESULT
