# Real-number model

The model `blorx_rx_model` (model/blorx_rx_model.sv) is the receive chain as a sequence of real-valued state equations, evaluated on its own fixed step of 0.25 ns. Each step it samples `rf` (RFP - RFN at the pins) and `lop`, and it updates `if_out` (IFP - IFN). Every number in it comes from a parameter file, read at time 0 from `+params=FILE`, one `name value` a line with `#` comments. A missing file, a missing name or a line that does not parse stops the run with `$fatal`. The input noise is seeded from `+seed=N` (default 1), and `+noise=0` turns it off for gain figures.

The parameter files of the four corners, model/blorx_rx_CORNER.params, are written by `make model-params` and committed. The sequencer bench runs once with each.

## Equations

With a(tau) = 1 - exp(-0.25 ns / tau), each step computes, in order:

| Stage | Update |
| --- | --- |
| LNA input | x = rf + n, where n is Gaussian with rms lna_noise * sqrt(1 / (2 * 0.25 ns)) |
| LNA coupling | c1 += (x - c1) * a(lna_tau), or a(lna_tau_ena) while ENA is high |
| LNA | y1 = lna_limit * tanh(lna_gain * (x - c1) / lna_limit) |
| VGA coupling, ENA low | c2 += (y1 - c2) * a(vga_tau), u2 = y1 - c2 |
| VGA coupling, ENA high | u2 = vga_iso * y1, c2 = y1 |
| VGA | y2 = vga_limit * tanh(vga_gain_G1G0 * u2 / vga_limit) |
| mixer input | m = y2, or mixer_iso * y2 while ENA is high |
| mixer coupling | c3 += (m - c3) * a(mixer_tau), u3 = m - c3 |
| mixer | p = mixer_gain * (pi / 2) * s * u3, with s = +1 while LOP is high and -1 otherwise, and p = 0 while ENA is high |
| IF pole | q += (p - q) * (1 - exp(-2 pi * if_pole * 0.25 ns)) |
| wake-up | w = 0 while PD is high, else w += (1 - w) * a(wake_tau) |
| output | if_out = w * mixer_limit * tanh(q / mixer_limit) |

While PD is high the coupling states are cleared as well (c1 follows x, c2, c3 and q are zero), so the output is exactly zero. The model starts with w = 1, as the chain does from its operating point. A square LO of unit height has a fundamental of 4/pi and each sideband takes half of it, so the factor pi/2 makes mixer_gain the conversion gain from the mixer input at 21 MHz to the IF below the pole.

While ENA is high the VGA gates are shorted to their bias, so only vga_iso of the LNA output reaches them and the coupling capacitors charge to the LNA output itself. When ENA falls, that charge is left as an offset and decays with vga_tau, which is the slowest interstage time constant. The mixer input is shorted by its own switches, and its coupling keeps its normal time constant. The mixer holds both pairs of its quad on while ENA is high, so its differential output is zero. The LNA keeps amplifying while ENA is high, because its precharge switches only move its input corner up (lna_tau_ena).

The input noise is white over the model's whole band, and the flat LNA passes it to every odd harmonic of the LO. The IF noise therefore folds with a weight of 2 (1 + 1/9 + 1/25 + ...) = 2.47 against 2.22 for the four bands of the datasheet's folded estimate, which puts the model's IF noise 0.46 dB above that estimate. A 150 us run with the typical parameters and no tone gave 3.97 uV/rtHz at the IF against 4.04 uV/rtHz from the equations.

## Parameters

The model bench (model/bench.py, bench `model`) takes every parameter from block simulations at its corner. Each deck includes the corner's header and the cell netlists that signoff hands it, so the LNA is the extracted layout and the other blocks are schematics. Each block is fed from its own bias cell and loaded by the next stage of the chain with its isolation switches and the wire loads of the top level. In the LNA deck the VGA outputs carry the 0.6 pF mixer estimate of the VGA block bench, and in the VGA deck the mixer has the IF load.

| Parameter | Meaning | Deck and analysis | tt |
| --- | --- | --- | --- |
| lna_gain | pins to LNA output at 21 MHz | lna: .ac, LNA driven from 200 ohm, loaded by the VGA | 22.42 |
| lna_noise | LNA noise density at the pins, and the VGA's referred through lna_gain, in quadrature | lna and vga: .noise at 21 MHz, source noise excluded | 1.033 nV/rtHz |
| lna_tau | 1 / (2 pi f), f where the LNA gain is 3 dB below its 21 MHz value | lna: .ac, 100 Hz to 100 MHz | 14.2 us |
| lna_tau_ena | the same with ENA high | lna: .ac | 52 ns |
| lna_limit | tanh limit whose fundamental matches the LNA output at 60 mV at the pins | lna: transient, 1.2 us | 1.37 V |
| vga_gain_00 to vga_gain_11 | VGA input to output at 21 MHz, each code | vga: .ac, loaded by the mixer with the LO static | 0.933, 1.834, 3.604, 7.238 |
| vga_tau | corner of the VGA input coupling, input to pair gates | vga: .ac | 0.635 us |
| vga_iso | input to pair gates with ENA high, over the same with ENA low | vga: .ac at 21 MHz | 0.044 |
| vga_limit | limit at the drive that would give 0.8 V if linear (at most 0.4 V in) | vga: transient at code 11 | 0.765 V |
| mixer_iso | pair gates to VGA output with ENA high, over ENA low | vga: .ac at 21 MHz | 0.027 |
| mixer_tau | corner of the mixer input coupling | mixer: .ac | 0.184 us |
| if_pole | -3 dB frequency from the transconductor gates to the IF | mixer: .ac, LO static | 2.38 MHz |
| mixer_gain | conversion gain at 1 MHz times \|1 + j (1 MHz) / if_pole\| | mixer: transient, LO running, 1.6 mV in | 16.65 |
| mixer_limit | limit at 30 mV at the mixer input, near its 1 dB compression | mixer: transient | 0.680 V |
| wake_tau | time from PD falling until the chain's supply current stays within 10% of its final value, over ln 10 | wake: transient of the chain, ENA high | 1.58 us |

The mixer deck drives the mixer from the VGA itself, at code 11, rather than from a resistor. The mixer input kicks back at the LO rate, so its conversion gain depends on the impedance that drives it. At ff_hot, with resistors of 1, 2.2 and 4.4 kohm in each leg, the mixer read 21.25, 20.96 and 20.55 dB, and the chain itself 21.25 dB from the VGA output to the IF. The first version of the bench used the 2.2 kohm source and its error at ff_hot was 0.34 dB. The source level is set from an .ac run of the same deck, so the mixer sees 1.6 mV (and 30 mV for its limit) whatever the VGA gain.

Each limit is fitted where the stage is about 1 dB into compression, so that the knee of the chain's compression is placed right (see the note on the model sweeps). The fit takes the small-signal gain from the same deck and solves for the limit whose tanh has the measured fundamental.

## Comparison with the chain

The bench then runs the model in Icarus (the testbench model/blorx_rx_tone_tb.sv) with 10 uV peak at 21 MHz at the pins, the 20 MHz LO, code 11 and the noise off, and reads the 1 MHz IF over the last of 1.5 us. The transistor chain runs in the same bench: the corner's cells under blorx_rx, the IF load of the gain bench, the LO from 50 ohm with 1 ns edges, and the tone from a plain 200 ohm differential source. That source settles within 0.5 us, so the chain runs 1.5 us at a 0.5 ns step and is read over its last microsecond. At tt this gives 67.811 dB, the same as the 8 us gain bench with its probe model.

The bench prints gain_db (the model), transistor_gain_db, gain_error_db (the magnitude of the difference) and the block figures below, and exits non-zero when a simulation fails, a log holds an error or a figure cannot be read.

## Results

In the CI run of commit ddc45f2, with the coupling capacitors of the final revision, the model bench gave 66.05, 68.11, 63.93 and 62.62 dB for the model against 65.96, 68.05, 63.87 and 62.65 dB for the transistors at tt, ss_cold, ss_hot and ff_hot, an error of 0.08 dB at most, in 53 to 58 CPU-seconds a corner. The tables below are the earlier run named in them.

From `make model-sweep` at commit fc52b34, which runs the bench at the four corners (`signoff sim signoff/blorx.toml model --samples 0`). The chain and the block decks use the extracted LNA. CPU time is that of every simulation the bench started (ngspice, Icarus), one thread each.

| Corner | model gain (dB) | transistor gain (dB) | error (dB) | CPU (s) |
| --- | --- | --- | --- | --- |
| tt | 67.910 | 67.811 | 0.098 | 53 |
| ss_cold | 69.523 | 69.464 | 0.059 | 51 |
| ss_hot | 65.455 | 65.403 | 0.052 | 52 |
| ff_hot | 64.880 | 64.868 | 0.012 | 51 |

| Corner | LNA (dB) | VGA, code 11 (dB) | mixer at 1 MHz (dB) | IF pole (MHz) | noise (nV/rtHz) | vga_tau (us) | wake_tau (us) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27.01 | 17.19 | 23.72 | 2.38 | 1.033 | 0.64 | 1.58 |
| ss_cold | 27.78 | 16.82 | 24.92 | 1.44 | 0.997 | 0.75 | 3.13 |
| ss_hot | 25.32 | 17.18 | 22.96 | 1.89 | 1.275 | 0.77 | 1.94 |
| ff_hot | 26.61 | 16.98 | 21.31 | 3.84 | 1.100 | 0.53 | 0.83 |

The row model_gain holds the model to the specification's 55 dB at every corner. The planted fault that drives the VGA step switches without their inverters (tests/faults/vga_no_inverters.patch) was applied by hand to a copy of fc52b34, and the bench run there at the four corners. The VGA then reads -0.6 dB at code 11 at tt, and the model gain falls to 50.17 dB at tt, 53.94 dB at ss_cold, 46.03 dB at ss_hot and 45.63 dB at ff_hot, while the model still agrees with the faulty transistors to 0.13 dB. The fault's run at each corner took 47 to 49 CPU seconds. Since the VGA is drawn, the fault is planted in the schematic and in the drawing alike and rebuilt with `make layout`, and in the CI run of 8e4bc22 it took the model's gain to 45.0 to 53.0 dB over the corners.
