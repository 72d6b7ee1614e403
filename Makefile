# possum-ladder

CONFIG  := signoff/possum_ladder.toml
RTL     := rtl/dac_logic_cosim.sv rtl/dac_logic.sv
VVP     := build/rtl/dac_logic.vvp
GDS     := build/layout/rdac_array.gds build/layout/leg_switch.gds build/layout/level_shifter.gds
MERGED  := build/merged/leg_switch.spice build/merged/level_shifter.spice
OSDI    := build/possum_ladder.osdi
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORNER  ?= tt

.PHONY: all rtl model layout picture whole logic flow test tests signoff pending startup-together crossings gradient-order soa datasheet plots holds robustness clean

all: whole

rtl: $(VVP)

# Icarus image that d_cosim loads in every transient bench
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Verilog-A model of both ladders and their rails
model: $(OSDI)

$(OSDI): model/possum_ladder.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# resistor array, drawn by Magic, then EXTBlock added over the rppd bodies
layout: $(GDS) $(MERGED)

build/layout/rdac_array.gds: layout/rdac_array.tcl layout/placement.tcl cells/rdac_array.sp scripts/extblock.py
	@mkdir -p $(dir $@)
	rm -f build/layout/rdac_array_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rdac_array.tcl < /dev/null
	$(PYTHON_EXE) scripts/extblock.py build/layout/rdac_array_magic.gds $@

# leg switch and level shifter, drawn by Magic from the kit's MOS generators
# Magic exits with 0 when the script stops on an error, so the GDS must be there.
build/layout/%.gds: layout/%.tcl layout/mos_row.tcl cells/%.sp
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -f $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# Magic extracts every finger of the drawn leaves as its own device, which makes each DAC
# bench about twice as slow, so the DAC simulates them with parallel fingers merged, as
# LVS merges them, with the drawn junction areas summed.
# The shifter's own configuration extracts wire resistance, which the merge cannot reduce
# for it, so the DAC's shifter comes from a capacitance-only extraction of a configuration
# written here (see the shifter_wire_resistance_dac row of signoff/pending).
build/merged/level_shifter.spice: build/layout/level_shifter.gds scripts/merge_fingers.tcl
	@mkdir -p build/merged
	printf '%s\n' 'include = "signoff/level_shifter.limits.toml"' '[library]' 'cells = ["level_shifter"]' \
		'layout = "build/layout/{cell}.gds"' 'schematic = "cells/{cell}.sp"' > build/merged/shifter_c.toml
	signoff extract build/merged/shifter_c.toml level_shifter --to build/merged/magic --out build/signoff/extract_level_shifter
	tclsh scripts/merge_fingers.tcl build/merged/magic/level_shifter.spice $@

# The switch keeps its wire resistance: its own configuration extracts it, and the merge
# reduces each net's network to resistors between the port and the merged terminals
build/merged/leg_switch.spice: build/layout/leg_switch.gds scripts/merge_fingers.tcl signoff/leg_switch.toml
	signoff extract signoff/leg_switch.toml leg_switch --to build/merged/magic --out build/signoff/extract_leg_switch
	tclsh scripts/merge_fingers.tcl build/merged/magic/leg_switch.spice $@

# pictures of the drawn array, leg switch and level shifter for the docs (outside CI)
picture: $(GDS)
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rdac_array.gds doc/rdac_array.png array height=1200
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/leg_switch.gds doc/leg_switch.png mos width=500
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/level_shifter.gds doc/level_shifter.png mos width=1200

# whole circuit with the logic at one corner
whole: $(VVP) $(GDS) $(MERGED) $(OSDI)
	signoff sim $(CONFIG) whole --corner $(CORNER)

# logic bench and reset test in Icarus
logic:
	tclsh scripts/logic.tcl

# dac_logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh scripts/flow.tcl

# start-up with both supplies ramped together (outside CI)
startup-together: $(VVP) $(GDS) $(MERGED) $(OSDI)
	signoff sim $(CONFIG) startup --corner $(CORNER) --at vddl_lag=0

# block benches at five crossing corners and DAC benches at four (outside CI)
CROSSING_JOBS ?= 2

crossings: $(VVP) $(GDS) $(MERGED) $(OSDI)
	tclsh scripts/crossings.tcl -j $(CROSSING_JOBS)

# gradient with the P segments also in instance order and N at their mirrors, to show
# what the random walk does for each output alone (outside CI)
gradient-order: $(GDS) $(MERGED) $(OSDI)
	GRADIENT_SEQUENTIAL=1 signoff sim $(CONFIG) gradient --corner tt

# device voltages against the model cards' limits, settling sequence at fast_hot (outside CI)
# The schematics keep the device names that the extracted netlists lose.
soa: $(VVP) $(GDS) $(MERGED) $(OSDI)
	signoff sim $(CONFIG) soa --corner fast_hot --schematic

tests:
	tclsh tests/all.tcl

# linearity at both slow corners, 20 samples of each seed, and a table of the gmin-stepping
# fallbacks and figures of every run (outside CI, about 45 minutes on 4 cores)
ROBUST_SEEDS ?= 7 42
ROBUST_JOBS ?= 4

robustness: $(GDS) $(MERGED) $(OSDI)
	@mkdir -p build
	@for corner in slow_hot slow_cold; do \
		for seed in $(ROBUST_SEEDS); do \
			signoff sim $(CONFIG) linearity --corner $$corner --samples 20 --seed $$seed \
				--out build/robustness/$${corner}_seed$$seed -j $(ROBUST_JOBS) \
				> build/robustness_$${corner}_seed$$seed.log 2>&1; \
		done; \
	done
	@tclsh scripts/robustness.tcl build/robustness > build/robustness.txt; \
		status=$$?; cat build/robustness.txt; exit $$status

# level-shifter holds of the linearity sweep, from the cells and the bench's decode, and the
# starting levels of the other benches' operating points, from their DUT lines as well
holds:
	tclsh scripts/latch_holds.tcl
	tclsh scripts/latch_holds.tcl -start benches/settling.sp benches/start_ladder.inc
	tclsh scripts/latch_holds.tcl -start benches/reference_loop.sp benches/start_core.inc
	tclsh scripts/latch_holds.tcl -start benches/supply_span.sp benches/start_span.inc
	tclsh scripts/latch_holds.tcl -start benches/level_shifter.sp benches/start_shifter.inc

# The array's, the leg switch's and the level shifter's configurations run beside the long one,
# one after another, and their logs are printed after it.
# signoff splits its cores between the planted faults, so it gets half as many again as
# the machine has: on 8 cores each fault's four start-up corners then run at once.
JOBS ?= $(shell expr $$(nproc) \* 3 / 2)
BLOCKS := rdac_array leg_switch level_shifter

signoff: $(VVP) $(GDS) $(MERGED) $(OSDI)
	@mkdir -p build
	for block in $(BLOCKS); do signoff run signoff/$$block.toml > build/signoff_$$block.log 2>&1; done & \
	signoff run -j $(JOBS) $(CONFIG) 2>&1 | tee build/signoff.log; \
	wait; for block in $(BLOCKS); do cat build/signoff_$$block.log; done
	@for block in $(BLOCKS); do tail -n 1 build/signoff_$$block.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; done
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# results table from the last signoff run; RUN names that run
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/possum_ladder/spec/values.csv "$(RUN)" > doc/results.rst

# datasheet plots from the run folders of the last signoff run (outside CI, needs gnuplot)
# SETTLING_CORNER picks the step's corner, the slowest one by default
plots:
	tclsh scripts/plots.tcl $(if $(SETTLING_CORNER),-corner $(SETTLING_CORNER))

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending

test: tests signoff pending

clean:
	rm -rf build spec
