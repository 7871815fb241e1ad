# BLORX

BLORX is a hard-macro NMR relaxometry receiver on IHP SG13G2. It takes the proton signal from a matched coil at 21 MHz, amplifies it in a current-reuse complementary LNA and a stepped VGA, and mixes it with a 20 MHz LO to a 1 MHz IF for an off-chip ADC. It stays connected to the coil while the transmitter fires, isolates the chain during each burst and is back at full gain within microseconds. Between assays a SystemVerilog sequencer puts it into power-down.

```
          RFP/RFN                 LNA out          VGA out                  IFP/IFN
 coil ──► Cc ─► LNA ─────► Cc ──┬─► VGA ─────────┬─► Cc ─► Gilbert mixer ─► IF pole ─► ADC
 match    │   (current reuse,   │   (PMOS pair,   │        (tail-less, PMOS     ▲
 diodes   │    resistive CMFB)  ISO  rsil steps   ISO        load, own CMFB)    LOP/LON 20 MHz
          │                     │    G1 G0)       │
      precharge ◄───────────────┴────── ENA ──────┘
      bias cell (beta multiplier with start-up) ──► IB of every block, PD
      sequencer blorx_seq (20 MHz) ──► PD, ENA, TX_EN, READY
```

The input devices of the LNA share one branch current between an NMOS and a PMOS, so both transconductances count toward the noise for the same current. This gives 1.02 nV/rtHz for 3.72 mA at tt (the drawn LNA alone, extracted layout, in the CI run named below).

## Results

The LNA is drawn in Magic from the kit's device generators (`layout/blorx_lna.tcl`), and every chain bench simulates its extracted netlist. The VGA, mixer, bias cell and isolation switches are schematics with estimated wire loads on the nets between blocks. Every analog block is transistors, in ngspice at the four corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 125 C, ff_hot 1.32 V 125 C). The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow. The figures were made by `signoff run signoff/blorx.toml` and `signoff run signoff/blorx_lna.toml` as `.ci/run` ran them on a clean clone of commit ddc45f2, and the worst corner is given. The assay figures come from one run of the whole receiver with the sequencer acting in Icarus through d_cosim.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: echo gain of one assay | at least 55 dB | 66.1 dB | tt | schematic, LNA extracted | met |
| function: echo gain of one assay | at least 55 dB | 62.7 dB | ff_hot | schematic, LNA extracted | met |
| noise: LNA and VGA at 21 MHz | at most 1.8 nV/rtHz | 1.27 nV/rtHz | ss_hot | schematic, LNA extracted | met |
| noise_stretch | at most 1.4 nV/rtHz | 1.03 nV/rtHz | tt | schematic, LNA extracted | met (stretch) |
| lna_noise: the drawn LNA alone (blorx_lna.toml) | at most 1.8 nV/rtHz | 1.25 nV/rtHz | ss_hot | extracted layout | met |
| gain: conversion gain to the IF | at least 55 dB | 62.6 dB | ff_hot | schematic, LNA extracted | met |
| gain_mismatch, 8 samples | at least 55 dB | 65.5 dB | tt | schematic, LNA extracted | met |
| recovery after a 10 us burst of 200 mVpp or more | at most 10 us | 7.1 us | ss_cold | schematic, LNA extracted | met |
| wakeup from power-down | at most 20 us | 16.3 us | ss_cold | schematic, LNA extracted | met |
| wakeup_mismatch, 4 samples | at most 20 us | 15.4 us | tt | schematic, LNA extracted | met |
| standby_current (VDDA) | at most 10 uA | 9.30 uA | ff_hot | schematic, LNA extracted | met |
| active_power | at most 13 mW | 7.25 mW | tt | schematic, LNA extracted | met |
| lna_cm_stability | at least 45 deg | 103 deg | ss_cold | schematic, LNA extracted | met |
| mixer_cm_stability | at least 45 deg | 67.1 deg | ss_cold | schematic, LNA extracted | met |
| startup, bias cell | at most 10 us | 0.06 us | ss_cold | schematic (bias cell) | met |
| startup_mismatch, 16 samples | at most 10 us | 0.06 us | tt | schematic (bias cell) | met |
| model_agreement: model gain minus transistor gain | at most 1 dB | 0.08 dB | tt | model; schematic, LNA extracted | met |
| sequencer_bench: failures around the model, four corners' parameters | 0 | 0 | | model, RTL | met |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | RTL | met |
| sequencer_routed: routing DRC and antenna violations | 0 | 0 | | routed sequencer | met |
| sequencer_setup, 5% derate | at least 0 ns | 3.76 ns | slow | routed sequencer | met |
| sequencer_hold, 5% derate | at least 0 ns | 0.11 ns | fast | routed sequencer | met |

Both configurations end SIGNOFF PASS. `signoff/blorx_lna.toml` has zero DRC errors in the kit's KLayout deck, an LVS match, capacitance-only extraction, lna_noise at four corners, and its planted layout fault caught. In `signoff/blorx.toml` all four planted faults are caught: the VGA step switches without their inverters (on the transistor gain and on the model's gain), the bias start-up gate on the wrong rail, and ENA released a cycle before TX_EN falls.

The configuration also holds rows of its own that cover the design review, with figures from the same CI run (schematic, LNA extracted, except the sequencer rows, which are from the routed layout): LNA pin-to-gate loss, the headroom of every saturated signal device in the chain, VGA headroom, mixer conversion, isolation switch resistance, the burst level at the pins (223 mVpp or more), the burst rejection at the IF while the transmitter fires (61.5 dB or more), the LO buffer overshoot, the model's gain against the specification's 55 dB, and the gain, headroom, pin-to-gate losses and loop phase margins at both supply ends and both temperature ends of every corner (gain 61.8 dB and headroom 0.115 V at worst, both at ff, 1.08 V, 125 C). The loops, recovery and echo gain also run over mismatch samples. All of them are met. Two stretch rows are printed: the sequencer's VDDD current in power-down, from the routed netlist on the kit's cell transistors at the fast process, 1.32 V and 125 C (8.82 uA), and the IF DC offset over 8 mismatch samples on the mixer schematic (sigma 12.4 mV at tt), which misses its 10 mV goal. The LNA noise leaves out the gate resistance, which the kit's RF model would add (0.04 nV/rtHz in `signoff sim` of the extracted LNA at commit ed1c818), and the datasheet says why.

One item stands open in `signoff/pending`, which CI prints: the IF offset goal of the stretch row. The datasheet (`doc/datasheet.md`) has the per-corner figures and plots, the block notes are in `doc/blocks/`, the crossed-corner runs in `doc/notes/crossed-corners.md`, and the design review table in `doc/design_review.rst`.

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Magic, KLayout with its Python module (`$PYTHON_EXE`), netgen, Yosys, OpenROAD and OpenSTA with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with pytest (and matplotlib for the plots), and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make layout        # the drawn LNA, build/layout/blorx_lna.gds
make assay         # one assay of the whole receiver at tt, prints wake_us, recovery_us, echo_gain_db
make flow          # the sequencer through the stock OpenROAD flow into build/flow
make test-seq-model  # the sequencer bench around the real-number model and the reset test
make model-params  # the model's parameter files of the four corners, model/blorx_rx_CORNER.params
make model-sweep   # the model's gain over the VGA codes and the tone from 1 uV to 10 mV (outside CI)
make compression   # the transistor chain's tone sweep at maximum gain, tt (outside CI)
make crossings     # block benches at eleven crossings of process, supply, temperature and passives (outside CI)
make test          # measurement tests, sequencer bench, then signoff run on each configuration in signoff/
```

`make assay` takes about 8 to 9 CPU-minutes. `make test` runs every bench at every corner with its crossings, mismatch samples and planted faults, and took 19 minutes on 8 cores in that CI run.

## CPU time

ngspice analysis time of each bench in `signoff run signoff/blorx.toml`, from that CI run (`tools/cpu_times.sh`, printed by `.ci/run`). The command benches (model, sequencer, flow) print no ngspice usage line. The model bench took 53 to 58 CPU-seconds a corner, and the flow bench 208 s of wall time.

```
bench       runs      total_s    longest_s  longest_run
assay          8       3987.5        534.2  ss_cold
gain          28       1800.2         82.2  ff_hot_temp_125_vdd_1.08
headroom      20          1.7          0.2  tt_temp_-40_vdd_1.08
iso            4          0.0          0.0  ss_cold
lna           20          0.4          0.0  tt_temp_-40_vdd_1.08
loops         28          5.7          0.5  tt_sample_3
mixer         12        266.3         28.5  tt_sample_1
noise          4          2.9          1.9  tt
standby        4         50.1         17.0  ff_hot
startup       20         24.0          1.7  tt_sample_13
vga            4          0.5          0.2  tt
```

The assay, the longest bench, took up to 534 CPU-seconds a run with eight runs sharing the 8 cores, under the 10-minute target for one corner. It was 453, 579 and 474 s in the three CI runs before and 566 s in the run of the final commit, so the target has held in every run on this machine, by 4% at the closest. Magic extracts one transistor per finger, so the drawn LNA holds 88 input fingers where the schematic has four instances, and the bench runs at a 0.5 ns step so that the Q = 40 probe rings down correctly. The lna and loops benches reset the circuit between analyses, and ngspice counts only the last analysis in that figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and `blorx_rx.spice`, the chain with its wire-load estimates |
| `layout/` | `blorx_lna.tcl`, the Magic script of the drawn LNA, and the EXTBlock step for its resistors |
| `rtl/` | `blorx_seq.sv`, the sequencer |
| `model/` | the real-number model, its model bench, block decks, parameter files of the four corners and the sweep |
| `flow/` | the sequencer's stock-flow script, design configuration, constraints, timing and power-down current |
| `tb/` | ngspice benches, the probe model, the sequencer benches and the reset test |
| `meas/` | window DFT, settling and noise measurements used by the benches |
| `tests/` | tests of the measurement code and the model, the MIM area test, planted faults |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | datasheet, block notes, design review, design failure notes |
| `tools/` | datasheet table and plots, layout plots, MIM area, compression sweep, crossing corners and their table, CPU-time summary |
