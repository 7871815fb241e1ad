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

The input devices of the LNA share one branch current between an NMOS and a PMOS, so both transconductances count toward the noise for the same current. This gives about 1 nV/rtHz for 3.7 mA.

## Results

The LNA is drawn in Magic from the kit's device generators (`layout/blorx_lna.tcl`), and every chain bench simulates its extracted netlist. The VGA, mixer, bias cell and isolation switches are schematics with estimated wire loads on the nets between blocks. Every analog block is transistors, in ngspice at the four corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 125 C, ff_hot 1.32 V 125 C). The figures were made by `signoff run signoff/blorx.toml` and `signoff run signoff/blorx_lna.toml` as `.ci/run` ran them on a clean clone of commit ed1c818, and the worst corner is given. The assay figures come from one run of the whole receiver with the sequencer acting in Icarus through d_cosim.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: echo gain of one assay | at least 55 dB | 67.9 dB | tt | met |
| function: echo gain of one assay | at least 55 dB | 65.0 dB | ff_hot | met |
| noise: LNA and VGA at 21 MHz | at most 1.8 nV/rtHz | 1.27 nV/rtHz | ss_hot | met |
| noise_stretch | at most 1.4 nV/rtHz | 1.03 nV/rtHz | tt | met (stretch) |
| lna_noise: the drawn LNA alone (blorx_lna.toml) | at most 1.8 nV/rtHz | 1.25 nV/rtHz | ss_hot | met |
| gain: conversion gain to the IF | at least 55 dB | 64.9 dB | ff_hot | met |
| gain_mismatch, 8 samples | at least 55 dB | 67.3 dB | tt | met |
| recovery after a 10 us burst of 200 mVpp or more | at most 10 us | 7.1 us | ss_cold | met |
| wakeup from power-down | at most 20 us | 15.9 us | ss_cold | met |
| wakeup_mismatch, 4 samples | at most 20 us | 15.4 us | tt | met |
| standby_current | at most 10 uA | 9.26 uA | ff_hot | met |
| active_power | at most 13 mW | 7.25 mW | tt | met |
| lna_cm_stability | at least 45 deg | 103 deg | ss_cold | met |
| mixer_cm_stability | at least 45 deg | 66.9 deg | ss_cold | met |
| startup, bias cell | at most 10 us | 0.06 us | ss_cold | met |
| startup_mismatch, 16 samples | at most 10 us | 0.06 us | tt | met |
| model_agreement | at most 1 dB | | | not built, pending |
| sequencer_bench, sequencer_reset | 0 | | | not built, pending |
| sequencer_routed, _setup, _hold | 0, 0 ns, 0 ns | | | not built, pending |

`signoff/blorx_lna.toml` ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, capacitance-only extraction, lna_noise at four corners, and the planted layout fault caught. `signoff/blorx.toml` ends SIGNOFF OPEN on the model and sequencer rows only.

The configuration also holds rows of its own that cover the design review: LNA pin-to-gate loss, the headroom of every saturated signal device in the chain, VGA headroom, mixer conversion, isolation switch resistance, the burst level at the pins (213 mVpp or more), the LO buffer overshoot, and the gain, headroom, pin-to-gate losses and loop phase margins at both supply ends and both temperature ends of every corner (gain 63.8 dB and headroom 0.115 V at worst, both at ff, 1.08 V, 125 C). The loops, recovery and echo gain also run over mismatch samples. All of them are met. The IF DC offset over 8 mismatch samples is printed as a stretch row (sigma 9.1 mV at tt). The LNA noise leaves out the gate resistance, which the kit's RF model would add (0.04 nV/rtHz); the datasheet says why. The open items are listed in `signoff/pending`, which CI prints: the model and sequencer parts, the assay CPU time and the macro's MIM area against the kit's recommendation. The datasheet (`doc/datasheet.md`) has the per-corner figures, the crossed-corner runs are in `doc/notes/crossed-corners.md`, and the design review table is in `doc/design_review.rst`.

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Magic, KLayout with its Python module (`$PYTHON_EXE`), netgen, Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make layout     # the drawn LNA, build/layout/blorx_lna.gds
make assay      # one assay of the whole receiver at tt, prints wake_us, recovery_us, echo_gain_db
make crossings  # block benches at eleven crossings of process, supply, temperature and passives (outside CI)
make test       # measurement tests, sequencer bench, then signoff run on each configuration in signoff/
```

`make assay` takes about 15 CPU-minutes. `make test` runs every bench at every corner with its crossings, mismatch samples and planted faults. It took 28 minutes on 8 cores in that CI run and ends SIGNOFF OPEN while rows stay on the open list.

## CPU time

ngspice analysis time of each bench in `signoff run signoff/blorx.toml`, from that CI run (`tools/cpu_times.sh`, printed by `.ci/run`):

```
bench       runs      total_s    longest_s  longest_run
assay          8       7896.7       1015.5  ss_cold
gain          28       3294.1        133.7  tt_sample_3
headroom      20          4.0          0.5  tt
iso            4          0.0          0.0  ss_cold
lna           20          0.7          0.1  tt_temp_125_vdd_1.32
loops         28          8.6          0.6  tt_sample_8
mixer         12        424.7         39.1  tt_sample_6
noise          4          3.5          1.7  tt
standby        4         92.5         24.0  ss_hot
startup       20         46.6          3.0  tt_sample_13
vga            4          1.0          0.5  tt
```

The assay, the longest bench, took 967 to 1015 CPU-seconds a run with eight runs sharing the 8 cores, over the 10-minute target for one corner, and it stands on the open list. Magic extracts one transistor per finger, so the drawn LNA holds 88 input fingers where the schematic has four instances, and the bench runs at a 0.5 ns step so that the Q = 40 probe rings down correctly. The lna and loops benches reset the circuit between analyses, and ngspice counts only the last analysis in that figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and `blorx_rx.spice`, the chain with its wire-load estimates |
| `layout/` | `blorx_lna.tcl`, the Magic script of the drawn LNA, and the EXTBlock step for its resistors |
| `rtl/` | `blorx_seq.sv`, the sequencer |
| `tb/` | ngspice benches, the probe model and the sequencer bench |
| `meas/` | window DFT, settling and noise measurements used by the benches |
| `tests/` | tests of the measurement code, planted faults |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | datasheet, block notes, design review, design failure notes |
| `tools/` | datasheet table and plots, layout plot, crossing corners and their table, CPU-time summary |
