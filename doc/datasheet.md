# BLORX receiver datasheet

BLORX is a hard-macro receiver for NMR relaxometry on IHP SG13G2. It amplifies the proton signal from a matched coil at 21 MHz, converts it with a 20 MHz LO to a 1 MHz IF for an off-chip ADC, and stays connected to the coil while the transmitter fires. A SystemVerilog sequencer on VDDD, which is tied to VDDA, times power-up and the isolation pulse around each excitation, and puts the chain into power-down between assays. A real-number SystemVerilog model of the chain, with its parameters taken from block simulations at each corner, serves system simulations.

```
          RFP/RFN                 LNA out          VGA out                  IFP/IFN
 coil ──► LNA ───────────► Cc ──┬─► VGA ─────────┬─► Cc ─► Gilbert mixer ─► IF pole ─► ADC
 match    │   (current reuse,   │   (PMOS pair,   │        (tail-less, PMOS     ▲
 diodes   │    resistive CMFB)  ISO  rsil steps   ISO        load, own CMFB)    LOP/LON 20 MHz
          │                     │    G1 G0)       │          quad held on
      precharge ◄───────────────┴────── ENA ──────┴──────────── while ENA
      bias cell (beta multiplier with start-up) ──► IB of every block, PD
      sequencer blorx_seq (VDDD, 20 MHz) ──► PD, ENA, TX_EN, READY
```

The LNA is a current-reuse complementary stage, so the NMOS and PMOS transconductances of each side share one branch current and both count toward the noise. Every figure below was simulated by `signoff run` as `.ci/run` ran it on a clean clone of commit 11e0181, unless a section names another run. Each figure says whether it comes from the real-number model, the schematic or an extracted layout. All five analog blocks (LNA, VGA, mixer, bias cell and isolation switch) are drawn in Magic, and every chain figure simulates their extracted netlists (capacitance only, parallel fingers merged). The nets between blocks carry estimated wire loads until the top level is drawn.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| RFP, RFN | in | from the coil match, 200 ohm differential; the NMOS input gates, biased inside through 205 kohm to about 0.42 to 0.55 V. The match must couple through series capacitors, nothing on the board may give either pin a DC path, and the coil side of the match must return to VSSA at DC (for example a grounded centre tap) |
| LOP, LON | in | 20 MHz square, 0 V to VDDA, from 50 ohm with 1 ns edges |
| IFP, IFN | out | 1 MHz IF into 3 pF per side and 50 kohm differential |
| G1, G0 | in | VGA step, 0 V or VDDA; 11 is the maximum gain, steps of about 6 dB |
| PD | in | power-down, 0 V or VDDA, high is off; from the sequencer through a kit buffer |
| ENA | in | isolation and precharge, 0 V or VDDA; high at wake-up and while the transmitter fires; from the sequencer |
| VDDA, VSSA | supply | 1.08 V to 1.32 V |
| CLK | in | sequencer clock, 20 MHz |
| RST_N | in | sequencer reset, low is reset, asynchronous |
| ASSAY | in | from the host, high for an assay; no timing relation to CLK |
| TX_REQ | in | from the host, high for an excitation; no timing relation to CLK |
| TX_EN | out | fires the transmitter |
| READY | out | high when the IF is settled and may be sampled |
| VDDD, VSSD | supply | sequencer supply, tied to VDDA and VSSA |

## Sequencer timing

ASSAY and TX_REQ each pass a two-flop synchroniser. The clock is gated by the kit's clock-gating cell (sg13g2_slgcp_1) while the synchronised ASSAY is low, so that only the ASSAY synchroniser is clocked in power-down. The counts are parameters of `rtl/blorx_seq.sv`, in clocks of 50 ns.

| Parameter | Clocks | Time | Rule |
| --- | --- | --- | --- |
| synchroniser | 2 | 0.1 us | ASSAY and TX_REQ reach the state 2 to 3 edges after they change |
| T_SETTLE | 280 | 14 us | ENA held after PD falls, while the bias lines, the coupling nodes and the CM loops settle |
| T_WAKE | 400 | 20 us | PD fall to READY |
| T_LEAD | 10 | 0.5 us | TX_REQ (synchronised) high for this many whole clocks before TX_EN rises |
| T_TAIL | 40 | 2 us | ENA held after the later of the TX_REQ and TX_EN falls |
| T_RECOVER | 200 | 10 us | READY low until this long after the later of the TX_REQ and TX_EN falls |

| Output | Rule |
| --- | --- |
| PD | high in reset and while the synchronised ASSAY is low; falls 3 CLK edges after ASSAY rises |
| ENA | high in reset and in power-down, for T_SETTLE after PD falls, while the synchronised TX_REQ is high, and for T_TAIL after the burst |
| TX_EN | T_LEAD after the synchronised TX_REQ rises, with ASSAY high; falls at once with ASSAY or RST_N, and otherwise 2 to 3 edges after TX_REQ falls; never high without ENA |
| READY | T_WAKE after PD falls, low from ENA rising until T_RECOVER after the burst |

A request of N clocks gives N - 10 clocks of TX_EN, so a request of 10 clocks or fewer fires nothing, and every pulse is 0.5 us shorter than its request. A request counts only once TX_REQ has been seen low since PD fell, so a request held across a dropped ASSAY or a reset never fires the transmitter again on its own. An ASSAY glitch shorter than two clocks can let TX_EN back on for up to two clocks before the synchronised ASSAY ends the burst. The host should raise TX_REQ only while READY is high.

## Figures at each corner

The table is generated by `tools/datasheet_figures.py` from the spec folder of the CI run. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C), with the resistors, capacitors and bipolars at wcs with ss and bcs with ff. Every row is the transistor chain with all five blocks extracted, except the two model rows and the estimates, which say so.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Echo gain of one assay (dB) | 66.4 | 67.7 | 63.9 | 63.4 |
| Conversion gain, steady state (dB) | 66.4 | 67.7 | 63.9 | 63.3 |
| Noise at 21 MHz, LNA and VGA (nV/rtHz) | 1.06 | 1.02 | 1.3 | 1.13 |
| Recovery after the burst (us) | 6.4 | 7.4 | 7 | 5 |
| Wake-up from power-down (us) | 15.3 | 15 | 15 | 15.4 |
| LNA CM loop phase margin (deg) | 94.4 | 93.8 | 95.6 | 94.9 |
| Mixer CMFB phase margin (deg) | 69.8 | 64.6 | 68.8 | 78.4 |
| Bias start-up (us) | 0.1 | 0.12 | 0.12 | 0.08 |
| Standby current, LO running (uA) | 0.0569 | 0.0256 | 0.547 | 9.19 |
| Lowest Vds - Vdsat of a saturated signal device (V) | 0.172 | 0.125 | 0.139 | 0.133 |
| LO buffer overshoot above VDDA (mV) | 5.53 | 8.48 | 6.51 | 3.79 |
| Burst at the pins over the IF, whole band (dB) | 70.7 | 65.9 | 61 | 68.8 |
| Model conversion gain (dB) | 66.4 | 67.8 | 63.9 | 63.3 |
| Model gain error against the transistors (dB) | 0.0691 | 0.0387 | 0.0381 | 0.00288 |
| Folded noise, 19/21/59/61 MHz, estimate (nV/rtHz) | 1.55 | 1.49 | 1.91 | 1.67 |
| LNA and VGA gain, pins to VGA output (dB) | 43 | 43.4 | 41.3 | 42.4 |
| Burst at the pins (mVpp) | 292 | 387 | 344 | 221 |
| Supply power, receiving (mW) | 7.29 | 3.68 | 6.63 | 14.3 |
| Standard tone at the pins (uV) | 10.1 | 10.1 | 10.1 | 10 |
| Mixer input noise, static LO, estimate (nV/rtHz) | 5.21 | 4.8 | 6.46 | 6.02 |
| Transistor conversion gain in the model bench (dB) | 66.4 | 67.7 | 63.9 | 63.3 |

The rows from "Echo gain" to "Burst at the pins over the IF" and the supply power are transistor figures, every block an extracted layout. In the assay the sequencer's PD and ENA reach the chain through the kit's buffer cells, simulated from the kit's SPICE netlist. The model rows come from the real-number model with each corner's parameters, and the transistor conversion gain of the model bench beside them is that bench's own chain run, from a 200 ohm source instead of the probe. The folded noise and the mixer noise are estimates from `.noise`, and the standby current is the analog supply alone, with the LO running.

The folded estimate reaches 1.91 nV/rtHz at ss_hot. The noise row of the specification is the 21 MHz spot density, which is 1.30 nV/rtHz there, and the folded figure is given for the system noise budget. The supply power at ff_hot (14.3 mW) is above the 13 mW that the specification sets at the typical corner, because the constant-gm bias raises every current by 1.7 times at that corner. While the transmitter fires, the IF carries 61.0 dB (ss_hot) to 70.7 dB less than the burst at the pins, over the whole band of each, because the mixer holds both pairs of its quad on while ENA is high.

## Model against transistors

The model bench runs, at each corner, the block simulations on that corner's models (every block extracted), writes the model's parameters, runs the model in Icarus with the standard tone (10 uV peak at 21 MHz, code 11, noise off), and runs the transistor chain's conversion gain in the same bench. The model equations and parameters are in the block note on the model.

![Model against transistors](plots/model_vs_transistors.png)

From the model bench of the CI run. Transistors means the chain with every block extracted.

| Corner | Model (dB) | Transistors (dB) | Error (dB) | Bench CPU (s) |
| --- | --- | --- | --- | --- |
| tt | 66.42 | 66.37 | 0.05 | 58 |
| ss_cold | 67.83 | 67.79 | 0.04 | 60 |
| ss_hot | 63.99 | 63.95 | 0.05 | 52 |
| ff_hot | 63.24 | 63.27 | 0.04 | 57 |

The row model_agreement allows 1 dB at every corner. The planted VGA fault (step switches driven without their inverters, in the schematic and the drawing) takes the model's gain to 45.0 dB at ff_hot and to 53.0 dB at best over the corners, so the row model_gain catches it, as the row gain catches it on the transistors (45.1 to 52.9 dB). Both are the planted-fault runs of the CI run.

## Gain and noise against frequency

![Gain against frequency](plots/rf_gain.png)

The gain from the pins to the VGA output at maximum gain, from the `.ac` of the noise bench in the CI run, LNA and VGA extracted. The mixer then converts 21 MHz to 1 MHz with 23.2 dB at tt (mixer bench of the CI run, extracted), and its IF pole sits at 2.2 MHz at tt (mixer deck of the model bench, extracted, in model/blorx_rx_tt.params).

![Noise against frequency](plots/noise_density.png)

The LNA and VGA noise density referred to the pins, source noise excluded, from the `.noise` of the same bench (LNA and VGA extracted), referred by the gain at each frequency. The binding figure is the 21 MHz spot density.

## Gain for each VGA code and against tone level

![Gain for each VGA code](plots/vga_codes.png)

![Gain against tone level](plots/tone_level.png)

Both plots come from the real-number model (`make model-sweep`) and the transistor sweep (`make compression`, every block extracted) on a fresh clone of commit 11e0181, the revision of the CI run (see the note on the model sweeps). The model's small-signal gain steps by about 6 dB a code. The input 1 dB compression point of the transistor chain at maximum gain is 222 uV peak at the pins at tt. The model places it at 216 uV, 0.2 dB earlier, with a harder knee. The model's compression points at the other corners and codes are in the note, and they have not been compared with transistors.

## One assay

![One assay at tt](plots/assay_tt.png)

The plot is the tt assay of the CI run (`tools/plot_assay.py` from its waveforms), with every block extracted and the sequencer acting in Icarus through d_cosim. The assay opens with 4 us of the chain receiving from its operating point, which gives the settled reference (dashed). The sequencer then holds the chain in power-down until ASSAY rises at 10 us, and PD falls 0.11 us later, after the synchroniser. ENA holds every coupling node and the pins for 14 us, the gain returns 15.3 us after PD falls, READY rises 20 us after PD falls, and the 10 us burst (292 mVpp at the pins) follows. During the burst the IF carries nothing of it at 1 MHz, since both quad pairs are held on, and the probe ring-down after ENA falls saturates the chain for about 2 us. The IF is back within 1 dB of the reference 6.4 us after TX_EN falls, and the echo gain is 66.4 dB.

At the clamp of the probe's crossed diodes (EMF 150 mV, 1.35 Vpp at the pins at tt and 1.59 Vpp at ss_cold) the same assay is back within 1 dB of the reference 7.4 us (tt) and 8.4 us (ss_cold) after TX_EN falls (rows clamp_recovery and clamp_burst_level, bench assay_clamp, every block extracted). Both assay benches run the LNA's four RF input devices with quasi-static charges, since the kit's NQS charge state failed to converge under a clipping burst (note on the assay at the diode clamp).

## Power-down current

| Supply | Figure | Corner | Source |
| --- | --- | --- | --- |
| VDDA, chain in power-down, LO running | 9.19 uA (limit 10 uA) | ff_hot | standby bench of the CI run, every block extracted |
| VDDD, sequencer in power-down, CLK running, ASSAY low | 8.82 uA | fast process, 1.32 V, 125 C | flow bench of the CI run, routed netlist on the kit's cell transistors, no wire parasitics |
| VDDD, the same state | 4.41 uA | Liberty fast 1.32 V -40 C | flow bench of the CI run, OpenSTA power with a recorded gate-level run, an estimate |
| VDDA and VDDD together | 18.01 uA (10 uA aimed at) | fast process, 1.32 V, 125 C | goal powerdown_both_supplies_ua of the CI run, the sum of the first two rows |

The specification's power-down row is held on VDDA, where the analog chain sits. The sequencer's own current is given beside it and has no limit of its own. PD and ENA drive PMOS gates on VDDA, so VDDD is tied to VDDA; with VDDD a few tenths of a volt below VDDA, the VDDA current in power-down fails the 10 uA limit at the fast process and 125 C. Together the two supplies draw 18.01 uA at the fast process, 1.32 V and 125 C, which stands on the open list against the 10 uA aimed at for both. Most of the VDDD figure is the leakage of the sequencer's 186 cells, and only CLK, the free part of its clock tree, the clock gate and the two ASSAY flip-flops switch.

## Noise estimates

The binding noise figure is the LNA and VGA spot density at 21 MHz referred to the pins. A single mixer also folds the 19 MHz image and the bands around the LO third harmonic onto the IF. The folded figure in the table weights the LNA and VGA densities at 19, 21, 59 and 61 MHz by 1, 1, 1/9 and 1/9 and is an estimate. The mixer adds its own input noise, from `.noise` with the LO held static in the mixer block bench, divided by the LNA and VGA gain, which is also an estimate, since ngspice has no periodic noise analysis.

The mixer's input-referred density from `.noise` with the LO held static (one switch pair on) is 5.21 nV/rtHz at tt and 6.46 nV/rtHz at ss_hot at the mixer input, in the mixer block bench of the CI run (mixer extracted). Divided by the LNA and VGA gain in the table (43.0 and 41.3 dB), it adds 0.037 and 0.056 nV/rtHz at the pins, which in quadrature moves the 21 MHz figure by about 0.001 nV/rtHz. Both are estimates.

The LNA input devices run with the kit's RF model, so every noise figure holds their gate resistance and NQS gate noise. The merged extraction writes each input device as one RF instance per drawn finger, as Magic extracts it. Written as one instance per 4-finger unit, as the schematic has it, the gate resistance is larger, and the noise row read 1.363 nV/rtHz at ss_hot instead of 1.311 with the LNA drawn before its NMOS gates moved to the pins (block note of the LNA, runs at commit 5b0b52c). The unit form was not run on this LNA.

## IF offset

The IF DC offset at the mixer output, before any trim, has a standard deviation of 15.0 mV over the 8 fixed-seed mismatch samples at tt in the CI run (-2.9, 1.5, 15.5, -9.9, -29.0, -18.2, 6.1 and 10.5 mV, mixer bench with the LO running, mixer extracted). Without mismatch it is -0.05 to -0.15 mV over the corners, from the small asymmetry of the drawn wiring. Every redrawing changes the instance list, so the fixed seeds draw other samples: earlier CI runs gave 14.4 mV (commit 8e4bc22) and 10.3 mV (commit 4ffd894), and 8 samples cannot tell these apart. Over 32 samples on the schematic the standard deviation was 10.9 mV (`signoff sim signoff/blorx.toml mixer --corner tt --samples 32` at commit 401eb96). Most of it is the mismatch of the PMOS loads, whose current error flows into the whole IF output resistance, because the CMFB holds only the common mode. The stretch row if_offset, with a goal of 10 mV, is missed and stands on the open list.

## The drawn blocks

Each block is drawn by one Magic script in `layout/` from the kit's device generators, wired by hand on Metal1 to Metal4 (the MIM arrays on Metal5 and TopMetal1), and signed off alone by its own configuration: zero DRC errors in the kit's KLayout deck, an LVS match, capacitance-only extraction with parallel fingers merged, and one row at the four corners on the extracted netlist, fed from the bias cell. From the CI run:

| Block | Area | MIM | Wiring | Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| LNA | 151,900 um2 | 63,288 um2 | 2.69 pF | lna_noise (nV/rtHz), at most 1.8 | 1.05 | 1.01 | 1.28 | 1.12 |
| VGA | 87,370 um2 | 6,719 um2 | 5.62 pF | vga_gain at code 11 (dB), at least 15 | 16.0 | 15.6 | 16.0 | 15.8 |
| mixer | 56,806 um2 | 8,652 um2 | 1.99 pF | mixer_conversion (dB), at least 19 | 23.1 | 24.3 | 22.5 | 20.4 |
| bias cell | 3,507 um2 | | 0.19 pF | startup (us), at most 10 | 0.1 | 0.12 | 0.12 | 0.08 |
| isolation switch | 91 um2 | | 0.03 pF | iso_on_resistance (ohm), at most 250 | 58.7 | 127 | 113 | 47.0 |

Each block takes VDDA and VSSA on vertical Metal4 straps over its device rows, which are its supply pins, and each block note tables its supply paths at 125 C: at most 2.6 mV (LNA), 0.8 mV (VGA), 1.4 mV (mixer) and 0.8 mV (bias cell) from strap to device source at ff, 1.32 V, 125 C, within the 5 mV of a block's share. The kit's antenna deck finds no marker in any block. The macro's MIM comes to 78,658 um2, within half of the kit's recommended 174,800 um2 per chip (row mim_area, `tools/mim_area.py`). The planted layout fault of the LNA (one PMOS input unit left out) is caught by LVS. The matching of each block is in its block note:

- LNA: NMOS and PMOS inputs interdigitated with dummies and guard rings, the replica on the NMOS inputs' source bus, MIM units with the P and N sides interleaved by column.
- VGA: input pair as a common centroid with dummies, tails and bleed sinks interdigitated with their reference devices, rsil sections side by side, coupling capacitors as equal units.
- mixer: transconductors interdigitated, the quad as a cross-coupled common centroid, the PMOS loads and CMFB diode interdigitated with dummies, the CMFB pair as a common centroid, both LO buffers drawn alike.
- bias cell: the 1:4 pair of the beta multiplier as a common centroid, its resistor in straight segments, the output mirrors interdigitated.
- isolation switch: one row, the differential short between the two bias switches.

The LNA's further figures, from `signoff run signoff/blorx_lna.toml` in the same CI run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain, pins to outputs (dB) | 27.4 | 28.2 | 25.7 | 27.0 |
| Pin to PMOS gate (dB) | -0.43 | -0.29 | -0.29 | -0.60 |
| Supply current (mA) | 3.72 | 2.08 | 3.67 | 6.72 |

The NMOS gates are the pins, so they lose nothing to coupling.

![The drawn LNA](plots/lna_layout.png)

![The drawn VGA](plots/vga_layout.png)

![The drawn mixer](plots/mixer_layout.png)

![The drawn bias cell](plots/bias_layout.png)

![The drawn isolation switch](plots/iso_layout.png)

The plots are drawn by `tools/plot_layout.py` from the GDS that `make layout` wrote in the CI run. The LNA is 505 by 301 um, with its input devices on the left and the PMOS coupling array on the right. The VGA is 275 by 318 um, the mixer 152 by 375 um, the bias cell 57 by 62 um and the isolation switch 17 by 5.5 um.

## The routed sequencer

The sequencer goes through the kit's stock OpenROAD flow (flow/run.sh) at 20 MHz with the slow and fast Liberty, and OpenSTA then times the routed netlist at each corner alone with a 5% derate. From the flow bench of the CI run, on the routed layout with its extracted parasitics:

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
| --- | --- | --- |
| Setup slack | 3.76 ns | 4.37 ns |
| Hold slack | 0.33 ns | 0.11 ns |
| Routing DRC and antenna violations | 0 | 0 |

The block has 186 cells, 31 of them flip-flops, in a die of 112 um square. The settings and constraints are in the block note on the sequencer flow.

![The routed sequencer](plots/sequencer_layout.png)

## Crossings and mismatch

The rows of `signoff/blorx.toml` also run every locked corner at both supply ends and both temperature ends. In the CI run (every block extracted) the conversion gain was 62.3 dB at worst (ff, 1.08 V, 125 C), the lowest headroom of a saturated signal device 0.121 V (the same crossing), the pin-to-gate loss -0.66 dB at worst (PMOS gate, ff, 1.32 V, -40 C), and the phase margins 93.3 deg (LNA) and 64.6 deg (mixer) at worst. The crossings of the passives and of the sf and fs processes, with the headroom over mismatch at each, are in the note on crossed corners.

Over fixed-seed mismatch samples at tt, in the same run and on the same netlists, the gain was 66.0 to 66.6 dB (8 samples), the recovery 6.4 us and the wake-up 15.3 us in every one of 4 assay samples, the echo gain 66.3 to 66.5 dB (4 samples), the lowest headroom 0.161 V (8 samples), and the loop phase margins 94.4 deg (LNA) and 69.6 deg (mixer) at worst (8 samples).

## Open items

Eight items stand open in `signoff/pending`, which CI prints:

- the macro's row macro_gain, its top-level layout and its planted wiring fault, which come with the top level (the row is met on the schematic chain, 63.3 dB at worst);
- the stretch row if_offset, whose 10 mV goal for the IF offset is missed (see IF offset above and the note on the IF offset);
- the power-down current of VDDA and VDDD together, 18.01 uA against the 10 uA aimed at;
- the CPU time of the assay, 915 CPU-seconds at ss_cold in the CI run with ten assays sharing the 8 cores, against the 900 allowed for one corner (the gain bench took 135 CPU-seconds there against 63 in the CI run of commit 8e4bc22, so the machine ran about twice as slow, and the LNA change itself moved the assay by 3 CPU-seconds in a run beside the previous LNA);
- two checks that signoff does not make (current density and drop on the supply paths, and the antenna rules), for which the block notes' supply tables, `make supply-rerun` and `make antenna` stand in.

## How the plots were made

Every plot is drawn by a committed script from the output of a named run. With the CI run's spec folder as SPEC (build/signoff/blorx/spec of the clone):

| Plot | Command | Run |
| --- | --- | --- |
| rf_gain.png, noise_density.png | `python3 tools/plot_curves.py SPEC doc/plots` | noise bench of the CI run |
| model_vs_transistors.png, vga_codes.png, tone_level.png | `python3 tools/plot_model.py SPEC build/model_sweep/sweep.csv build/compression/spec/compression/tt/post.log doc/plots` | model bench of the CI run, `make model-sweep` and `make compression` on a fresh clone of commit 11e0181 |
| assay_tt.png | `python3 tools/plot_assay.py SPEC/assay/tt/waves.txt doc/plots/assay_tt.png tt` | assay of the CI run |
| lna_layout.png, vga_layout.png, mixer_layout.png, bias_layout.png, iso_layout.png | `$PYTHON_EXE tools/plot_layout.py build/layout/CELL.gds doc/plots/BLOCK_layout.png` | `make layout` of the CI run |
| sequencer_layout.png | `$PYTHON_EXE tools/plot_flow.py SPEC/flow/tt/results/ihp-sg13g2/blorx_seq/base/6_final.gds doc/plots/sequencer_layout.png` | flow bench of the CI run |
