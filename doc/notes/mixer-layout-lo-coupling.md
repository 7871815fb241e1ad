# Mixer layout: LO coupling in the trunks

The first drawing that passed DRC and LVS met mixer_conversion, but its extracted netlist showed an IF offset and an LO overshoot that the schematic does not have. The mixer bench on that netlist (`signoff run signoff/blorx_mixer.toml`, no mismatch) gave:

| Corner | if_offset_mv, first drawing | lo_overshoot_mv, first drawing | if_offset_mv, now | lo_overshoot_mv, now |
| --- | --- | --- | --- | --- |
| tt | 47.6 | 13.4 | -0.09 | 5.5 |
| ss_cold | 52.6 | 22.2 | -0.14 | 8.4 |
| ss_hot | 38.3 | 16.5 | -0.06 | 6.5 |
| ff_hot | 38.1 | 9.4 | -0.05 | 3.8 |

On the schematic the offset is below 0.001 mV and the overshoot is 15 mV at ss_cold.

Every net that leaves a row runs on a Metal4 trunk at the left of the cell, and the ports' trunks run side by side down to the bottom edge. In the first drawing they were in port order, so LOP ran next to INN and LON next to IFP over about 170 um, and LB ran next to LOP in a column that the packing of the inner trunks gave it. The extraction held 14.2 fF from LOP to INN, 24.4 fF from LON to IFP and 6.8 fF from LOP to LB, against 0.4 fF or less for each mirror pair (LON to INP, LOP to IFN, LON to LA).

- LO on one input is mixed with the LO itself, which gives a DC term at the IF. Through the 4 kohm source of the bench, 14 fF puts about 8 mV of the 20 MHz LO on INN, and the mixer gain turns that into tens of millivolts of offset.
- The kick from LOP into LB comes on top of the gate-drain kick of the NOR stage, so only LB overshot (1.102 V at ss_cold against 1.088 V on LA).

We changed the order of the trunks and the routing of the LO pair:

- LOP and LON run between the VSSA and VDDA trunks, nine columns from INN.
- LA and LB no longer use the bank. They run as a pair of trunks on the right of the short rows, where nothing else runs, and their rails are offset by one trunk pitch so that both nets have the same length. The extraction gives 45.7 fF on LA and 47.6 fF on LB.
- IFP and IFN trunks sit between CMI and CMO, which the top level joins. The Metal3 buses over the matched rows were reordered so that each net of a pair has the same kind of neighbour (DA IFP IFN DB over the quad, IFP CMO IFN over the loads), and the second row of the transconductors and of the loads has its buses and gate rails in mirrored order.
- The IF capacitor column stands between the INP and INN columns, and VSSA rails flank the gate pair and the input pair among the rails of the resistor band.

The LO now couples at most 0.5 fF into any signal net, and LOP and LON couple about equally into each, so that their complementary edges cancel. We checked the netlist's coupling capacitors by pair after the change, not only the figures of the bench.
