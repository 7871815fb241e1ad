# Model sweeps and chain compression

We swept the real-number model over the four VGA codes and the tone level at each corner, and the transistor chain over the tone level at maximum gain at tt, to see where the chain compresses and how well the model's soft limits place it. Both sweeps are make targets outside CI. Tone levels are the peak differential amplitude at the pins, and each compression point is the input level at which the gain has fallen 1 dB below its small-signal value, interpolated on a logarithmic level axis.

## Model

`make model-sweep` on a fresh clone of commit 11e0181, with every block drawn and extracted, runs the model bench at the four corners, then runs the model with each corner's parameters at 13 levels from 1 uV to 10 mV (three a decade) and each code, with the noise off. The table lists the model's small-signal gain (at 1 uV) and its input 1 dB compression point. The whole sweep is in build/model_sweep/sweep.csv.

| Corner | code 11 gain (dB) | P1dB (uV) | code 10 gain (dB) | P1dB (uV) | code 01 gain (dB) | P1dB (uV) | code 00 gain (dB) | P1dB (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 66.45 | 216 | 60.70 | 393 | 55.04 | 724 | 49.46 | 1360 |
| ss_cold | 67.78 | 178 | 62.48 | 314 | 57.51 | 564 | 52.63 | 1055 |
| ss_hot | 63.95 | 270 | 57.03 | 595 | 50.86 | 1222 | 45.29 | 2397 |
| ff_hot | 63.32 | 486 | 57.07 | 1017 | 50.96 | 2028 | 45.07 | 3778 |

At every corner and code the IF stage sets the compression, because its limit (0.64 to 0.67 V, 1.05 V at ff_hot) is reached long before the VGA output reaches its own (0.60 to 0.77 V). The compression point therefore scales with the inverse of the gain, about 6 dB a code. At ff_hot the 1.32 V supply leaves the IF nodes more swing, and the compression point is 2.3 times that of tt.

## Transistors

`make compression` on the same fresh clone runs tools/compression.spice through tools/compression.toml at tt: the chain with every block extracted, code 11, the IF load and LO of the gain bench, and the tone from a plain 200 ohm source, 1.5 us a level and read over the last microsecond. 

| Tone (uV) | 2.0 | 9.9 | 29.8 | 59.6 | 99.3 | 149 | 199 | 248 | 298 | 397 | 596 | 993 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gain (dB) | 66.37 | 66.37 | 66.36 | 66.27 | 66.07 | 65.81 | 65.51 | 65.23 | 64.98 | 64.46 | 63.44 | 60.91 |

The input 1 dB compression point of the transistor chain is 222 uV at tt. The figures above are from the fresh clone of commit 11e0181; at commit 8e4bc22, with the NMOS gates of the LNA coupled through MIM, it was 212 uV.

## Comparison

At tt and code 11 the model compresses at 216 uV, 0.2 dB below the transistor chain (222 uV). The mixer limit is fitted near where the chain compresses, so the knee is in about the right place. The transistor curve is softer on both sides of it. It has already lost 0.30 dB at 99 uV, and beyond the knee the tanh limit is harder than the chain, which has lost 1.9 dB at 397 uV and 2.9 dB at 596 uV. The model's three levels a decade also make its interpolated compression point coarse, since the points around it are 215 and 464 uV.

Before the blocks were drawn (commit 2c949c9, LNA extracted and the other blocks schematics) the chain compressed at 248 uV and the model at 225 uV. The drawn chain has 0.4 dB more gain at tt and compresses earlier at its IF.

The transistor sweep was run at tt only. Whether the model places the compression point as well at the other corners, where its IF limit differs by up to a factor of 1.8, has not been checked against transistors.
