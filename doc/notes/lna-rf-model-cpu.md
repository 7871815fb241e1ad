# LNA: the RF model in the extracted netlist

The first drawn LNA kept rfmode=1 on its input devices, as the first cut had it, so that gate resistance reaches the noise figures. Magic extracts one device per finger, and signoff gives every extracted transistor on an RF gate net rfmode=1, so the extracted LNA held 88 RF fingers, each with its own gate resistance and the non-quasi-static model.

With the LNA extracted in a copy of `signoff/blorx.toml` (its layout key set), the benches of the chain ran as follows, each alone at one corner:

| Bench | LNA schematic, rfmode=1 | Extracted, rfmode=1 | Extracted, rfmode=0 |
| --- | --- | --- | --- |
| gain at ss_hot, ngspice analysis time | 36.5 s | 148.8 s | 49.4 s |
| assay at tt, ngspice analysis time | 522 s | not finished in 30 minutes | 854 s |
| LNA bench at tt, ngspice user time | 1.4 s | 7 to 8.5 s | 2.7 to 3.3 s |

With rfmode=0 on the schematic too, the gain and assay benches took 27.4 s and 489 s. The assay with the RF fingers was stopped by its 30-minute limit at about 1,750 CPU-seconds, so the function, recovery and wakeup rows could not be judged on the drawn LNA. Stripping rfmode from the same netlist halved the gain bench, which places most of the cost in the RF fingers rather than in the MIM units (merging the 178 MIM units of that layout into six instances changed nothing).

We took the RF model off the input devices, in the schematic and so in the extraction. The noise figures now leave out the gate resistance and the NQS gate noise. On the extracted netlist they read 0.037 nV/rtHz low at tt and 0.040 nV/rtHz low at ss_hot (1.018 against 1.055, and 1.251 against 1.291, from `signoff sim` of the LNA bench with and without rfmode on the input gates). Fewer, wider fingers with the RF model kept would cut the cost only in proportion and would raise the real gate resistance as the square of the finger width.

## With merged fingers

Every drawn block is now simulated from the project's extraction with parallel fingers merged, which writes each input device of the LNA as one instance of m fingers (note on the merged extraction). The RF model is back on the four input devices, in the schematic and in the extraction. The chain with every block drawn ran the assay at tt in 331 to 435 CPU-seconds and the gain bench in 58 s (`signoff sim signoff/blorx.toml assay|gain --corner tt --samples 0`, between commits 890ad3b and 1df50c4, with other simulations on the machine), so the assay keeps well inside its 15 minutes with the RF model. The noise with and without it, and per finger against per unit, is in the block note of the LNA.
