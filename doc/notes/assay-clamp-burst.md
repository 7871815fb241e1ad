# Assay bench: burst at the diode clamp

## What was seen

We raised the burst EMF of the assay from 24 mV to 150 mV, which put about 1.37 Vpp on the pins at tt with the first LNA below, where the probe's crossed diodes conduct on every peak. With every block extracted the run stopped at ss_cold with 'timestep too small' at node pd, 0.83 us into the burst, while tt ran through. PD stayed within 1 mV of ground up to the stop and the LNA outputs swung from rail to rail, so nothing physical had happened at PD.

All runs below are `signoff sim ... --corner C --samples 0` of a copy of the assay deck with the 150 mV EMF, on the extracted chain, with other simulations sharing the machine. The first LNA (commit 420f806) couples both gates of each side through MIM capacitors. The second (commit a39071f) takes its NMOS gates straight from the pins and keeps 35 PMOS units a side.

| LNA | corner | integration | result | burst (mVpp) | wake-up (us) | recovery (us) | echo gain (dB) | analysis CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first | ss_cold | trapezoidal | stopped at 31.94 us, node pd | | | | | 378 to the stop |
| first | tt | trapezoidal | ran through | 1368.1 | 15.4 | 7.00 | 66.26 | 694 |
| first | ss_cold | Gear | ran through | 1593.9 | 16.4 | 8.70 | 67.35 | 945 |
| first | tt | Gear | ran through | 1364.2 | 15.4 | 7.90 | 66.20 | 926 |
| second | ss_cold | trapezoidal | ran through | 1596.3 | 14.9 | 8.40 | 67.98 | 948 |
| second | ss_cold | Gear | stopped at 31.63 us, node pd | | | | | 550 to the stop |
| second | tt | trapezoidal | stopped at 32.44 us, node pd | | | | | 400 to the stop |

## Cause

ngspice names the first node in its list that fails the convergence test, not the node that caused the failure. PD and the internal node of the kit buffer that drives it come first after the source nodes, and they sit at 0 V and 1.08 V, so any Newton iteration that does not settle names one of them.

We cut the deck to 3 us in copies of the run folders, run by hand, with the chain at its operating point, PD and ENA from plain sources through the kit buffers and the burst from 0.5 us. The cut stopped 0.53 us into the burst, the full run 0.83 us, and the cut named the buffer's internal node. Saving every node of the cut showed where the iteration went wrong. The non-quasi-static (NQS) state of the PMOS input device XMPN, the channel charge at the collocation points of the kit's RF model (rfmode=1 gives swnqs=5), jumped from -6 to +10 within one 0.7 ps step and then grew past 100 as the steps shrank, before any circuit node had moved by more than 10 mV. In the cut of the second LNA the same device's state took the wrong sign in a single 327 ps step as the output swung from saturation into triode. It stayed on that branch while the device was on and failed 25 ns later, as the device turned off.

These states are stiff. By our estimate from the channel lengths their time constants are tens of picoseconds in strong inversion, so a 0.5 ns step solves their collocation equations as algebraic ones. Under the clamped burst the inputs swing between cutoff and deep triode on every cycle, and we read the jumps as those equations taking a spurious solution of the wrong sign. We did not trace it further inside the model code. With the NQS switch off (swnqs=0) the same cuts run through and nothing else had to change.

A stop is a matter of chance in a given run, so we ran the cut of the second LNA at ss_cold with the burst start moved in eight steps of 7.3 ns:

| cut of the second LNA at ss_cold | stopped |
| --- | --- |
| trapezoidal, as the assay | 6 of 8 |
| Gear | 6 of 8 |
| trapezoidal, trtol 1 | 6 of 8 |
| trapezoidal, reltol 1e-3 | 7 of 8 |
| trapezoidal, input devices with swnqs=0 | 0 of 8 |

Single cuts of the first LNA ruled out the other suspects. The cut still stopped without the crossed diodes, with itl4 at 100, with vntol at 10 uV, with the gate resistance, the substrate network or the junction resistances of the RF model zeroed, and with the merged input devices split into one instance per finger. It ran through with rfmode off, with swnqs=0, with Gear, with reltol 1e-4 and with PD from an ideal source. Of these only Gear was tried on the second LNA, where it stopped as often as the trapezoidal rule. A 1 pS shunt on every node (rshunt) let three of four cuts through, which we also read as chance.

## Fix

The clamp-level assay is a bench of its own, `tb/assay_clamp.spice`. It is the assay deck with the 150 mV EMF, and before the transient it sets swnqs=0 on the models of the four LNA input devices with `altermod`, so they run with quasi-static charges and keep the gate resistance, substrate network and junction resistances of the RF model. A 48 ns RF period against NQS time constants below 1 ns leaves nothing for the NQS model to add, and the runs agree:

| second LNA, extracted | NQS | burst (mVpp) | wake-up (us) | recovery (us) | echo gain (dB) | analysis CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| clamp-level assay at ss_cold | on | 1596.3 | 14.9 | 8.40 | 67.98 | 948 |
| clamp-level assay at ss_cold | off | 1596.5 | 14.9 | 8.40 | 67.94 | 772 |
| 200 mVpp assay at tt | on | 251.7 | 15.0 | 6.40 | 66.70 | 749 |
| 200 mVpp assay at tt | off | 251.8 | 15.0 | 6.40 | 66.69 | 620 |

If the LNA's input devices are renamed, `altermod` finds no model and its error voids the run. A test holds the two decks equal apart from the burst, the comments and these four lines, and checks the names against the devices that carry rfmode=1 in the LNA schematic.

The bench runs at tt and ss_cold. Its rows are the recovery after the burst (at most 10 us, as for the 200 mVpp burst) and the burst level at the pins, at least 1300 mVpp, so that the recovery row is seen to run with the diodes conducting. From `signoff sim signoff/blorx.toml assay_clamp --corner C --samples 0` at commit 64c1663, the drawn blocks after their supply repairs, with two runs at once and other simulations on the machine:

| corner | netlist | burst (mVpp) | wake-up (us) | recovery (us) | echo gain (dB) | analysis CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | extracted | 1353.0 | 15.3 | 7.40 | 66.42 | 751 |
| ss_cold | extracted | 1586.5 | 15.0 | 8.40 | 67.72 | 780 |

The schematic chain at commit a39071f gave 1596.0 mVpp, 8.30 us and 68.50 dB at ss_cold in 583 s.

At tt on the second LNA the recovery is 1.0 us longer than after the 252 mVpp burst of the assay, about what the probe needs to ring down from 5.4 times the amplitude (1.7 time constants of 0.61 us). The figure also moves with the integration method, by 0.9 us at tt on the first LNA (7.0 us with the trapezoidal rule, 7.9 us with Gear). Gear at 0.5 ns lowers the probe's numerical resonance by 0.14%, against 0.04% for the trapezoidal rule, which shifts the phase of the ring against the tone and so the depth of the dip where they cancel. The bench keeps the trapezoidal rule of the assay.

The 200 mVpp assay's burst also clips the LNA at ss_cold, so the same failure could strike it, and it now runs with the same four lines. At tt they moved no figure by more than 0.02 dB (251.7 against 251.8 mVpp, 6.40 us of recovery either way, 66.70 against 66.69 dB) and cut the analysis time from 749 to 620 CPU-seconds; `tests/test_assay_decks.py` holds the two decks equal apart from the burst.
