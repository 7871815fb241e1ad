# Assay bench: CPU time

The first assay run at tt (reltol 1e-3, 1 ns maximum step, 48 us) took 10.6 CPU-minutes, over the 10 minutes allowed for one corner. A 4 us cut of the same deck accepted a time point every 0.4 ns, and trtol had no effect, so the step is set by the breakpoints of the 20 MHz LO and clock edges and by the Newton iterations, not by the truncation error. Aligning the sequencer clock with the LO edges saved nothing.

We moved to reltol 2e-3 with a 2 ns maximum step in the assay, gain and standby benches. On the gain bench at tt this moved the conversion gain by 0.03 dB (68.69 to 68.67 dB), and the four assay corners then took 7.9 CPU-minutes each on average, run four at a time.

To check the looser tolerance, the gain bench at tt was also run with method=gear, reltol 1e-4 and a 0.5 ns maximum step. It gave 68.70 dB against 68.67 dB with the bench settings.

Once the assay gained its reference phase, the full sign-off run (eight assay runs at once) took 557 to 635 CPU-seconds per run, over the 10 minutes again. A 4 us cut showed where the time went: with the sequencer in d_cosim the run took 9701 time points and rejected 1629 of them, and with the same PD and ENA from plain sources it took 5153 and rejected 175, at half the CPU time. The co-simulation forces a time point at every event of the 20 MHz clock. A clock made inside the Icarus model by a Verilog delay loop ran only about a tenth faster on an 8 us cut, and on the full runs it printed 'time reversal in Icarus Shim VPI' at every corner, because ngspice rejects steps after Icarus has already moved on, so the clock stays an ngspice source. A 4 ns maximum step saved about a fifth on the cut and left the gain bench at tt within 0.01 dB, but in the assay the settled IF amplitude at tt fell from 23.3 to 18.4 mV. The trapezoidal rule shifts the resonance of the Q = 40 probe by about 2.4% at 4 ns steps (tan(wh/2)/(wh/2) at 21 MHz), a whole bandwidth, so the tone at the pins came out 2 dB low. The gain, a ratio of IF to pins, did not move, which is why the gain bench did not show it. The assay keeps the 2 ns step, where the shift is 0.6%.

With the 2 ns step kept, the CI run of commit a07dee6 took 481 to 553 CPU-seconds for each assay corner and 495 to 521 for the mismatch samples, eight runs at once on 8 cores.
The CI run of commit 44e4d37 took 484 to 553 CPU-seconds for each corner and 551 to 578 for the mismatch samples.
The CI run of commit 4515e3e, with the same deck, took 544 to 655 CPU-seconds a corner (655 at ff_hot) and 599 to 615 for the samples. The time moves by about a tenth from run to run on this machine, so the 10-minute target is not met reliably and stays on the open list.

## With the drawn LNA

The assay now restores ngspice's default truncation tolerance and runs at a 0.5 ns step (see the note on the ss_cold time-step stop), and it is 53 us long after the power-down hold. On the first-cut blocks this took 596 CPU-seconds at ss_cold, about what the 2 ns step with the forced trtol of 1 had cost.

Magic extracts one transistor per finger, whatever the script draws, so the extracted LNA holds 88 input fingers and 4 dummies where the schematic has four instances. With the extracted LNA the four corners took 822 to 880 CPU-seconds each (`signoff sim signoff/blorx.toml assay --corner C --samples 0` at commit e0d9b5a, four runs at once), 1.5 to 1.7 times the schematic. With the RF model on every extracted finger the tt run did not finish in 30 minutes, which is why the input devices now run without it.

We tried a netlist with the fingers of each extracted device merged into one device of the same total width and finger count, given to signoff as the LNA's own extraction. The chain's gain bench ran in 64 s instead of 89 s at tt, but the gain moved by 0.17 dB (68.79 against 68.62 dB) and the pin amplitude for a given EMF by 1%, because the PSP model treats a multi-finger device differently from separate fingers. We kept Magic's netlist, since the figures must be those of the extraction that LVS matched.

In the CI run of commit ed1c818 the eight assay runs took 967 to 1015 CPU-seconds each, eight at once on 8 cores, and `make test` took 28 minutes. The 10-minute target for one corner is not met with the drawn LNA, and the assay stays on the open list with its figure.

## On the later machine

The CI runs of commits 6e9fded and c731f98 ran on a machine where the unchanged gain bench took about half the CPU time that it took in the CI run of ed1c818 (1589 and 1770 CPU-seconds for its 28 runs, against 3294). The longest assay run took 453 CPU-seconds in the first and 579 in the second, both under the 10 minutes, and 8 runs at once again. In those revisions the mixer holds its LO static while ENA is high (about 16 us of each 53 us run), which removes the quad's switching from a third of the run. The CI runs of 89709a9, ddc45f2 and ba46a5f, with the same circuits, took 474, 534 and 566 CPU-seconds at most. Every run on this machine has met the 10 minutes, the closest by 4% (c731f98), so the assay is no longer on the open list. The spread from run to run is about a tenth, and the table of CPU times that `.ci/run` prints shows the figure of every run.
