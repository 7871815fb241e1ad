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

The input devices of the LNA share one branch current between an NMOS and a PMOS, so both transconductances count toward the noise for the same current. This gives 1.05 nV/rtHz for 3.72 mA at tt (the drawn LNA alone, extracted layout with the kit's RF model on its input devices, in the CI run named below). The NMOS gates are the pins themselves, biased inside, so the coil's match must couple through series capacitors and return the coil to ground at DC.

## Results

Every analog block is drawn in Magic from the kit's device generators (one script each in `layout/`), and every chain bench simulates all five blocks from their extracted netlists, capacitance only, with parallel fingers merged (`layout/extract.py`). The nets between blocks keep estimated wire loads until the top level is drawn. Every analog block is transistors, in ngspice at the four corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 125 C, ff_hot 1.32 V 125 C). The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow. The figures were made by `signoff run` on each configuration in `signoff/` as `.ci/run` ran them on a clean clone of commit 11e0181, and the worst corner is given. The assay figures come from one run of the whole receiver with the sequencer acting in Icarus through d_cosim, whose PD and ENA reach the chain through the kit's buffer cells (simulated from the kit's SPICE netlist, which is why signoff reports the assay rows as met on the schematic).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: echo gain of one assay | at least 55 dB | 66.4 dB | tt | all blocks extracted | met |
| function: echo gain of one assay | at least 55 dB | 63.4 dB | ff_hot | all blocks extracted | met |
| noise: LNA and VGA at 21 MHz | at most 1.8 nV/rtHz | 1.30 nV/rtHz | ss_hot | all blocks extracted | met |
| noise_stretch | at most 1.4 nV/rtHz | 1.06 nV/rtHz | tt | all blocks extracted | met (stretch) |
| gain: conversion gain to the IF | at least 55 dB | 63.3 dB | ff_hot | all blocks extracted | met |
| gain_mismatch, 8 samples | at least 55 dB | 66.0 dB | tt | all blocks extracted | met |
| recovery after a 10 us burst of 200 mVpp or more | at most 10 us | 7.4 us | ss_cold | all blocks extracted | met |
| wakeup from power-down, from empty match capacitors | at most 20 us | 15.4 us | ff_hot | all blocks extracted | met |
| wakeup_mismatch, 4 samples | at most 20 us | 15.3 us | tt | all blocks extracted | met |
| standby_current (VDDA) | at most 10 uA | 9.19 uA | ff_hot | all blocks extracted | met |
| active_power | at most 13 mW | 7.29 mW | tt | all blocks extracted | met |
| lna_cm_stability | at least 45 deg | 93.8 deg | ss_cold | all blocks extracted | met |
| mixer_cm_stability | at least 45 deg | 64.6 deg | ss_cold | all blocks extracted | met |
| startup, bias cell | at most 10 us | 0.12 us | ss_cold | bias cell extracted | met |
| startup_mismatch, 16 samples | at most 10 us | 0.1 us | tt | bias cell extracted | met |
| model_agreement: model gain minus transistor gain | at most 1 dB | 0.07 dB | tt | model; all blocks extracted | met |
| sequencer_bench: failures around the model, four corners' parameters | 0 | 0 | | model, RTL | met |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | RTL | met |
| sequencer_routed: routing DRC and antenna violations | 0 | 0 | | routed sequencer | met |
| sequencer_setup, 5% derate | at least 0 ns | 3.76 ns | slow | routed sequencer | met |
| sequencer_hold, 5% derate | at least 0 ns | 0.11 ns | fast | routed sequencer | met |

Each drawn block also has a configuration of kind analog of its own, with zero DRC errors in the kit's KLayout deck, an LVS match, capacitance-only extraction and one row on the block alone at the four corners, fed from the bias cell:

| Configuration | Row | Limit | Worst | Where | Area | Status |
|---|---|---|---|---|---|---|
| `blorx_lna.toml` | lna_noise | at most 1.8 nV/rtHz | 1.28 nV/rtHz | ss_hot | 0.152 mm2 | SIGNOFF PASS, layout fault caught |
| `blorx_vga.toml` | vga_gain at code 11 | at least 15 dB | 15.6 dB | ss_cold | 0.087 mm2 | SIGNOFF PASS |
| `blorx_mixer.toml` | mixer_conversion | at least 19 dB | 20.4 dB | ff_hot | 0.057 mm2 | SIGNOFF PASS |
| `blorx_bias.toml` | startup | at most 10 us | 0.12 us | ss_cold | 3,507 um2 | SIGNOFF PASS |
| `blorx_iso.toml` | iso_on_resistance | at most 250 ohm | 127 ohm | ss_cold | 91 um2 | SIGNOFF PASS |
| `blorx_rx.toml` | macro_gain | at least 55 dB | 63.3 dB on the schematic | ff_hot | | SIGNOFF OPEN, top level not drawn yet |

`signoff/blorx.toml` ends SIGNOFF PASS, and all four of its planted faults are caught: the VGA step switches without their inverters (on the transistor gain and on the model's gain) and the bias start-up gate on the wrong rail, each planted in the schematic and the drawing alike, and the tail term left out of the sequencer's ENA. `signoff/blorx_rx.toml` ends SIGNOFF OPEN, because the macro's top level is not drawn yet and its row stands on the open list (it is met on the schematic chain).

The chain configuration also holds rows of its own that cover the design review, with figures from the same CI run (all blocks extracted, except the sequencer rows, which are from the routed layout): LNA pin-to-gate loss, the headroom of every saturated signal device in the chain, also over 8 mismatch samples, VGA headroom, mixer conversion, isolation switch resistance, the burst level at the pins (221 mVpp or more), the burst rejection at the IF while the transmitter fires (61.0 dB or more), the LO buffer overshoot, the model's gain against the specification's 55 dB, the macro's MIM (78,658 um2 against half the kit's recommended total for one chip, 87,400 um2), the recovery after a burst at the clamp of the probe's diodes at tt and ss_cold (8.4 us at worst, the burst 1,351 mVpp or more), and the gain, headroom, pin-to-gate losses and loop phase margins at both supply ends and both temperature ends of every corner (gain 62.3 dB and headroom 0.121 V at worst, both at ff, 1.08 V, 125 C). The loops, recovery and echo gain also run over mismatch samples. All of them are met. Two stretch rows are printed: the sequencer's VDDD current in power-down, from the routed netlist on the kit's cell transistors at the fast process, 1.32 V and 125 C (8.82 uA), and the IF DC offset over 8 mismatch samples (sigma 15.0 mV at tt), which misses its 10 mV goal. The sum of VDDA and VDDD in power-down at the fast process, 1.32 V and 125 C is printed with the run's figures as powerdown_both_supplies_ua (18.01 uA).

Eight items stand open in `signoff/pending`, which CI prints: the macro's row, its top-level layout and its planted wiring fault, none built yet; the IF offset goal of the stretch row; the power-down current of both supplies against the 10 uA aimed at; the assay's CPU time in that CI run (915 CPU-seconds at ss_cold against 900, on a machine that ran the other benches about twice as slow as in the previous CI run); and two checks that signoff does not make, so that the project's own stand in. Current density and drop on the supply paths are tabled in each block note and checked by rerunning the LNA with its drawn supply resistances (`make supply-rerun`), and the kit's antenna deck runs on every drawn block in `make test` (`make antenna`), where it finds no marker. The datasheet (`doc/datasheet.md`) has the per-corner figures and plots, the block notes are in `doc/blocks/`, the crossed-corner runs in `doc/notes/crossed-corners.md`, the merged extraction in `doc/notes/merged-extraction.md`, and the design review table in `doc/design_review.rst`.

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Magic, KLayout with its Python module (`$PYTHON_EXE`), netgen, Yosys, OpenROAD and OpenSTA with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with pytest (and matplotlib for the plots), and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make layout        # the five drawn blocks, build/layout/CELL.gds, and their merged extractions, build/layout/CELL.spice
make antenna       # the kit's antenna deck on every drawn block, fails on any marker
make assay         # one assay of the whole receiver at tt, prints wake_us, recovery_us, echo_gain_db
make flow          # the sequencer through the stock OpenROAD flow into build/flow
make test-seq-model  # the sequencer bench around the real-number model and the reset test
make model-params  # the model's parameter files of the four corners, model/blorx_rx_CORNER.params
make model-sweep   # the model's gain over the VGA codes and the tone from 1 uV to 10 mV (outside CI)
make compression   # the transistor chain's tone sweep at maximum gain, tt (outside CI)
make crossings     # block benches at 17 crossings of process, supply, temperature and passives, headroom over mismatch (outside CI)
make supply-rerun  # the LNA's supply-path table and bench at ff_hot with its drawn supply paths, the VGA bench with its signal wiring (outside CI)
make test          # measurement tests, sequencer bench, antenna deck, then signoff run on each configuration in signoff/
```

Each command above was run on a fresh clone of commit 11e0181 on 8 cores, up to four at a time, and each ended without error: `make layout` took 41 s, `make antenna` 27 s, `make assay` 13 minutes (770 CPU-seconds of ngspice beside the other runs), `make flow` 5 minutes, `make test-seq-model` 4 minutes, `make model-params` 4 minutes, `make model-sweep` 6.5 minutes, `make compression` 5 minutes, `make supply-rerun` 40 s and `make crossings` 19 minutes. `make test` runs every bench at every corner with its crossings, mismatch samples and planted faults, and took 42 minutes on 8 cores in the CI run.

## CPU time

ngspice analysis time of each bench in `signoff run signoff/blorx.toml`, from that CI run (`tools/cpu_times.sh`, printed by `.ci/run`). The command benches (model, sequencer, flow) print no ngspice usage line. The model bench took 52 to 60 CPU-seconds a corner, and the flow bench 248 s of wall time.

```
bench       runs      total_s    longest_s  longest_run
assay          8       6144.6        914.6  ss_cold
assay_clamp     2       1130.9        583.1  ss_cold
flow           0            -            -  no rusage line
gain          28       2557.6        135.4  tt_sample_6
headroom      28          7.3          0.5  ss_cold_temp_-40_vdd_1.08
iso            4          0.0          0.0  ss_cold
lna           20          0.4          0.0  tt_temp_-40_vdd_1.08
loops         28          8.3          0.5  ss_cold
mim            0            -            -  no rusage line
mixer         12        603.8         69.3  ss_cold
model          0            -            -  no rusage line
noise          4          7.6          3.1  ss_cold
sequencer      0            -            -  no rusage line
standby        4         87.7         26.7  ff_hot
startup       20         66.9          3.9  tt_sample_16
vga            4          1.8          0.9  ss_cold
```

The assay, the longest bench, took up to 915 CPU-seconds a run with every block extracted and ten runs (eight assays and two at the diode clamp) sharing the 8 cores, 15 s over the 15 CPU-minutes allowed for one corner, which stands on the open list. The gain bench took 135 CPU-seconds at most in the same run against 63 in the CI run of commit 8e4bc22, and the assay 482 there, so the machine ran about twice as slow; beside the previous LNA, on the same machine at the same time, the assay at tt took 891 against 888 CPU-seconds. `make test` took 42 minutes in this CI run. The extraction merges each device's parallel fingers into one instance, so the chain held 115 transistors where Magic extracted 1,599 fingers before the repair of the blocks. At tt the chain's gain bench took 722 CPU-seconds per finger against 58 merged, for gains within 0.06 dB, and the assay at tt 435 CPU-seconds merged, where the per-finger run had not finished after 90 minutes (note on the merged extraction). The bench runs at a 0.5 ns step so that the Q = 40 probe rings down correctly. The lna and loops benches reset the circuit between analyses, and ngspice counts only the last analysis in that figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and `blorx_rx.spice`, the chain with its wire-load estimates |
| `layout/` | one Magic script per drawn block, the drawing helpers they share, the EXTBlock step for the rppd resistors and the merged extraction |
| `rtl/` | `blorx_seq.sv`, the sequencer |
| `model/` | the real-number model, its model bench, block decks, parameter files of the four corners and the sweep |
| `flow/` | the sequencer's stock-flow script, design configuration, constraints, timing and power-down current |
| `tb/` | ngspice benches, the probe model, the sequencer benches and the reset test |
| `meas/` | window DFT, settling and noise measurements used by the benches |
| `tests/` | tests of the measurement code, the model, the merged extraction and the crossing table, the MIM area, the antenna check, the assay decks and the external nets, planted faults |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | datasheet, block notes, design review, design failure notes |
| `tools/` | datasheet table and plots, layout plots, MIM area, antenna deck on the drawn blocks, LNA supply paths, VGA signal wiring, compression sweep, crossing corners and their table, CPU-time summary |
