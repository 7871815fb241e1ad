# Model sweeps and chain compression

We swept the real-number model over the four VGA codes and the tone level at each corner, and the transistor chain over the tone level at maximum gain at tt, to see where the chain compresses and how well the model's soft limits place it. Both sweeps are make targets outside CI. Tone levels are the peak differential amplitude at the pins, and each compression point is the input level at which the gain has fallen 1 dB below its small-signal value, interpolated on a logarithmic level axis.

## Model

`make model-sweep` at commit 2c949c9 runs the model bench at the four corners, then runs the model with each corner's parameters at 13 levels from 1 uV to 10 mV (three a decade) and each code, with the noise off. The table lists the model's small-signal gain (at 1 uV) and its input 1 dB compression point. The whole sweep is in build/model_sweep/sweep.csv.

| Corner | code 11 gain (dB) | P1dB (uV) | code 10 gain (dB) | P1dB (uV) | code 01 gain (dB) | P1dB (uV) | code 00 gain (dB) | P1dB (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 66.05 | 225 | 60.53 | 419 | 54.94 | 755 | 49.21 | 1433 |
| ss_cold | 68.11 | 153 | 63.01 | 274 | 58.09 | 508 | 53.08 | 932 |
| ss_hot | 63.93 | 260 | 57.32 | 558 | 51.17 | 1150 | 45.27 | 2332 |
| ff_hot | 62.62 | 589 | 56.66 | 1188 | 50.63 | 2425 | 44.55 | 4980 |

At every corner and code the IF stage sets the compression, because its limit (0.61 to 0.66 V, 1.29 V at ff_hot) is reached long before the VGA output reaches its own (0.58 to 0.77 V). The compression point therefore scales with the inverse of the gain, about 6 dB a code. At ff_hot the 1.32 V supply leaves the IF nodes more swing, and the compression point is 2.6 times that of tt.

## Transistors

`make compression` at commit 2c949c9 runs tools/compression.spice through tools/compression.toml at tt: the chain with the extracted LNA, code 11, the IF load and LO of the gain bench, and the tone from a plain 200 ohm source, 1.5 us a level and read over the last microsecond. 

| Tone (uV) | 2.0 | 9.9 | 29.7 | 59.5 | 99.1 | 149 | 198 | 248 | 297 | 396 | 595 | 991 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gain (dB) | 65.97 | 65.96 | 65.94 | 65.86 | 65.73 | 65.49 | 65.24 | 64.97 | 64.74 | 64.28 | 63.28 | 60.80 |

The input 1 dB compression point of the transistor chain is 248 uV at tt.

## Comparison

At tt and code 11 the model compresses at 225 uV, 0.9 dB below the transistor chain (248 uV). The mixer limit is fitted at 30 mV at the mixer input, near where the chain compresses, so the knee is in about the right place. The transistor curve is softer on both sides of it. It has already lost 0.24 dB at 99 uV where the model has lost 0.20 dB at 100 uV, and beyond the knee the tanh limit is harder: at 464 uV the model has lost 3.2 dB, where the chain has lost 1.7 dB at 396 uV and 2.7 dB at 595 uV. The model's three levels a decade also make its interpolated compression point coarse, since the points around it are 215 and 464 uV.

The transistor sweep was run at tt only. Whether the model places the compression point as well at the other corners, where its IF limit differs by up to a factor of 1.8, has not been checked against transistors.
