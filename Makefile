SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build/sim
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS := -l $(CELL_VERILOG)/sg13g2_stdcell.v -l $(CELL_VERILOG)/sg13g2_udp.v

.PHONY: all sim assay layout supply-rerun antenna crossings flow flow-plot model-params model-sweep compression test test-meas test-seq test-seq-model signoff clean

all: sim

# SEQUENCER FOR THE D_COSIM BENCHES
sim: $(BUILD)/blorx_seq.vvp

# The clock gate is the kit's cell, so its Verilog model is compiled in. Icarus prints a
# 'sorry' line for each ifnone path of the kit's specify blocks, which it leaves out, so
# those lines are kept in the compile log and everything else is shown.
ICARUS = iverilog -g2012 -Wall -o $@ $(1) $(KIT_CELLS) > $@.log 2>&1 || { cat $@.log; exit 1; }; \
	grep -v 'sorry: ifnone' $@.log || true

$(BUILD)/blorx_seq.vvp: rtl/blorx_seq.sv
	mkdir -p $(BUILD)
	$(call ICARUS,$<)

# DRAWN BLOCKS
# Each block's GDS, and its extraction with parallel fingers merged, which the benches simulate.
DRAWN := blorx_lna blorx_vga blorx_mixer blorx_bias blorx_iso
layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	mv build/layout/$*/$*.gds $@
	$(PYTHON_EXE) layout/extblock.py $@

build/layout/%.spice: build/layout/%.gds ip/%.spice layout/extract.py
	$(PYTHON) layout/extract.py $< ip/$*.spice $@

# ANTENNA RULES
# signoff runs no antenna rules, so the kit's deck runs on every drawn block and fails on any marker.
antenna: layout
	bash tools/antenna.sh build/antenna $(foreach cell,$(DRAWN),build/layout/$(cell).gds)

# LNA WITH ITS DRAWN SUPPLY PATHS, OUTSIDE CI
# The supply-path table of the LNA at its current at ff, 1.32 V, 125 C (the lna bench's idd_ma there), and the
# lna bench rerun there with those resistances added to the extracted netlist. Recorded in the LNA's note.
LNA_FF_HOT_MA := 6.72
build/supply/blorx_lna.spice: build/layout/blorx_lna.gds build/layout/blorx_lna.spice tools/lna_supply.py
	mkdir -p build/supply
	$(PYTHON_EXE) tools/lna_supply.py build/layout/blorx_lna.gds $(LNA_FF_HOT_MA) build/layout/blorx_lna.spice $@ > build/supply/lna_table.md

# The VGA's bench with the drawn wiring of its DC-carrying signal nets lumped in, at ss_cold and ff_hot.
build/supply/blorx_vga_wires.spice: build/layout/blorx_vga.spice tools/vga_wires.py
	mkdir -p build/supply
	$(PYTHON) tools/vga_wires.py $< $@

supply-rerun: build/supply/blorx_lna.spice build/supply/blorx_vga_wires.spice
	cat build/supply/lna_table.md
	$(SIGNOFF) sim tools/lna_supply.toml lna --corner ff_hot --samples 0 --out build/supply/with_paths
	$(SIGNOFF) sim signoff/blorx_lna.toml lna --corner ff_hot --samples 0 --out build/supply/without_paths
	for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim tools/vga_wires.toml vga --corner $$corner --samples 0 --out build/supply/vga_wires || exit 1; \
	done

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	bash flow/run.sh

# LAYOUT PLOT OF THE ROUTED SEQUENCER
flow-plot: flow
	$(PYTHON_EXE) tools/plot_flow.py build/flow/results/ihp-sg13g2/blorx_seq/base/6_final.gds doc/plots/sequencer_layout.png

# ONE ASSAY AT THE TYPICAL CORNER
assay: sim layout
	$(SIGNOFF) sim signoff/blorx.toml assay --corner tt --samples 0

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
# The table goes to build/crossings/table.md and is recorded in doc/notes/crossed-corners.md. A headroom under
# 0.1 V at any crossing or mismatch sample is marked there and fails the target.
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("tools/crossings.toml", "rb"))["corner"]))')
crossings: layout
	$(SIGNOFF) sim tools/crossings.toml lna vga mixer iso startup loops gain headroom --samples 0 -j 4 --out build/crossings
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim tools/crossings.toml headroom --corner $$corner --samples 8 -j 4 --out build/crossings_mismatch/$$corner || exit 1; \
	done
	$(PYTHON) tools/crossing_table.py tools/crossings.toml build/crossings/spec build/crossings_mismatch > build/crossings/table.md

# MODEL PARAMETERS AT THE TYPICAL CORNER
# The model bench writes the parameter file of its corner, which the sequencer bench reads.
model-params: layout
	$(SIGNOFF) sim signoff/blorx.toml model --samples 0 -j 4 --out build/model_params
	for corner in tt ss_cold ss_hot ff_hot; do \
		cp build/model_params/spec/model/$$corner/blorx_rx.params model/blorx_rx_$$corner.params || exit 1; \
	done

# SWEEPS OUTSIDE CI
# Results are recorded in doc/notes/model-sweeps.md. The model sweep writes build/model_sweep/sweep.csv.
model-sweep: layout
	$(PYTHON) model/sweep.py build/model_sweep

compression: layout
	$(SIGNOFF) sim tools/compression.toml compression --samples 0 --out build/compression

# TESTS
test: test-meas test-seq antenna signoff

test-meas:
	$(PYTHON) -m pytest -q tests

test-seq: $(BUILD)/blorx_seq_tb.vvp
	vvp -n $<

$(BUILD)/blorx_seq_tb.vvp: rtl/blorx_seq.sv tb/blorx_seq_tb.sv
	mkdir -p $(BUILD)
	$(call ICARUS,$^)

# Model bench and reset test, as the sequencer bench runs them in sign-off
test-seq-model:
	SIGNOFF_DIR=build/seqbench bash tb/sequencer.sh

signoff: sim layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
