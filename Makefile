# ----------------------------------------------------------------------------
# Makefile: netlists, tests, benches and sign-off of sitreftrim
# ----------------------------------------------------------------------------

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/sitreftrim.toml
CORNER   ?= tt

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl pytest test bench main trim-fine signoff clean

all: netlists rtl

# ----------------------------------------------------------------------------
# Netlists from the leaf schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

build/netlist:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Sequencer object for d_cosim
# ----------------------------------------------------------------------------

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Tests, benches and sign-off
# ----------------------------------------------------------------------------

pytest: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: all
	signoff sim $(CONFIG) wakeup --corner tt

# The trim bench on the 5 C grid, at one corner without mismatch samples
trim-fine: all
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 -D trim_step=5 --out build/trim-fine

signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build spec
