# Sequencer through the stock flow

The sequencer RTL is taken from synthesis to a routed GDS by the stock OpenROAD flow for ihp-sg13g2, with 2 threads. The same script then times the routed netlist in OpenSTA with the flow's extracted parasitics, one corner at a time, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and estimates the VDDD current in power-down from OpenSTA's power report. `make flow` runs it into build/flow, and the flow bench of the sign-off configuration runs it in its own folder. Every figure below comes from the routed layout of commit f14b744 (`make flow-plot`), with the parasitics that OpenRCX extracted in the flow.

![Routed sequencer](../plots/sequencer_layout.png)

The plot is drawn from the run's GDS by `make flow-plot`, through tools/plot_flow.py. Fill is left out of it, and the supply ring and stripes on the top metals are outlined.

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
| CTS_ARGS | the above, with `-no_insertion_delay` | Delay buffers on the free clock would run in power-down (see below) |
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

The block has 303 cells (59 flip-flops, the clock gate, 25 clock buffers and 7 clock inverters, 23 port, fanout and hold buffers, 188 logic cells) and 1,310 fill cells. The cell area is 5,512 um2 in a core of 10,095 um2 (55%). The die is 138.0 um square (19,048 um2) and includes the supply ring on TopMetal1 and TopMetal2. Eight of the clock cells are dummy loads that the tree builder adds to even out its branches.

Detailed routing went from 66 violations in the first iteration to none in the fourth, and OpenROAD's antenna check after routing found no violating net, so `violations` is 0.

| Figure | slow | fast |
| --- | --- | --- |
| Worst setup slack | 3.652 ns | 4.318 ns |
| Setup slack, register to register | 47.75 ns | 48.95 ns |
| Hold slack | 0.308 ns | 0.096 ns |
| Clock skew, setup | 0.84 ns | 0.47 ns |
| VDDD in power-down (estimate) | 4.483 uA | 5.509 uA |

The worst setup path at both corners is the RST_N to TX_EN bound (1.15 ns of 4.8 ns at slow), and ASSAY to TX_EN follows with 4.40 ns of slack. The worst hold path is req_s to req_q at the fast corner. The flow's own final report gave 3.673 ns of setup and 0.101 ns of hold slack with the platform's Liberty. No slew, capacitance or fanout limit is broken at either corner.

The bench prints the worst slack over both corners (3.652 ns setup, 0.096 ns hold) and the higher current (5.509 uA, fast).

## Power-down current

The current is an estimate. An Icarus run of the routed netlist with the kit's cell models resets the sequencer, holds ASSAY and TX_REQ low and runs CLK at 20 MHz, and 200 cycles after reset are recorded. OpenSTA reads that recording for every pin of the block and sums the Liberty's internal, switching and leakage power, which is divided by the corner's supply.

In this state only CLK, the free part of the tree, the clock gate's clock pin and the two ASSAY flip-flops switch. At the fast corner the total is 7.27 uW, with 4.58 uW in the clock network and 2.63 uW in the flip-flops, nearly all of it in the two that are clocked. Leakage is 0.15 uW of the total. At the slow corner the total is 4.84 uW, of which 0.32 uW is leakage.

By default the tree builder balanced the free clock against the gated one. That put four delay buffers and another branch level on the free side, which run in power-down, and the same estimate at the slow corner was 8.7 uA in an earlier run of the same RTL on a larger floorplan. Without the balancing, the gated registers see their clock about 0.7 ns after the clock gate at the slow corner, which costs nothing at 50 ns and is repaired for hold like any other skew.

The estimate leaves out the CLK driver outside the block and anything that the Liberty tables do not hold. The kit gives no Liberty at 1.32 V and 125 C, where leakage would be highest, but leakage is under 7% of the total at both corners that exist.

## What was not run

- signoff's own DRC, LVS and timing of this layout. The violation count is the router's and the antenna checker's.
- A functional run of the routed netlist. The gate-level run covers power-down alone and checks only that the outputs hold their reset values.

## Run time

One run of flow/run.sh took 67 to 101 s of wall time on this machine while other jobs shared it, and the flow bench through `signoff sim` took 82 s. The stock flow takes nearly all of it, and detailed routing is its longest step (28 to 54 s). OpenSTA and Icarus take a few seconds.
