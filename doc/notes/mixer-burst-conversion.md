# Mixer: the burst converted to the IF

The first assay with the sequencer's synchronisers was read for the IF during the burst as well as after it. At tt the IF carried 167 mV at 1 MHz over 1 us windows inside the burst, against 127 mV peak of 21 MHz at the pins, so the chain still had 2.3 dB of gain for the burst. The LNA saturates, and what passes the two isolation pairs (the VGA input and the mixer input) is enough for the mixer to convert to the IF. The sequencer bench around the model failed its check that the IF carries no gain during a burst for the same reason, at +6 to +8 dB with the model's isolation factors.

We first held the LO static with one quad pair on while ENA is high. The mixer bench showed the same conversion gain (23.27 dB at tt) and the LO overshoot rose from 14.1 to 18.3 mV at ss_cold, against 20 mV, because a three-high PMOS stack held the LB gate less firmly. A separate NOR for PD or ENA brought it back to 14.7 mV. The review of that change then showed that one pair on still passes the burst to the IF at 21 MHz (about 39 mV, estimated), which a 1 MHz reading over whole cycles cannot see and an ADC sampling at a divisor of 20 MHz folds onto 1 MHz.

The mixer now holds both pairs on while ENA is high. Each transconductor's current splits evenly between IFP and IFN, so the differential IF carries nothing of the burst. Both LO buffers are the same AND-OR-invert gate. The assay measures the burst at the pins over the IF, RMS over the whole band, and `signoff sim signoff/blorx.toml assay --corner tt --samples 0` at commit e988dc3 gave 62.8 dB, with wake-up (15.4 us), recovery (6.0 us) and echo gain (67.9 dB) unchanged. The row burst_rejection holds it at every corner.
