# Extraction with merged fingers

Magic extracts one transistor per finger, and the lv models need fingers of 10 um or less, so the drawn blocks hold 1,599 MOS fingers where the schematics have 115 transistors. Every drawn block is therefore simulated from the project's own extraction, `layout/extract.py`, which `make layout` runs after each GDS:

- Magic flattens the cell, extracts every coupling capacitance (capacitance only, no threshold) and joins parallel devices (`ext2spice merge aggressive`). A device of 24 fingers becomes one instance of one finger's width with m=24, which the kit's model scales as 24 fingers, mismatch included.
- Each merged transistor takes the name of the schematic transistor on the same nets (type, gate, bulk, drain and source, L), so the benches probe it as they probe the schematic (`@n.xdut.xvga.xm1...`). For that, every layout script labels each net that a transistor touches with its schematic name. A transistor with no such partner keeps a name of its own and LVS judges it, which is what happens under the planted layout fault.
- Each transistor gets pre_layout=0, because its wiring is extracted, and the schematic's rfmode, so the four LNA input devices run with the kit's RF model.
- Magic gives each rppd body a node of its own that touches no device. Those nodes float in ngspice, and with the RF model on they stopped the LNA's operating point, so their coupling is dropped. The netlist's header gives the amount.

- Magic writes the elements in an order of its own from run to run, and ngspice's sums then differ in the sixth digit, which showed as model parameters that moved between two clones of the same commit. The devices and capacitors are therefore sorted and numbered, so that the netlist, and every figure simulated from it, is the same from run to run (commit addb0e7 and later).

signoff's own LVS and capacitance check judge this netlist against the schematic and against Magic's extraction (the `extracted` key of each block).

| Block | MOS, per finger | MOS, merged | Wiring kept (fF) | Floating pieces dropped (fF) |
| --- | --- | --- | --- | --- |
| LNA | 111 | 25 | 4,084 | 220 |
| VGA | 1,077 | 30 | 4,578 | 191 |
| mixer | 358 | 39 | 1,909 | 77 |
| bias cell | 39 | 18 | 179 | 6 |
| isolation switch | 14 | 3 | 23 | 0 |

The per-finger counts are those of `signoff extract` on a copy of `signoff/blorx.toml` without the `extracted` keys, which simulates Magic's netlist with one device per finger (signoff gives the LNA's input fingers rfmode=1, as the schematic has it).

The table is from the drawings before their supply paths and antenna protection were repaired. After that repair the merged netlists (`make layout`) hold 31 MOS in the LNA (its NMOS coupling array gone, its antenna ties added) with 2,687 fF of wiring kept, 36 MOS in the VGA with 5,630 fF, 39 MOS and 8 dpantenna diodes in the mixer with 1,991 fF, 18 MOS and one dpantenna in the bias cell with 173 fF, and 4 MOS in the isolation switch with 25 fF. With their antenna ties in place of the dpantenna diodes the mixer holds 43 MOS with 1,991 fF and the bias cell 19 MOS with 175 fF. The per-finger counts were not taken again.

## CPU time and figures

Both netlists at tt, with the same benches and every block drawn, from `signoff sim CONFIG BENCH --corner tt --samples 0` at commit 1df50c4 (ngspice analysis time, with four to eight other simulations on the 8 cores):

| Bench | Per finger | Merged |
| --- | --- | --- |
| gain, tt | 722 s, 66.332 dB | 57.5 s, 66.365 dB |
| gain, tt at 1.08 V and -40 C | 778 s, 67.397 dB | 48.8 s, 67.409 dB |
| gain, tt at 1.32 V and 125 C | 762 s, 64.281 dB | 51.6 s, 64.336 dB |
| assay, tt | not finished when stopped at 90 minutes (about 5,200 CPU-seconds) | 435 s, echo gain 66.41 dB |

The per-finger gain bench took 12 to 16 times as long as the merged one, and the per-finger assay ran more than 12 times as long without finishing, so the chain could not run its assay corners per finger within CI. The gain of the two netlists agrees within 0.06 dB. The merged devices are m copies of one finger, as Magic's fingers are, and they differ only in the junction areas of the two end fingers of each device, which the merged instance takes from one finger. An earlier trial that merged the LNA's fingers into one multi-finger device (ng) moved the gain by 0.17 dB, because the model treats a multi-finger device differently from separate fingers (note on the assay CPU time), which is why the merge keeps m.
