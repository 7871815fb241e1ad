# Sequencer: VDDD current in power-down

With its clock gated while ASSAY is low, the sequencer's power-down current is mostly leakage. OpenSTA's power report over a recorded gate-level run gave 4.5 uA at the slow Liberty and 5.5 uA at the fast one, but the kit has no Liberty at the fast process and 125 C, where leakage is largest. The flow bench therefore also simulates the routed netlist on the kit's cell transistors at the fast process, 1.32 V and 125 C, with CLK running and ASSAY low (flow/standby.py).

The first routed netlist read 17.0 uA there, against 8.3 uA for the netlist straight from synthesis. The clock-tree builder had chosen sg13g2_buf_8 for all 20 buffers of the gated tree, and they leak whether or not the clock runs. Limiting the tree to sg13g2_buf_1 and sg13g2_buf_2 brought it to 12.6 uA. The five counters were then 10 bits each, sized for the sum of all the counts. Settle and wake-up both run from PD falling, and tail and recovery both from the end of a burst, so one timer of each pair now serves both comparisons, and each timer is only as wide as its longest count. That took the block from 60 to 31 flip-flops and from 303 to 186 cells, and the current to 8.8 uA (`signoff sim signoff/blorx.toml flow` at commit 6e9fded). The sequencer bench and the plain bench give the same results as before.

The specification sets no limit on VDDD. The figure is printed as the stretch row sequencer_standby_current and given in the datasheet beside the VDDA row.
