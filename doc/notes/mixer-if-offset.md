# Mixer: IF DC offset over mismatch

The stretch row if_offset asks for a standard deviation of the IF DC offset under 10 mV before any trim, over 8 fixed-seed mismatch samples of the mixer bench at tt. The CI run of ddc45f2 gave 12.4 mV. With 32 samples (`signoff sim signoff/blorx.toml mixer --corner tt --samples 32`) the same circuit gave 10.9 mV at commit 401eb96, and the mixer of commit 0f8d779, before its LO buffers were changed for the hold while ENA is high, gave 10.5 mV. The LO buffers are therefore not the cause, and the 9.1 mV of the CI run of ed1c818 came from a different set of draws over only 8 samples.

The kit scales each device's threshold mismatch with 1/sqrt(m w l), so the multiplier copies of the loads carry the mismatch of the whole array and the figure is not an artefact of `m`.

Attempt 1: the PMOS loads and the CMFB diode were made 1.5 times wider and 1.5 times longer (60 um by 0.6 um units in 10 um fingers, so 2.25 times the area at the same current density). Over 32 samples the offset fell from 10.9 to 9.8 mV, and over the row's 8 samples it was 11.0 mV, so the row would still have been missed. The mixer CMFB phase margin fell from 67.1 to 64.4 deg at ss_cold, and the conversion gain rose by 0.5 dB. A tenth less offset for 2.25 times the load area shows that the loads are not the only large term, and the change was not kept.

The offset is DC at the ADC input, which a trim or the ADC's own offset correction can take out. No trim is built, and the row stands on the open list with its figure.

With the mixer drawn and extracted (CI run of 8e4bc22), the row's 8 samples give a standard deviation of 14.4 mV, against 12.4 mV on the schematic, and 10.3 mV in the CI run of 4ffd894, whose netlists only list the same elements in another order. The drawn mixer has other instances than the schematic, so the fixed seeds draw other samples, and 8 samples cannot separate the two. The drawing itself adds -0.05 to -0.15 mV without mismatch, from the remaining asymmetry of the wiring around the quad and the loads. The goal stays on the open list, and no second attempt at it was made with the drawing.
