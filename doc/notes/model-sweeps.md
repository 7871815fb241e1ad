# Model sweeps and chain compression

We swept the real-number model over the four VGA codes and the tone level at each corner, and the transistor chain over the tone level at maximum gain at tt, to see where the chain compresses and how well the model's soft limits place it. Both sweeps are make targets outside CI. Tone levels are the peak differential amplitude at the pins, and each compression point is the input level at which the gain has fallen 1 dB below its small-signal value, interpolated on a logarithmic level axis.

## Model

`make model-sweep` at commit 82aa486 runs the model bench at the four corners, then runs the model with each corner's parameters at 13 levels from 1 uV to 10 mV (three a decade) and each code, with the noise off. The table lists the model's small-signal gain (at 1 uV) and its input 1 dB compression point. The whole sweep is in build/model_sweep/sweep.csv.

| Corner | code 11 gain (dB) | P1dB (uV) | code 10 gain (dB) | P1dB (uV) | code 01 gain (dB) | P1dB (uV) | code 00 gain (dB) | P1dB (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 65.40 | 230 | 59.90 | 446 | 54.32 | 793 | 48.59 | 1490 |
| ss_cold | 67.67 | 156 | 62.58 | 277 | 57.67 | 512 | 52.66 | 955 |
| ss_hot | 63.44 | 267 | 56.85 | 572 | 50.71 | 1175 | 44.81 | 2376 |
| ff_hot | 61.80 | 664 | 55.86 | 1317 | 49.85 | 2654 | 43.77 | 5394 |

At every corner and code the IF stage sets the compression, because its limit (0.59 to 0.63 V, 1.33 V at ff_hot) is reached long before the VGA output reaches its own (0.58 to 0.77 V). The compression point therefore scales with the inverse of the gain, about 6 dB a code. At ff_hot the 1.32 V supply leaves the IF nodes more swing, and the compression point is 2.9 times that of tt.

## Transistors

`make compression` at commit 82aa486 runs tools/compression.spice through tools/compression.toml at tt: the chain with the extracted LNA, code 11, the IF load and LO of the gain bench, and the tone from a plain 200 ohm source, 1.5 us a level and read over the last microsecond. 

| Tone (uV) | 2.0 | 9.9 | 29.7 | 59.5 | 99.1 | 149 | 198 | 248 | 297 | 396 | 595 | 991 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gain (dB) | 65.33 | 65.33 | 65.31 | 65.23 | 65.09 | 64.87 | 64.65 | 64.41 | 64.19 | 63.73 | 62.85 | 60.61 |

The input 1 dB compression point of the transistor chain is 264 uV at tt.

## Comparison

At tt and code 11 the model compresses at 230 uV, 1.2 dB below the transistor chain (264 uV). The mixer limit is fitted at 30 mV at the mixer input, near where the chain compresses, so the knee is in about the right place. The transistor curve is softer on both sides of it. It has already lost 0.24 dB at 99 uV where the model has lost 0.19 dB at 100 uV, and beyond the knee the tanh limit is harder: at 464 uV the model has lost 3.0 dB, where the chain has lost 1.6 dB at 396 uV and 2.5 dB at 595 uV. The model's three levels a decade also make its interpolated compression point coarse, since the points around it are 215 and 464 uV.

The transistor sweep was run at tt only. Whether the model places the compression point as well at the other corners, where its IF limit differs by up to a factor of 1.8, has not been checked against transistors.
