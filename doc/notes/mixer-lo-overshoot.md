# Mixer: LO buffer overshoot

The chain benches showed LA and LB at 1.384 V on every LO edge at ff_hot, 64 mV above the 1.32 V supply. The kick comes through the gate-drain capacitance of the NOR stage from the 1 ns edge at the pin, but most of its size was numerical.

We ran the same chain at ff_hot with the gain bench's LO and two time steps (trapezoidal rule, as in the chain decks):

| Maximum step | Peak of LA and LB |
| --- | --- |
| 0.5 ns | 1.384 V |
| 0.02 ns | 1.326 V |

The mixer bench, with gear integration, gives 1.326 V at 0.5 ns and the same value at 0.05 ns and 0.01 ns. The physical overshoot is therefore 6 mV at ff_hot. The larger figure is the trapezoidal rule ringing on a node whose time constant is far below the step.

The mixer bench now reads `lo_peak_v` from its own 150 ns transient with a 50 ps step and prints `lo_overshoot_mv` against VDDA. The largest figure is 15 mV at ss_cold, where the PMOS of the NOR stage is weakest and holds the output least during the input edge. That is inside the 20 mV aim, so the buffer is unchanged, and no stage was added. The chain decks will keep showing the 1.38 V peak until they run with a finer step or with gear integration.
