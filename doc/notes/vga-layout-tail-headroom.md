# VGA tail headroom at slow PMOS

The chain's headroom bench gave the VGA 0.0984 V of |Vds| - Vdsat at fs, 1.08 V, 125 C with bcs passives, the worst of 8 fixed-seed mismatch samples, against the 0.1 V that the project asks of every saturated signal device. Copies of tb/headroom.spice that print every VGA device showed the limit on the tails XM3 and XM4: the pair sources sat at 0.77 V, so the tails had 0.31 V of drain voltage against 0.21 V of Vdsat. The pair and the bleeds had 0.19 V each in that sample.

The pair sources sit one Vsg above VCM, and VCM is a bias current through rppd, which does not follow the PMOS threshold. At slow PMOS the pair's Vsg is at its highest and the tails are squeezed, at fast PMOS the pair is squeezed instead (0.115 V at ff, 1.08 V, 125 C, the next limit). A lower VCM only moves margin from the pair to the tails, so the repair has to come from the tail Vdsat.

## Fix

- Every PB unit (XM3, XM4, XM17, XM18, XM23) went from 64u/1u to 96u/0.75u, twice the W/L at the same 16 fingers. The tail margin at that crossing rises by about 25 mV. The shorter channel also lowers the output level at hot by a few millivolts, which the pair gains at fast PMOS, and costs the bleeds about 5 mV at cold.
- The wider tails leak more in power-down, through the pair into the loads: 0.38 uA more at ff_hot on the vga bench. XM28, an NMOS switch between PB and the drain of XM16, opens in power-down and cuts the 0.66 uA that XM16 drew from the PB clamp to 0.22 uA, so the VGA now leaks less than before. It stands last in the subcircuit, which leaves the mismatch draws of every other device as they were and keeps the samples below comparable.

We also tried 128u/1u units with the same switch, which keep the bleeds within 1 mV of where they were but give the pair 1 mV less at ff, 1.08 V, 125 C, and 112u/0.875u, which falls between the two.

## Results

From `signoff sim tools/crossings.toml headroom --corner CORNER --samples 0|8` with a copy of tb/headroom.spice that also prints each device group, and `signoff sim signoff/blorx.toml vga|standby --corner CORNER --samples 0`, on the schematic, with the LNA, bias cell, isolation switch and mixer extracted. The fixed seeds draw other samples whenever a netlist changes, so the first figure in this note (0.0984 V) came from a chain with the bias cell still a schematic.

| Point | Before | After |
| --- | --- | --- |
| fs, 1.08 V, 125 C, bcs, tails, nominal / worst of 8 | 0.121 / 0.108 V | 0.145 / 0.134 V |
| ss, 1.08 V, 125 C, bcs, tails, nominal / worst of 8 | 0.110 / 0.097 V | 0.135 / 0.124 V |
| ff, 1.08 V, 125 C, pair, nominal / worst of 8 | 0.115 / 0.100 V | 0.121 / 0.102 V |
| sf, 1.08 V, 125 C, bcs, pair, nominal / worst of 8 | 0.125 / 0.112 V | 0.131 / 0.114 V |
| ss, 1.08 V, -40 C, bcs, bleeds, worst of 8 | 0.121 V | 0.115 V |
| Lowest VGA margin over the 17 crossings, worst of 8 | 0.097 V (tails) | 0.102 V (pair) |
| vga_headroom at tt, ss_cold, ss_hot, ff_hot | 0.177, 0.132, 0.145, 0.126 V | 0.172, 0.127, 0.166, 0.133 V |
| VGA power-down current at ff_hot (vga bench) | 1.74 uA | 1.68 uA |
| Chain standby current at ff_hot | 9.21 uA | 9.17 uA |

The lowest VGA margin of the four locked corners moves from 0.126 V (pair, ff_hot) to 0.127 V (bleeds, ss_cold). The bleeds give up 5 to 7 mV at every cold crossing.
