export DESIGN_NAME = blorx_seq
export DESIGN_NICKNAME = blorx_seq
export PLATFORM = ihp-sg13g2

BLORX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(BLORX_ROOT)/rtl/blorx_seq.sv
export SDC_FILE = $(BLORX_ROOT)/flow/blorx_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair runs at both ends, with the platform's own Liberty under SLOW_LIB_FILES and FAST_LIB_FILES.
# Sign-off timing reads the kit's later revision of the same corners, so hold is repaired to 0.1 ns.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Pins on the upper and lower edges only. At the sides the rails meet the ring through via stacks,
# and a side pin on Metal3 next to one of them took the router 20 iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks miss the cell grid. Metal1 to Metal5 get tracks at the site width across
# and at a ninth of the row height upward, and global routing leaves 30% of each layer spare.
export MAKE_TRACKS = $(BLORX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BLORX_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 50

# No delay buffers to balance the free clock against the gated one. They would toggle in
# power-down, and the few hundred ps of skew that they remove cost nothing at 20 MHz. The tree
# is built of small buffers, because the 8x buffers that it picks by itself leak several uA in
# power-down at the fast process and 125 C.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -no_insertion_delay -buf_list "sg13g2_buf_1 sg13g2_buf_2"

# TIMING
export PLATFORM_TCL = $(BLORX_ROOT)/flow/clear_arcs.tcl

# Timing is repaired after the tree against the SDC read again, so that propagated latencies count.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLORX_ROOT)/flow/post_cts.tcl
export BLORX_SDC = $(SDC_FILE)

# ROUTE
# Fill goes in after detailed routing, where decap cells are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
