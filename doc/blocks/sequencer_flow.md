# Sequencer through the stock flow

The sequencer RTL is taken from synthesis to a routed GDS by the stock OpenROAD flow for ihp-sg13g2, with 2 threads. The same script then times the routed netlist in OpenSTA with the flow's extracted parasitics, one corner at a time, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and estimates the VDDD current in power-down from OpenSTA's power report. It then simulates the routed netlist on the kit's cell transistors in ngspice at the fast process, 1.32 V and 125 C, for the same current where leakage is largest. `make flow` runs it into build/flow, and the flow bench of the sign-off configuration runs it in its own folder. Every figure below comes from the flow bench of the CI run of commit ddc45f2, with the parasitics that OpenRCX extracted in the flow.

![Routed sequencer](../plots/sequencer_layout.png)

The plot is drawn from that run's GDS by tools/plot_flow.py (`make flow-plot` does the same for a run of `make flow`). Fill is left out of it, and the supply ring and stripes on the top metals are outlined.

## Settings

| Setting | Value | Reason |
| --- | --- | --- |
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog |
| CORNERS | slow fast | The flow repairs at both ends with the platform's Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns | Sign-off timing reads the kit's later revision of the same Liberty |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.65 | A smaller die than at 35%, still clean after four detailed-routing iterations |
| PLACE_PINS_ARGS | upper and lower edges only | At the sides the rails meet the ring through via stacks. An earlier run with a Metal3 pin beside one took about 20 routing iterations and 180 s |
| MAKE_TRACKS | Metal1 to Metal5 at 0.48 um across, 0.42 um upward | The platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | Leaves room for detailed routing |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER | 8, 50 um | Liberty's fanout limit of 8 binds the tree too |
| CTS_BUF_DISTANCE | 50 um | At 100 um the root of the gated tree drove 16 leaf buffers |
| CTS_ARGS | the above, with `-no_insertion_delay` and buffers sg13g2_buf_1 and sg13g2_buf_2 only | Delay buffers on the free clock would run in power-down, and the 8x buffers that the tree picks by itself leak several uA at the fast process and 125 C (see below) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, own script | Timing is repaired after the tree against the SDC read again with propagated clocks |
| PLATFORM_TCL | preset and clear arcs timed | RST_N reaches TX_EN through the clear arc of tx_en_q |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells, because fill goes in after detailed routing |

## Constraints

CLK is 50 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. Derates of 1.05 late and 0.95 early apply to cells and nets. The inputs are driven by sg13g2_buf_4, and each output carries 10 fF and 5 ns of outside delay against CLK.

ASSAY, TX_REQ and RST_N come from the host and share no clock with the sequencer. They get a zero input delay only so that their paths have a start:

| Path | Constraint | Why |
| --- | --- | --- |
| ASSAY, TX_REQ to the first synchroniser stage | 10 ns max, clock latency ignored, no hold check | The stage may go metastable by design, and the bound keeps the wire short |
| RST_N to every asynchronous clear | 10 ns max, no removal check | Reset holds pd_q high and assay_s low, so the clock gate is closed and the gated registers see no edge until two CLK edges after the release at the earliest. With ASSAY low the two ASSAY flops already hold their reset value, and with ASSAY high a late release is the synchroniser's own case |
| ASSAY and RST_N to TX_EN | 10 ns max with the 5 ns outside, so 4.8 ns after uncertainty | A dropped ASSAY or an asserted reset must end a burst at once |

## Results

The block has 186 cells (31 flip-flops, the clock gate, the clock buffers and inverters of both trees, port, fanout and hold buffers, and the logic), with 2,986 um2 of cell area and 2,820 um2 of fill. The die is 112.3 um square (12,611 um2) and includes the supply ring on TopMetal1 and TopMetal2. One timer runs from PD falling and one from the end of a burst, each compared with both of its counts, which took the block from 60 to 31 flip-flops (see the note on the sequencer's power-down current).

The router's DRC count and OpenROAD's antenna check after routing both found nothing, so `violations` is 0.

| Figure | slow | fast |
| --- | --- | --- |
| Worst setup slack | 3.764 ns | 4.366 ns |
| Hold slack | 0.334 ns | 0.107 ns |
| VDDD in power-down, Liberty (estimate) | 3.549 uA | 4.412 uA |

The worst setup paths start at RST_N, under the 10 ns bounds of the constraints, and the worst hold path runs from req_s to req_q at the fast corner. Register-to-register paths have about 48 ns of slack at 20 MHz. The bench prints the worst slack over both corners (3.764 ns setup, 0.107 ns hold).

## Power-down current

On transistors: flow/standby.py writes the routed netlist (6_final.v) as instances of the kit's cell SPICE netlists, holds ASSAY and TX_REQ low, releases RST_N, runs CLK at 20 MHz with 1 ns edges, loads each output with a kit buffer, and averages the VDDD current over 10 clock cycles at the fast process, 1.32 V and 125 C. The wires have no parasitics in that run. In the CI run it gave 8.82 uA, which the bench prints as vddd_pd_ua (stretch row sequencer_standby_current). Most of it is leakage of the 186 cells, since only CLK, the free part of the tree, the clock gate and the two ASSAY flip-flops switch.

From the Liberty, as an estimate: an Icarus run of the routed netlist with the kit's cell models resets the sequencer, holds ASSAY and TX_REQ low and runs CLK at 20 MHz, and 200 cycles after reset are recorded. OpenSTA reads that recording for every pin and sums the Liberty's internal, switching and leakage power, divided by the corner's supply. That gave 3.55 uA (slow, 1.08 V 125 C) and 4.41 uA (fast, 1.32 V -40 C). Neither Liberty corner has the fast process at 125 C, which is why the transistor run is the figure given.

With the tree builder's own choice of sg13g2_buf_8 for the gated tree and 10-bit counters, the transistor run gave 17.0 uA. Balancing the free clock against the gated one, as the tree builder does by default, also put delay buffers on the free side, which run in power-down.

## What was not run

- signoff's own DRC, LVS and timing of this layout. The violation count is the router's and the antenna checker's.
- A functional run of the routed netlist. The gate-level runs cover power-down alone, and the transistor run checks only that PD and ENA stay high.

## Run time

The flow bench took 208 s of wall time in the CI run, 99 s of it in the stock flow, with other benches sharing the machine. The transistor-level power-down run takes most of the rest.
