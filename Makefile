# possum-ladder

CONFIG  := signoff/possum_ladder.toml
RTL     := rtl/dac_logic_cosim.sv rtl/dac_logic.sv
VVP     := build/rtl/dac_logic.vvp
GDS     := build/layout/rdac_array.gds
OSDI    := build/possum_ladder.osdi
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORNER  ?= tt

.PHONY: all rtl model layout picture whole logic flow test tests signoff pending startup-together crossings gradient-order datasheet plots holds robustness clean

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
layout: $(GDS)

$(GDS): layout/rdac_array.tcl layout/placement.tcl cells/rdac_array.sp scripts/extblock.py
	@mkdir -p $(dir $@)
	rm -f build/layout/rdac_array_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rdac_array.tcl < /dev/null
	$(PYTHON_EXE) scripts/extblock.py build/layout/rdac_array_magic.gds $@

# picture of the drawn array for the README (outside CI)
picture: $(GDS)
	$(PYTHON_EXE) scripts/plot_array.py $(GDS) doc/rdac_array.png

# whole circuit with the logic at one corner
whole: $(VVP) $(GDS) $(OSDI)
	signoff sim $(CONFIG) whole --corner $(CORNER)

# logic bench and reset test in Icarus
logic:
	tclsh scripts/logic.tcl

# dac_logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh scripts/flow.tcl

# start-up with both supplies ramped together (outside CI)
startup-together: $(VVP) $(GDS) $(OSDI)
	signoff sim $(CONFIG) startup --corner $(CORNER) --at vddl_lag=0

# block benches at the five crossing corners (outside CI)
crossings: $(OSDI)
	tclsh scripts/crossings.tcl

# gradient with the units also in instance order, to show what the random walk saves (outside CI)
gradient-order: $(GDS) $(OSDI)
	GRADIENT_SEQUENTIAL=1 signoff sim $(CONFIG) gradient --corner tt

tests:
	tclsh tests/all.tcl

# linearity at both slow corners, 20 samples of each seed, and a table of the gmin-stepping
# fallbacks and figures of every run (outside CI, about 45 minutes on 4 cores)
ROBUST_SEEDS ?= 7 42
ROBUST_JOBS ?= 4

robustness: $(GDS) $(OSDI)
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

# level-shifter holds of the linearity sweep, from the cells and the bench's decode
holds:
	tclsh scripts/latch_holds.tcl

# The array's configuration runs beside the long one, and its log is printed after it.
# signoff splits its cores between the planted faults, so it gets half as many again as
# the machine has: on 8 cores each fault's four start-up corners then run at once.
JOBS ?= $(shell expr $$(nproc) \* 3 / 2)

signoff: $(VVP) $(GDS) $(OSDI)
	@mkdir -p build
	signoff run signoff/rdac_array.toml > build/signoff_array.log 2>&1 & \
	signoff run -j $(JOBS) $(CONFIG) 2>&1 | tee build/signoff.log; \
	wait; cat build/signoff_array.log
	@tail -n 1 build/signoff_array.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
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
