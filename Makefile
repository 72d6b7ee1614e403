# possum-ladder

CONFIG  := signoff/possum_ladder.toml
RTL     := rtl/dac_logic_cosim.sv rtl/dac_logic.sv
VVP     := build/rtl/dac_logic.vvp
CORNER  ?= tt

.PHONY: all rtl whole test tests signoff pending startup-together crossings datasheet clean

all: whole

rtl: $(VVP)

# Icarus image that d_cosim loads in every transient bench
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# whole circuit with the logic at one corner
whole: $(VVP)
	signoff sim $(CONFIG) whole --corner $(CORNER)

# start-up with both supplies ramped together (outside CI)
startup-together: $(VVP)
	signoff sim $(CONFIG) startup --corner $(CORNER) --at vddl_lag=0

# block benches at the five crossing corners (outside CI)
crossings:
	tclsh scripts/crossings.tcl

tests:
	tclsh tests/all.tcl

signoff: $(VVP)
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# results table from the last signoff run; RUN names that run
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/possum_ladder/spec/values.csv "$(RUN)" > doc/results.rst

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending

test: tests signoff pending

clean:
	rm -rf build spec
