Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked only from the specification and the plan. A second review of the same plan added S1 and S2. The changes that the first transistor-level cut made to the plan (sequencer counts, the reference window, the bias distribution, the loop joints, the isolation nodes and the assay timeline) were reviewed in the same way, from the specification and a written account of the change only, which added C1 to C3. The landed first cut was then read and re-simulated as a design review would, at the locked corners and at crossings they do not visit, which gave V1 to V8. The repairs, the crossings (X1), the mismatch runs (M1) and the drawn LNA (L1) changed the blocks again, and that change was reviewed once more from the specification and a written account of the change only, which added A1 to A5. The sequencer's synchronisers and clock gate, the real-number model with its bench and the stock flow were reviewed in the same way (Q1 to Q7), and so was the mixer's LO hold while ENA is high, which that work brought in (E1 to E3). The finished specification was then tried as a new user would and re-simulated one bench at a time (W1, W4, W6 and N1 here). Drawing the VGA, mixer, bias cell and isolation switch, the extraction with merged fingers and the RF model on the LNA inputs were reviewed from the specification and a written account of the change only, with one bench at a time re-simulated, which added G1 to G4. The findings of the reviews of the drawn blocks and of the supply plan that the repair of the drawn blocks answers, and the review of that repair (RV1 to RV7), stand in a table of their own at the end. Every finding below changed the plan, the circuits, the benches or the datasheet, or stands on the open list, and none eased a limit. The last column names the row or test that covers the finding and its state on this revision: met (the row passes at every corner it runs), pending (on the open list) or not yet built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - With 5 pF input coupling, each LNA gate (2 to 9 pF with Miller) loses 4 to 7 dB from the pin, so gain reads 50 to 54 dB and noise 1.9 to 2.6 nV/rtHz at ss_hot.
     - high
     - Coupling capacitors of 42 pF (NMOS) and 84 pF (PMOS), at least 8 times each gate with its Miller part.
     - Rows lna_pin_to_ngate and lna_pin_to_pgate (at least -1 dB), gain and noise. Met.
   * - R2
     - A 100 kohm bias resistor behind a small capacitor adds 0.6 to 0.8 nV/rtHz.
     - medium
     - 205 kohm bias resistors behind the capacitors of R1.
     - Noise bench, each resistor referred to the pins (r_lna_* figures, each under 0.06 nV/rtHz). Met.
   * - R3
     - Bias time constants of 1 to 10 us break the wake-up slot and keep burst charge.
     - high
     - Transmission gates across the four LNA bias resistors, closed while ENA is high.
     - Rows wakeup, wakeup_mismatch and recovery. Met.
   * - R4
     - NMOS isolation switches on nodes near 0.7 V have no gate drive at ss_cold.
     - high
     - PMOS-input VGA with its gates and outputs near 0.3 V, every isolation switch on such a node.
     - Row iso_on_resistance (122 ohm at ss_cold), recovery at ss_cold. Met.
   * - R5
     - An NMOS VGA with rppd loads runs its pair into triode at ss_hot.
     - medium
     - PMOS pair with bleed sinks taking part of each branch current.
     - Row vga_headroom (at least 0.1 V), gain at ss_hot. Met.
   * - R6
     - Doubling one rsil section costs only 2 to 3 dB, so that planted fault is never caught.
     - high
     - The fault removes the gain-step inverters instead, so code 11 keeps every section.
     - Fault vga_no_inverters, aimed at the gain row. Met.
   * - R7
     - On a 100 us supply ramp the cell cannot start before the supply is up, so a start time taken from the ramp start fails.
     - medium
     - Time the ramp case from VDDA reaching its corner value, report the larger of the two cases, and print the run length if the cell never starts.
     - Rows startup and startup_mismatch, fault bias_startup_gate. Met.
   * - R8
     - A TX_REQ shorter than T_LEAD leaves ENA high until reset.
     - medium
     - ENA is a level (TX_REQ or the tail timer), the tail timer restarts on every TX_REQ fall, and reset holds PD and ENA high.
     - Sequencer bench in make test (TX_REQ of 1, 9, 10, 11 and 200 clocks, reset and ASSAY drop in a burst, TX_EN never without ENA). Met in make test. The signoff row sequencer_bench needs the bench around the model and is not yet built.
   * - R9
     - Gain taken as IF over pin amplitude in one window cancels the ring-down and reads a chain 1.7 dB low as recovered.
     - medium
     - IF amplitude alone, by a one-cycle DFT over 1 us windows stepped by 0.1 us, against a settled reference window.
     - Measurement tests with known answers, rows recovery and wakeup. Met.
   * - R10
     - A single mixer folds the image and the LO third-harmonic bands onto the IF, 3.4 dB above the spot density.
     - medium
     - The row stays the 21 MHz spot density. The noise bench also gives 19, 59 and 61 MHz and the folded estimate for the datasheet.
     - Noise bench figures en19_nv, en59_nv, en61_nv and en_folded_nv. Met.
   * - R11
     - The locked table is of kind models, which runs no DRC, LVS or extraction, so the layout fault has nothing to fail.
     - high
     - A second configuration of kind analog for the drawn LNA.
     - signoff/blorx_lna.toml: DRC, LVS, C-only extraction, row lna_noise on the extracted LNA at four corners, and the layout fault lna_missing_pmos_unit aimed at LVS. Met.
   * - R12
     - With rfmode=0 the gate-resistance noise never reaches the figure.
     - low
     - rfmode=1 on the LNA input devices. Reversed once the LNA was drawn (L1), and restored once the extraction merged the fingers (G2).
     - Noise rows, met with the gate-resistance term: 1.31 nV/rtHz at ss_hot in the CI run of 8e4bc22.
   * - R13
     - One extracted device per finger makes the assay run five times longer.
     - low
     - Few multi-finger devices, and the CPU time of each bench recorded.
     - CPU times in the README, from the CI runs. Magic extracts one device per finger whatever the script draws, so the extraction now merges parallel fingers (note on the merged extraction): 115 transistors for the 1,599 fingers of the five drawn blocks. The longest assay took 482 CPU-seconds in the CI run of 8e4bc22, with every block extracted, under the 15 minutes allowed.
   * - R14
     - Released 2 us after the burst, the interstage capacitors store the ring as an offset.
     - low
     - Interstage time constants of 1 us or less (0.6 us in the VGA, 0.2 us in the mixer).
     - Recovery row. Met.
   * - R15
     - The power table gave 7.5 mW for 5.8 mA at 1.2 V.
     - low
     - Table corrected to 7.0 mW.
     - Row active_power. Met.
   * - S1
     - The plan counted T_SETTLE (4 us) from PD falling. A bias cell that starts in up to the 10 us that its row allows would still be rising when ENA opens, and gain would settle after READY.
     - medium
     - T_SETTLE is 14 us from PD falling, which covers any start-up that meets its row and stays inside the 20 us wake-up limit. The bias cell itself starts in 0.06 us at worst over the corners and 16 mismatch samples.
     - Rows wakeup and wakeup_mismatch (4 samples), startup_mismatch. Met.
   * - S2
     - The reference window just before TX_EN rises overlaps the 0.5 us in which ENA already shorts the chain, so it reads about 6 dB low.
     - medium
     - Wake-up and recovery are referred to a settled window taken with ENA low, first the last window before TX_REQ and, after C1, a window of the chain receiving from its operating point.
     - Measurement test test_assay_figures_of_a_known_run (the chain silent from TX_REQ), rows wakeup and recovery. Met.
   * - C1
     - With the reference taken from the last window before TX_REQ, the window before it always qualifies, so wake_us can never exceed 19.4 us. A gain 2 dB short that recovers with a 60 us time constant after each release passes both wake-up and recovery.
     - high
     - The assay opens with 4 us of the chain receiving from its operating point (PD and ENA held low by the bench), and the window that ends as PD first rises is the reference for both figures. TX_REQ now rises at 25.5 us, after READY.
     - Measurement tests test_a_slow_drift_fails_wake_up_and_recovery and test_assay_needs_its_reference_phase, rows wakeup, wakeup_mismatch and recovery. Met.
   * - C2
     - The sequencer clock keeps running in power-down. About 35 flip-flops and their clock wiring at 20 MHz and 1.32 V draw an estimated 6 to 8 uA from VDDD, which the locked standby row (VDDA only) does not see.
     - medium
     - Gate the sequencer clock while ASSAY is low, leaving only the ASSAY synchroniser clocked, and report the VDDD current in power-down beside the VDDA row.
     - Built: the clock is gated with sg13g2_slgcp_1 while the synchronised ASSAY is low. Stretch row sequencer_standby_current (flow bench, routed netlist on the kit's cell transistors at the fast process, 1.32 V, 125 C): 8.82 uA in the CI run of ddc45f2.
   * - C3
     - The burst level at the pins depends on how hard the precharge switches load the match, so a fixed EMF gave 201 mVpp at ff_hot, 0.5% above the 200 mVpp that the recovery row assumes.
     - low
     - EMF raised to 24 mV, and the level the bench reached is held to 200 mVpp by a row of its own.
     - Row burst_level (at least 200 mVpp, every corner). Met.
   * - V1
     - At ff, 1.08 V, 125 C the mixer transconductor XM1 sits in triode (-0.04 V of |Vds| - Vdsat) and the CMFB device XMCB too (-0.13 V), because the constant-gm bias gives the mixer up to 1.75 times its nominal current. The chain gain falls to 58.8 dB there, and to 60.7 to 61.0 dB at sf and tt at 1.08 V and 125 C.
     - high
     - Mixer sized for the top of the bias range: transconductors at 20 times IB (was 27.5), CMFB tails at 2 times IB, quad 8 um, loads and CMFB diode 40 um in 10 um fingers, IF common-mode reference at 0.58 VDDA. Every saturated signal device of the chain now keeps at least 0.1 V.
     - Rows headroom (every corner, each at both supply and both temperature ends), headroom_corners, gain_crossings, mixer_cm_stability_crossings. Met in the CI run of ddc45f2: headroom 0.115 V at worst (ff, 1.08 V, 125 C), gain 61.8 dB at worst over the crossings.
   * - V2
     - The block benches fed IB from an ideal 20 uA while the bias cell gives 12.3 uA at ss_cold and 34.8 uA at ff_hot, so mixer_conversion read 20.3 dB where the chain's mixer gave 16.4 dB, and no row saw the VGA bleeds (0.077 V) or tails (0.04 V).
     - medium
     - The LNA, VGA and mixer benches take IB from blorx_bias on its own supply. The VGA bleeds take their gate from a copy of the tail diode current and are four times wider, the tails twice, VCM is 0.20 V and the loads 2.4 kohm. A chain bench gives the lowest margin over the LNA inputs (through replica devices, because the extracted LNA renumbers its devices), the VGA pair, tails and bleeds, and the mixer transconductors, loads, CMFB pair and tails.
     - Rows vga_headroom, mixer_conversion, headroom, headroom_corners. Met in the CI run of ddc45f2: vga_headroom 0.126 V, mixer_conversion 19.8 dB, headroom 0.115 V.
   * - V3
     - At ff, -40 C with bcs capacitors the pin-to-PMOS-gate loss is -1.05 dB at 1.08 V and -1.16 dB at 1.32 V, against the row's -1 dB.
     - medium
     - The kit's MIM density rule leaves no room for more coupling capacitance, so a 0.23 pF MIM capacitor from each PMOS gate to the opposite output cancels about three quarters of the PMOS Cgd. Coupling is 55 pF on each NMOS gate and 77 pF on each PMOS gate.
     - Rows lna_pin_to_ngate_crossings and lna_pin_to_pgate_crossings (each locked corner at both supply and both temperature ends, so ff at -40 C with bcs capacitors is run). Met in the CI run of ddc45f2, with the NMOS coupling at 44 pF: -0.83 dB (NMOS gate) and -0.40 dB (PMOS gate) at worst, both at ff, 1.32 V, -40 C.
   * - V4
     - At ff_hot the LO buffer outputs reach 1.384 V on every LO edge, 64 mV above the highest supply.
     - low
     - Most of it is numerical: the trapezoidal rule rings on LA and LB at a 0.5 ns step, and at 0.02 ns the peak is 1.326 V. The mixer bench reads the peak from its own 150 ns run with a 50 ps step, so no circuit change was made.
     - Row lo_overshoot (at most 20 mV above VDDA). Met in the CI run of ddc45f2: 14.6 mV at worst (ss_cold).
   * - V5
     - The receiver loads the match, and the pins carried 8.35 uV while the deck comments said 10 uV.
     - low
     - Part of the shortfall was the 2 ns step, which detunes the Q = 40 probe (9.38 uV at 0.5 ns with the same deck at tt). The gain and assay benches run at 0.5 ns, and the EMF (1.323 uV) gives 10 uV at the pins at tt with the drawn LNA connected. Both benches print the pin amplitude (pin_uv, echo_pin_uv).
     - Gain and assay benches. In the CI run of ddc45f2 the pins carried 9.98 to 10.0 uV over the corners.
   * - V6
     - PD was high for only 1 us before ASSAY rose, so the wake-up started from a power-down that had not settled, and read 0.1 to 0.3 us short.
     - low
     - The assay holds power-down for 6 us (ASSAY at 10 us), by which time the coupling nodes are within 1.5 mV of their power-down levels at ss_cold.
     - Rows wakeup and wakeup_mismatch. Met in the CI run of ddc45f2: 15.4 to 16.3 us.
   * - V7
     - The ss_cold assay stopped on 'timestep too small' in the burst unless the clock edge sat 10 ns after the LO edges.
     - medium
     - ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present. The assay restores the default (xtrtol 7) with a 0.5 ns step, and then runs through with the clock in either phase.
     - Every assay run in CI, at four corners and four mismatch samples. All eight assay runs of the CI run of ddc45f2 ran through.
   * - V8
     - At ss_hot the spot density is 1.27 nV/rtHz and the folded estimate 1.89 nV/rtHz, mostly the 19 MHz image of a single mixer with a 1 MHz IF.
     - record
     - None. The noise row is the 21 MHz spot density at the LNA input, as the specification defines it. The folded figure stays on the datasheet as a labelled estimate.
     - Noise bench figure en_folded_nv. Recorded.
   * - X1
     - The locked corners do not visit ff at low supply, ss at high supply, tt at its supply and temperature ends, or process against passives.
     - medium
     - Each block bench and the chain gain were run at ten crossings by `make crossings`, and every crossing that failed or came within 10% of a limit became a row of its own. See the note on crossed corners.
     - Rows with crossings in signoff/blorx.toml. Met at every supply and temperature crossing in the CI run of ddc45f2. The passives crossings are run by `make crossings` (note on crossed corners).
   * - M1
     - The common-mode loops, the recovery and echo gain, and the IF DC offset had no mismatch run.
     - medium
     - Fixed-seed samples: 8 on each loop, the 4 assay samples of wakeup_mismatch for recovery and echo gain, and 8 on the IF offset, printed as a stretch row with its sigma.
     - Rows lna_cm_stability_mismatch, mixer_cm_stability_mismatch, recovery_mismatch, function_mismatch, if_offset (stretch). Met in the CI run of ddc45f2: loops 103.8 and 72.8 deg, recovery 6.0 us and echo gain 66.0 dB at worst. IF offset sigma 12.4 mV, which misses the stretch goal of 10 mV and stands on the open list.
   * - L1
     - With rfmode=1, signoff gives each of the 88 extracted input fingers the RF model, and the assay with the drawn LNA did not finish in 30 minutes at tt (the gain bench took four times as long).
     - medium
     - The input devices run without the RF model. The noise then leaves out gate resistance and the RF gate noise, which read 0.037 nV/rtHz at tt and 0.040 nV/rtHz at ss_hot on the extracted LNA bench. The datasheet gives the noise with that term named.
     - Row lna_noise and noise. Superseded by the merged extraction (G2), which carries the RF model: noise 1.31 nV/rtHz and lna_noise 1.29 nV/rtHz at ss_hot in the CI run of 8e4bc22.
   * - A1
     - The kit recommends at most 174,800 um² of MIM per chip (MIM.gR). The LNA alone uses 173,100 um², and with the VGA (19,600 um²) and the mixer (11,300 um²) the macro uses about 204,000 um², 17% over. A DRC run on the LNA cell alone passes.
     - medium
     - VGA coupling cut from 14.7 to 5.0 pF and mixer coupling from 6 to 4 pF, each with its gate resistors raised so that the coupling time constant stays, and the LNA's NMOS coupling from 55 to 44 pF (32 units a side). The macro's MIM is 174,100 um². The extracted NMOS gate loses 0.83 dB at the worst crossing, and the gain at ff_hot falls by about 3 dB.
     - Test test_the_macro_fits_the_kit_recommendation (tools/mim_area.py over the block netlists), rows lna_pin_to_ngate_crossings, mixer_conversion, gain, noise and recovery.
   * - A2
     - After power-down the NMOS gates of the LNA charge from IB alone while ENA is high, about 5 us at ss_cold (12.3 uA into 2 x 55 pF), not the 0.3 us that the schematic comment gave. A sequencer that released ENA after 2 us would leave the gates on their 11 ms bias time constant, and the wake-up would fail.
     - medium
     - The sequencer holds ENA for 14 us after PD falls, which covers it. Comments and block note corrected.
     - Rows wakeup and wakeup_mismatch (the slowest wake-up is at ss_cold). Met in the CI run of ddc45f2: 16.3 us at ss_cold.
   * - A3
     - The standby current at ff_hot had come to 9.5 to 9.7 uA against 10 uA: the wider NMOS fingers of the drawn LNA leak 2.7 uA a side, and the wider VGA devices add about 1.8 uA.
     - medium
     - In power-down the VGA opens its VCM load and pulls VCM to VDDA, so the pair is off and the tails see no drain voltage (VGA from 2.5 to 1.8 uA). The LNA leakage is left as it is, because the input fingers are drawn.
     - Rows standby_current and standby_corners. Met in the CI run of ddc45f2: 9.30 uA at ff_hot, 7% under the limit.
   * - A4
     - With one extracted device per finger and a 0.5 ns step, one assay corner takes about 14 minutes of CPU, over the 10-minute target.
     - medium
     - Recorded at first. A merge into multi-finger devices (ng) had moved the gain by 0.17 dB. The extraction now merges the fingers into m copies of one finger, which keeps the gain of the per-finger netlist within 0.06 dB (note on the merged extraction).
     - CPU time table that `.ci/run` prints: the longest assay took 482 CPU-seconds in the CI run of 8e4bc22, with every block extracted.
   * - A5
     - At ss, 1.08 V and 125 C with bcs resistors, a crossing that no locked corner reaches, the VGA tails keep 0.097 V and the mixer transconductors 0.097 V.
     - low
     - Mixer quad 12 um, and the VGA VCM set between the pair margin (worst at ff, 1.08 V, 125 C) and the tail margin (worst at that crossing). The crossing is part of `make crossings` now.
     - Note on crossed corners: 0.109 V (VGA) and 0.112 V (mixer) there.
   * - Q1
     - The model adds its input noise in the time domain and the transistor transient has none. At 1.8 nV/rtHz and a 1 ns step the noise is 40 uV rms per sample against the 10 uV tone, and a 1 MHz DFT over 10 us then scatters the model's gain by 0.5 dB (1.5 dB at worst over 200 seeds), enough to use up the 1 dB of model_agreement or to hide a real gap.
     - medium
     - The model bench reads the model's gain with its noise off (+noise=0). The noise stays in the model for the sweeps, seeded.
     - Test test_gain_is_the_product_of_the_stage_gains (the noise-free model gives the product of its stage gains). Row model_agreement.
   * - Q2
     - READY rises 399 gated clocks after PD falls and 200 clocks after the burst ends, at the edges of the wakeup and recovery rows, and the sequencer bench around the model checked READY with the typical corner's parameters only, where wake-up and recovery are fastest.
     - medium
     - The sequencer bench runs the model with the parameters of each of the four corners (model/blorx_rx_CORNER.params, written by `make model-params`). The counts stay, because the transistor chain is settled 16.3 us after PD falls and 7.1 us after TX_EN falls at its worst corner (CI run of ddc45f2), and the recovery row is measured from the fall of TX_EN, which the sequencer controls.
     - Row sequencer_bench, over the four parameter files.
   * - Q3
     - The VDDD current in power-down from OpenSTA's power report uses the kit's Liberty, which has no corner at the fast process and 125 C, where leakage is largest (the fast Liberty is at -40 C).
     - medium
     - The flow bench also simulates the routed netlist on the kit's cell transistors in ngspice at the fast process, 1.32 V and 125 C, with CLK running and ASSAY low, and prints that current as vddd_pd_ua. The Liberty estimate is printed beside it.
     - Stretch row sequencer_standby_current (printed, the specification sets no VDDD limit): 8.82 uA in the CI run of ddc45f2.
   * - Q4
     - Whether the planted VGA fault moves the model's gain under 55 dB depends on the margin between the maximum gain and the gain of the code that the fault leaves.
     - low
     - None needed. With the fault the model's gain is 50.2 dB (tt), 53.9 dB (ss_cold), 46.0 dB (ss_hot) and 45.6 dB (ff_hot), so model_gain fails at every corner, 9.4 dB under the limit at ff_hot.
     - Fault vga_no_inverters_model (fails spec:model_gain).
   * - Q5
     - With TX_REQ held high, ASSAY low for 40 ns across one clock edge gave a 50 ns power-down pulse, and after the wake the held request fired the transmitter again for 1.5 us while the bias was restarting.
     - low
     - A request counts only once TX_REQ has been low since PD fell, so a request held across a dropped ASSAY or a reset never fires again on its own. TX_EN still follows ASSAY at once, so an ASSAY glitch shorter than two clocks can let TX_EN back on for up to two clocks before the synchronised ASSAY ends the burst.
     - Sequencer bench, case held_request (fails on the previous logic), and the model bench's ASSAY drop and ASSAY glitch cases.
   * - Q6
     - TX_EN is T_LEAD (0.5 us) shorter than TX_REQ, so a host that sets pulse lengths by TX_REQ gets every pulse 0.5 us short.
     - low
     - None. This is the specified rule, and the datasheet's timing table gives it.
     - Sequencer bench, TX_EN length for requests of 1, 9, 10, 11 and 200 clocks.
   * - Q7
     - Input delays on ASSAY, TX_REQ and RST_N against CLK time paths from a host that shares no clock, so those checks prove nothing.
     - low
     - The constraints bound ASSAY, TX_REQ and RST_N to every register by 10 ns without clock latency, bound ASSAY and RST_N to TX_EN by 10 ns, and drop hold checks from the host's inputs, with the reason for a safe reset release given beside them. In the next-state logic PD takes precedence over the burst-end restart of the tail and recovery timers.
     - Rows sequencer_setup, sequencer_hold and sequencer_routed.
   * - E1
     - In the transistor assay at tt the IF carried 167 mV at 1 MHz during the burst against 127 mV at the pins (+2.3 dB): the saturated LNA drives past both isolation pairs and the mixer converts it. Holding one quad pair on stops the conversion but passes about 39 mV of 21 MHz to the IF, which a 1 MHz check over whole cycles reads as nothing and an ADC sampling at a divisor of 20 MHz folds onto 1 MHz.
     - medium
     - While ENA is high both pairs of the quad are held on, so each transconductor's current splits evenly and the differential IF carries nothing of the burst at any frequency. The assay measures the burst at the pins over the IF, RMS over the whole band of each, and the sequencer bench compares the two the same way.
     - Row burst_rejection (at least 0 dB, every corner): 61.5 dB at worst (ss_hot) in the CI run of ddc45f2. Row sequencer_bench.
   * - E2
     - With unequal gate depths from ENA to LA and LB, the quad can pass a moment with both pairs off at an ENA edge, and LA's AND-OR-invert stack against LB's NOR gives the two LO phases unequal delays in normal operation.
     - low
     - Both LO buffers have the same AND-OR-invert stack fed from one ENA inverter. Holding both pairs on makes each ENA edge turn a pair on before the other turns off. Switching resumes at the ENA fall, not at the next LO edge.
     - Mixer bench: LA and LB peaks equal at every corner (row lo_overshoot); rows recovery and wakeup.
   * - E3
     - Nothing compared the model with the transistors while ENA is high, and a model that shorts its inputs ideally passes the sequencer bench's burst check under any LO scheme.
     - medium
     - The model's mixer gives zero while ENA is high, as the transistor quad with both pairs on does to within its mismatch. The transistor chain is held to the same rule by row burst_rejection at every corner.
     - Rows burst_rejection and sequencer_bench.
   * - W1
     - The power-down row counts VDDA alone: 9.30 uA at ff_hot (7% margin), while the sequencer's VDDD draws 8.82 uA at the same process, supply and temperature, about 18 uA together against the 10 uA aimed at.
     - high
     - The row stays on the hard macro's VDDA. The sum of the two supplies is printed with the run's figures as the goal powerdown_both_supplies_ua and stands on the open list until the sequencer's leakage comes down. The drawn blocks keep the VDDA figure where it was: the VGA opens the drain of XM16 in power-down, so its wider tails leak no more than before.
     - Goal powerdown_both_supplies_ua, rows standby_current and standby_corners. Pending: 17.97 uA (VDDA 9.16 uA, VDDD 8.82 uA) in the CI run of 8e4bc22, standby_current met there.
   * - W4
     - At fs, 1.08 V, 125 C with bcs passives, over 8 mismatch samples, the mixer's CMFB device XMCB kept 0.0978 V and the VGA tails 0.0984 V against 0.1 V. CI visited no sf or fs crossing, and the headroom rows had no samples.
     - low
     - Mixer loads and CMFB diode 1.5 times wider (60u in six fingers), which lowers the diode's Vsg and gives XMCB about 33 mV. VGA tail and reference units from 64u/1u to 96u/0.75u, about 25 mV more on the tails. Row headroom_mismatch (8 samples), and `make crossings` runs sf and fs at 1.08 V and 125 C with every passive set and the headroom bench over 8 samples at every crossing.
     - Rows headroom_mismatch, headroom and headroom_corners; the crossings run (note on crossed corners). Met in the CI run of 8e4bc22: headroom_mismatch 0.153 V and headroom 0.121 V (ff, 1.08 V, 125 C) at worst. In `make crossings` on a fresh clone of 8e4bc22 the worst of 8 samples was 0.121 V or more at the sf and fs crossings and 0.106 V over all 17 crossings.
   * - W6
     - The planted logic fault replaced the whole ENA expression, which no designer would do by slip.
     - low
     - The fault leaves the tail term out of the ENA expression, so ENA falls with TX_EN at the end of every burst instead of T_TAIL later.
     - Fault sequencer_no_tail, aimed at sequencer_bench (28 failures over the four parameter files). Caught in the CI run of 8e4bc22.
   * - N1
     - `make assay` in a fresh clone stopped with 'there is no file build/layout/blorx_lna.gds', because the target built the sequencer but not the layout that the configuration names.
     - medium
     - Every make target that runs a bench depends on the layouts and the sequencer it needs, and each README command was run on a fresh clone of the final revision.
     - Every README command on a fresh clone of 8e4bc22, each ending without error (times in the README).
   * - G1
     - Once the VGA was drawn, its planted fault no longer applied: the patch's context named the bent rsil section that the drawing split, and a fault in the schematic alone would only have made the extraction disagree with the schematic, so neither gain nor model_gain could miss for the right reason.
     - high
     - The VGA and bias faults patch the schematic and the drawing alike and rebuild with `make layout`, so LVS still matches and only the rows move (VGA gain 0.87 dB at code 11 and ss_cold under the fault).
     - Faults vga_no_inverters, vga_no_inverters_model and bias_startup_gate. Caught in the CI run of 8e4bc22: gain 45.1 to 52.9 dB and model_gain 45.0 to 53.0 dB under the VGA fault, start-up 130 us at ss_cold under the bias fault.
   * - G2
     - The merged extraction writes each LNA input device as m one-finger RF instances, where the schematic has 4-finger units. Per finger the model counts rgo 20 or 24 times in parallel and adds its small-device gate capacitance, so the noise reads 1.311 against 1.363 nV/rtHz at ss_hot and the pin-to-PMOS-gate loss 0.11 dB more.
     - medium
     - None to the netlist. Every finger of the drawing is contacted at both ends, so one RF instance per finger is what Magic extracts and what a per-finger extraction simulates, and it stands closer to the drawing's own estimate of the gate resistance (1.9 and 4.9 ohm a side) than the unit form (9.5 and 8.3 ohm). The block note and the datasheet give the unit form as the upper bound.
     - Runs of the LNA and noise benches with the input devices written both ways (LNA block note). Rows noise and lna_noise, met by 0.44 nV/rtHz or more in either form.
   * - G3
     - The crossings run took the headroom over mismatch samples but neither recorded nor judged it, so a sample under 0.1 V would only scroll past.
     - low
     - The crossing table gives the worst of the 8 samples at every crossing, marks any headroom under 0.1 V and then fails `make crossings`.
     - Tests of tools/crossing_table.py (worst sample in either order, a missing sample fails, a miss is marked); the crossings run recorded in the note on crossed corners.
   * - G4
     - The GDS rule did not depend on layout/draw.tcl, which every block script sources, so an edit there rebuilt nothing in an existing tree.
     - low
     - The rule depends on it.
     - Makefile; `make layout` after touching draw.tcl rebuilds all five blocks.

Review of the drawn blocks and of the supply plan
-------------------------------------------------

The drawn blocks were reproduced on a clean clone and read as a design review reads drawn blocks (D1, A1, H1 here), and the plan's supply, pin and metal rules were then checked by arithmetic (S1, S3, S5). W2 and P2 come from the earlier reviews of the finished specification and of the plan for the drawn macro. These letters belong to those reviews and are not the rows of the same letters above. The repair of every drawn block for current, antennas and MIM then changed the LNA's input, each block's supply pins and the antenna protection, and that change was reviewed from the specification and a written account of the change only, with short runs, which added RV rows. VD1 narrows the datasheet's supply and logic levels.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - D1
     - Every block took VDDA and VSSA on a 1.2 um Metal4 trunk. In the LNA at ff, 1.32 V, 125 C it carried 6.72 mA, 5.6 mA/um against 2 mA/um, 0.56 mA a Via3 cut against 0.4, and about 27 ohm from pin to source at 125 C, which took the current to 4.09 mA and the noise from 1.13 to 1.25 nV/rtHz, none of it seen by the capacitance-only extraction.
     - high
     - Every block's supply pins are vertical Metal4 straps over its device rows, each dropping Via3 arrays onto every source bus of its net along the row. Each block note tables its supply paths at 125 C (current, narrowest width, cuts, density, resistance, drop). The LNA's paths drop at most 2.6 mV and use at most 40% of any limit; the VGA's 0.8 mV, the mixer's 1.4 mV and the bias cell's 0.8 mV. The VGA's DC-carrying signal nets were rewired too, once the same count showed that their wiring would have cost 3.2 dB of gain at ff_hot (note on the VGA's signal wiring).
     - Supply tables in the block notes; `make supply-rerun`, the LNA bench at ff, 1.32 V, 125 C with its drawn supply resistances added: 6.600 against 6.720 mA (1.8%) and 1.126 against 1.122 nV/rtHz. signoff checks neither, so the open list holds the 'tool:' row supply-paths. Met by the rerun; the tool row stands.
   * - S1
     - A via stack sized for density alone (17 cuts a level) drops 37 mV at 20 ohm a cut for the LNA's 6.72 mA, and about 50 mV at 125 C.
     - high
     - Each via level sized for its share of the drop: the LNA's NMOS source bus takes 240 Via3 cuts from three straps and its PMOS bus 896 from seven, each source strip 12 (NMOS) or 28 (PMOS) Via2 cuts, so Via3 drops 0.88 mV and Via2 0.76 mV at most.
     - The cut columns of the supply tables, counted from the GDS by `tools/lna_supply.py` (LNA) and by hand from the GDS (other blocks). Met.
   * - S3
     - The LNA's replica XMBN sat on a rail of its own, 61 um of trunk from the inputs' source bus, so a 10 mV drop on the inputs' path cut their current by 7.7%.
     - high
     - XMBN stands at the end of the NMOS input row with its source on the inputs' source bus, which the straps feed along its length. Each other block keeps its references on the buses of their mirrors.
     - LNA supply table: the replica's source is 1.7 mV at most from the farthest input finger's source at ff, 1.32 V, 125 C; the rerun of D1 puts the replica on the bus node. VGA: references within 0.22 mV of their mirrors. Mixer: XMB within 0.28 mV of the transconductor sources. Bias cell: XMN1 and the resistor end 0.25 mV apart. Met.
   * - S5
     - Resistances taken at room temperature read 10 mV where the path drops 13.5 mV at ff, 1.32 V, 125 C, since the kit's wires rise by 3.53e-3/K.
     - medium
     - Every sheet and cut resistance in the tables and in the rerun is the technology LEF's value times 1.35.
     - `tools/lna_supply.py` (its HOT factor) and the block notes' tables. Met.
   * - A1
     - The kit's antenna deck found 26 Ant.b markers in the LNA, 23 in the VGA and 26 in the mixer, on small gates whose nets come from the pins (PD, ENA, G1, G0, LOP, LON) and cross each block on Metal3 rails and Metal4 trunks with no diffusion on the net.
     - medium
     - Every rail that carries such gates also carries a diffusion on the net: a 1 um transistor with gate, drain and source on the net, n+ on every net driven from outside the VDDA domain (RV5). The kit's dantenna was tried first and stalled the assay on the PD edge, since its model puts a 0.7 us transit time behind 1.1 Mohm (note on the LNA's supply straps and antenna protection).
     - `make antenna` (tools/antenna.sh) in `make test`: the deck on every drawn block, failing on any marker, a failed run or a missing report; tests of it on a drawn gate with and without a diffusion. No marker in any block. signoff runs no antenna rules, so the open list holds the 'tool:' row antenna-rules. Met.
   * - H1
     - A burst at the clamp of the probe's crossed diodes (1.37 Vpp at the pins at tt) stopped the extracted chain's assay at ss_cold on 'timestep too small' at node pd, inside the burst, while PD stayed within 1.3 mV of ground.
     - medium
     - The stop is numerical: ngspice names the first node that fails its test, and what failed was the non-quasi-static charge state of the LNA's RF input devices (swnqs=5), which jumps to a spurious solution when a clipping burst drives the inputs between cutoff and triode (6 of 8 short cuts at ss_cold stopped with it, none without it). Both assay decks run the four input devices with quasi-static charges and keep the rest of the RF model, since those states' time constants are under 1 ns against the 48 ns RF period; figures move by 0.05 dB at most (note on the assay at the diode clamp).
     - Bench assay_clamp with rows clamp_recovery (at most 10 us) and clamp_burst_level (at least 1300 mVpp) at tt and ss_cold, and test tests/test_assay_decks.py (the two decks equal apart from the burst; the altered devices are those with the RF model). In the CI run of 11e0181 the recovery was 7.4 us (tt) and 8.4 us (ss_cold) with 1,351 and 1,588 mVpp at the pins. Met.
   * - W2
     - The macro held 174,082 um2 of MIM against the kit's recommended 174,800 um2 for a whole chip.
     - high
     - The NMOS gates of the LNA are biased from the pins, so their coupling array is gone, and the PMOS coupling is 35 units a side: the LNA holds 63,300 um2 and the macro 78,700 um2, room left for the I/Q mode's second mixer.
     - Row mim_area of the chain configuration (`python3 tools/mim_area.py`, at most 87,400 um2) and its test. Met.
   * - P2
     - No single MIM option reached the LNA's share: a -1 dB loss at the worst crossing needed about 88,500 um2 for the LNA, and gates biased from the pins met the probe model's 100 kohm to ground.
     - high
     - Options compared on the LNA bench (note on the LNA's MIM budget): neutralised NMOS gates need at least 76,000 um2 and swing by 0.4 dB per micron of the neutralising capacitor; pins with 35 PMOS units lose 0.66 dB at worst, extracted. The probe model lost its resistors to ground, every bench source reaches the pins through 10 nF, and the datasheet forbids a DC path on the board.
     - Rows lna_pin_to_pgate and lna_pin_to_pgate_crossings (-0.66 dB at ff, 1.32 V, -40 C, extracted), noise, gain and recovery rows. Met.
   * - RV1
     - With the NMOS gates on the pins, their level is the charge that the match's series capacitors (2 x 142 pF) hold against the coil. After a long sleep those capacitors are empty: the ss_cold assay with the probe's coil return switched to 100 ohm during power-down read 53 us of wake-up, and with the coil grounded IB alone (12.3 uA) charged the pins to 0.376 V in the 14 us of ENA, the LNA's gain back within 1 dB only after about 80 us.
     - high
     - The bias cell gives the LNA three times its former current and the replica three fingers, so the precharge switches charge the 284 pF in about 4 us at ss_cold at an unchanged bias level. The probe model's coil returns to ground at its centre tap, and the datasheet requires a DC return on the coil side of the match (note on the LNA's pin bias and the wake-up).
     - Rows wakeup and wakeup_mismatch, now from empty capacitors. In the CI run of 11e0181 the wake-up was 15.0 to 15.4 us over the corners and 15.3 us in each of 4 samples, with the pins at 10 uV at the end of power-down (note on the LNA's pin bias). Met.
   * - RV2
     - The assay held power-down for 6 us, which left the capacitors of RV1 mostly charged behind the probe's 100 kohm coil return, so the wake-up row ran from a state that a real sleep never leaves.
     - medium
     - With the coil grounded, the PD clamps empty the capacitors with a time constant of about a microsecond, so the 6 us of power-down is settled.
     - Rows wakeup and wakeup_mismatch, from the assay with the probe model of RV1.
   * - RV3
     - The model's wake bench drove the pins from 100 ohm to ground, which held the LNA off there: wake_tau read 0.42 us at tt against 1.51 us in the committed parameters.
     - medium
     - The wake bench drives the pins through the probe model with no EMF, and the parameter files were made again.
     - The model bench (wake_tau_us) and `make model-params`; rows model_gain and model_agreement.
   * - RV4
     - The VGA and the mixer had no antenna protection in the revision that was reviewed, so the deck found 23 and 26 markers.
     - medium
     - Both blocks are protected (ties in the VGA, n+ diffusions in the mixer).
     - `make antenna` in `make test`. No marker.
   * - RV5
     - PMOS ties on PD and ENA put p+ diffusion in the VDDA n-well on nets driven from VDDD: with VDDA off and the sequencer in reset (PD and ENA high), 25.6 mA flowed from each into VDDA at tt, a latch-up trigger. The mixer's and bias cell's dpantenna diodes on PD, ENA, LOP and LON are the same diffusion.
     - medium
     - Nets from outside the VDDA domain (PD, ENA, G1, G0, LOP, LON) carry n+ diffusions only. The PMOS ties on PD_B and ENA_B, which the block's own inverters drive, stay.
     - Test tests/test_external_nets.py: no PMOS drain or source and no dpantenna on those nets in any block. Met.
   * - RV6
     - The row lna_pin_to_ngate reads 0 dB by construction once the NMOS gates are the pins.
     - low
     - The row stays, with its reason in the configuration: it holds any coupling put back between pin and gate to -1 dB.
     - Row lna_pin_to_ngate. Met (0 dB).
   * - RV7
     - The LNA's note still named the diodes that the ties replaced.
     - low
     - Notes brought in line.
     - LNA block note.
   * - VD1
     - PD and ENA high at a VDDD below VDDA leave PMOS gates on VDDA conducting, and the VDDA power-down current fails 10 uA at the fast process and 125 C.
     - high
     - VDDD is tied to VDDA.
     - Datasheet pin table.
