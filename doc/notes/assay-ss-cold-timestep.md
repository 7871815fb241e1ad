# Assay bench: time step too small at ss_cold

## What was seen

With the sequencer clock in phase with the LO edges, the full sign-off run stopped the ss_cold assay at 28.05 us with 'timestep too small', in the middle of the burst and on a shared clock and LO edge. With the clock 10 ns after the LO edges but a 4 ns maximum step it stopped again in the burst, at 34.90 us, on the LNA output node (xdut.lnan). Both stops sit on an LO edge (a multiple of 25 ns). Raising itl4 to 100 changed nothing, and the first cut kept the bench running only by the phase of the clock.

## Cause

Every run log of the assay prints 'Reducing trtol to 1 for xspice 'A' devices'. ngspice lowers the truncation-error tolerance from its default of 7 to 1, for the whole circuit, as soon as one XSPICE device is present, and the assay is the only bench with XSPICE devices (the d_cosim sequencer and its bridges). Each LO edge is a breakpoint, after which the integration restarts at first order with a short step. In the ss_cold burst the LNA outputs clip at both rails on every RF cycle, and the stops name that output. With the default tolerance restored the same deck runs through with the clock in either phase, so we read the stop as the tightened error test failing on the clipped output at a breakpoint. We did not trace it inside the device model.

We reproduced the stop on the deck of commit 9dac838 at ss_cold with the clock moved into phase with the LO (a copy of the signoff run folder, run by hand):

| run | trtol | max step | result | burst (mVpp) | recovery (us) | echo gain (dB) | analysis CPU (s) |
|---|---|---|---|---|---|---|---|
| clock in phase | 1 (forced) | 2 ns | stopped at 30.02 us, node xdut.lnan | | | | 292 to the stop |
| clock in phase | 7 (`set xtrtol=7`) | 2 ns | ran through | 318.5 | 7.80 | 70.18 | 249 |
| clock 10 ns late, the bench | 1 (forced) | 2 ns | ran through | 338.8 | 7.10 | 70.17 | 668 |
| clock 10 ns late | 7 | 2 ns | ran through | 324.7 | 6.40 | 70.19 | 288 |
| clock 10 ns late | 7 | 1 ns | ran through | 342.5 | 7.40 | 70.16 | 390 |
| clock 10 ns late | 7 | 0.5 ns | ran through | 346.3 | 7.10 | 70.20 | 541 |

The bench as it now stands (xtrtol 7, 0.5 ns, the 53 us timeline with a settled power-down) ran through at ss_cold with the clock in either phase, with the deck of commit 6aab1b9 and the first-cut blocks of commit 5b363ba (`signoff sim signoff/blorx.toml assay --corner ss_cold --samples 0`, and a copy of its run folder with the clock moved):

| run | burst (mVpp) | recovery (us) | wake-up (us) | echo gain (dB) | analysis CPU (s) |
|---|---|---|---|---|---|
| clock 10 ns late, the bench | 346.3 | 7.10 | 15.5 | 70.19 | 596 |
| clock in phase | 346.4 | 7.00 | 15.5 | 70.16 | 564 |

The CPU times were taken with other simulations sharing the machine, so they compare only roughly.

## Fix

The bench sets `xtrtol=7`, which gives the assay the same error test as every other bench. That alone makes the step control looser than before, and the recovery read 0.7 us short at a 2 ns step. The recovery figure is about twelve time constants of the Q = 40 probe ringing down, and every first-order step after an LO breakpoint damps that ring a little. So the maximum step is now 0.5 ns. There the recovery agrees with the run at trtol 1, the burst level has moved by 1% from the 1 ns run, and the echo gain is unchanged. The deck no longer depends on the phase of the clock.
