# Model sweeps and chain compression

We swept the real-number model over the four VGA codes and the tone level at each corner, and the transistor chain over the tone level at maximum gain at tt, to see where the chain compresses and how well the model's soft limits place it. Both sweeps are make targets outside CI. Tone levels are the peak differential amplitude at the pins, and each compression point is the input level at which the gain has fallen 1 dB below its small-signal value, interpolated on a logarithmic level axis.

## Model

`make model-sweep` at commit e988dc3 runs the model bench at the four corners, then runs the model with each corner's parameters at 13 levels from 1 uV to 10 mV (three a decade) and each code, with the noise off. The table lists the model's small-signal gain (at 1 uV) and its input 1 dB compression point. The whole sweep is in build/model_sweep/sweep.csv.

| Corner | code 11 gain (dB) | P1dB (uV) | code 10 gain (dB) | P1dB (uV) | code 01 gain (dB) | P1dB (uV) | code 00 gain (dB) | P1dB (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 67.93 | 181 | 61.87 | 354 | 56.00 | 682 | 50.13 | 1337 |
| ss_cold | 69.53 | 133 | 64.00 | 257 | 58.86 | 491 | 53.72 | 877 |
| ss_hot | 65.48 | 234 | 58.33 | 522 | 51.96 | 1098 | 45.96 | 2255 |
| ff_hot | 64.91 | 479 | 58.30 | 1027 | 51.96 | 2165 | 45.73 | 4291 |

At every corner and code the IF stage sets the compression, because its limit (0.63 to 0.68 V, 1.24 V at ff_hot) is reached long before the VGA output reaches its own (0.57 to 0.77 V). The compression point therefore scales with the inverse of the gain, about 6 dB a code. At ff_hot the 1.32 V supply leaves the IF nodes more swing, and the compression point is 2.7 times that of tt.

## Transistors

`make compression` at commit e988dc3 runs tools/compression.spice through tools/compression.toml at tt: the chain with the extracted LNA, code 11, the IF load and LO of the gain bench, and the tone from a plain 200 ohm source, 1.5 us a level and read over the last microsecond. 

| Tone (uV) | 2.0 | 9.9 | 29.7 | 59.5 | 99.1 | 149 | 198 | 248 | 297 | 396 | 595 | 991 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gain (dB) | 67.83 | 67.82 | 67.78 | 67.67 | 67.47 | 67.19 | 66.85 | 66.59 | 66.28 | 65.71 | 64.32 | 61.23 |

The input 1 dB compression point of the transistor chain is 203 uV at tt.

## Comparison

At tt and code 11 the model compresses at 181 uV, 1.0 dB below the transistor chain. The mixer limit is fitted at 30 mV at the mixer input, which is close to where the chain compresses (203 uV at the pins gives 33 mV there), so the knee is in about the right place. The transistor curve is softer on both sides of it. It has already lost 0.36 dB at 99 uV where the model has lost 0.28 dB at 100 uV, and beyond the knee the tanh limit is harder: at 464 uV the model has lost 4.1 dB, where the chain has lost 2.1 dB at 396 uV and 3.5 dB at 595 uV. The model's three levels a decade also make its interpolated compression point coarse, since the points around it are 100 and 215 uV.

The transistor sweep was run at tt only. Whether the model places the compression point as well at the other corners, where its IF limit differs by up to a factor of 1.8, has not been checked against transistors.
