# ----------------------------------------------------------------------------
# Makefile: netlists, tests, benches and sign-off of sitreftrim
# ----------------------------------------------------------------------------

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/sitreftrim.toml
CORNER   ?= tt
SAMPLES  ?= 0

MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCKTS  := $(CELLS:%=build/subckt/%.spice)

.PHONY: all netlists subckt layout rtl gates pytest test bench main trim-fine model-trim model-mismatch datasheet sequencer sequencer-flow signoff clean

all: netlists subckt layout rtl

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

# xschem comments out the top cell's .subckt and .ends lines. Benches that
# include a cell beside an extracted one need them back.
subckt: $(SUBCKTS)

build/subckt/%.spice: build/netlist/%.spice
	@mkdir -p build/subckt
	{ echo "* Generated from $< by make subckt, do not edit"; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $<; } > $@

# ----------------------------------------------------------------------------
# Layouts of the drawn cells
# ----------------------------------------------------------------------------
# Each drawn cell has its own script, layout/CELL.tcl, beside the shared
# helpers and the extraction.

DRAWN     := $(filter-out common extract,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%_merged.spice)

layout: $(LAYOUTS) $(EXTRACTED)

# Magic returns 0 even when the script stops on an error, so the old GDS is
# removed first and a missing one fails the rule.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Benches simulate Magic's flat extraction with each group of parallel units
# as one instance, which runs about 14 times faster than the flat units on the
# core.
build/extracted/%_merged.spice: build/layout/%.gds layout/extract.tcl tools/merge_parallel.py build/netlist/%.spice
	@mkdir -p build/extracted
	@rm -f build/extracted/$*_flat.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extracted/$*.log 2>&1 \
	    || { tail -20 build/extracted/$*.log; exit 1; }
	@test -s build/extracted/$*_flat.spice || { tail -20 build/extracted/$*.log; exit 1; }
	$(PYTHON) tools/merge_parallel.py build/extracted/$*_flat.spice build/netlist/$*.spice $@

# ----------------------------------------------------------------------------
# Sequencer object for d_cosim
# ----------------------------------------------------------------------------

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Sequencer on transistors
# ----------------------------------------------------------------------------
# The routed netlist on the kit's cells with its wire capacitance, and its state
# once both outputs are up, from a gate-level simulation. The supply bench starts
# it in that state and clocks it.

SEQ_DIR     := build/sequencer
SEQ_RESULTS := $(SEQ_DIR)/orfs/results/sky130hd/sequencer/base
SC_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_PORTS   := vccd vssd clk en en09 core_ok trim_in0 trim_in1 trim_in2 trim_in3 \
               bypass bypass09 ready ready09 trim0 trim1 trim2 trim3

gates: $(SEQ_DIR)/sequencer_gates.spice

$(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.spef &: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/run_flow.sh
	@mkdir -p $(SEQ_DIR)
	env -u MAKEFLAGS -u MFLAGS SIGNOFF_DIR=$(CURDIR)/$(SEQ_DIR) bash flow/run_flow.sh > $(SEQ_DIR)/flow.log 2>&1 \
	    || { tail -30 $(SEQ_DIR)/flow.log; exit 1; }

$(SEQ_DIR)/steady.vcd: tb/sequencer_steady_tb.sv $(SEQ_RESULTS)/6_final.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQ_DIR)/steady.vvp $^ \
	    $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
	cd $(SEQ_DIR) && vvp -n steady.vvp > steady.log

$(SEQ_DIR)/sequencer_gates.spice $(SEQ_DIR)/sequencer_state.txt &: $(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.spef \
        $(SEQ_DIR)/steady.vcd tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py --verilog $(SEQ_RESULTS)/6_final.v --spef $(SEQ_RESULTS)/6_final.spef \
	    --library $(SC_HD)/spice/sky130_fd_sc_hd.spice --name sequencer_gates --ports "$(SEQ_PORTS)" \
	    --out $(SEQ_DIR)/sequencer_gates.spice --vcd $(SEQ_DIR)/steady.vcd --at 30025000 \
	    --state $(SEQ_DIR)/sequencer_state.txt

# ----------------------------------------------------------------------------
# Tests, benches and sign-off
# ----------------------------------------------------------------------------

pytest: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

main: all
	signoff sim $(CONFIG) wakeup --corner tt

# The sequencer's own bench and reset test, and its OpenROAD flow
sequencer:
	signoff sim $(CONFIG) sequencer --corner tt --samples 0

sequencer-flow:
	signoff sim $(CONFIG) flow --corner tt --samples 0

# The trim bench on the 5 C grid, at one corner without mismatch samples
trim-fine: all
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 -D trim_step=5 --out build/trim-fine

# ----------------------------------------------------------------------------
# Model records, too long for CI
# ----------------------------------------------------------------------------
# Each names the commit it ran on; a tree with changes adds "-dirty".
RUN_LABEL = make $@ on commit $(shell git describe --always --dirty)

model-trim: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out build/model-corners
	$(PYTHON) tools/model_records.py trim build/model-corners/spec/model doc/records/model-trim.md --label "$(RUN_LABEL)"

model-mismatch: all
	signoff sim records/model_samples.toml model --corner tt --samples 30 --out build/model-samples
	$(PYTHON) tools/model_records.py mismatch build/model-samples/spec/model doc/records/model-mismatch.md \
	    --label "$(RUN_LABEL)" --count 500 --seed 1

# Datasheet figures and table from the last sign-off run, named by LABEL
LABEL ?= $(shell git describe --always --dirty)

datasheet:
	$(PYTHON) tools/plot_datasheet.py build/signoff/sitreftrim/spec "$(LABEL)"
	$(PYTHON) tools/datasheet_tables.py rows $(CONFIG) build/signoff/sitreftrim/spec/values.csv > build/characteristics.md
	$(PYTHON) tools/datasheet_tables.py model build/signoff/sitreftrim/spec/model > build/model_tables.md

# The configurations run side by side on the 8 cores. The macro's benches take
# eight workers and each drawn cell's configuration one, so the cells' short
# runs share the cores early on and the macro's long benches have them all
# once the cells are done. Each run's output is printed whole once all have
# ended.
CONFIGS          := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES_sitreftrim := 8
cores             = $(or $(CORES_$(basename $(notdir $(1)))),1)

signoff: all gates
	@mkdir -p build/logs
	@rm -f $(CONFIGS:signoff/%.toml=build/logs/%.rc)
	@$(foreach config,$(CONFIGS),\
	    (signoff run -j $(call cores,$(config)) $(config) > build/logs/$(basename $(notdir $(config))).log 2>&1; \
	     echo $$? > build/logs/$(basename $(notdir $(config))).rc) & ) wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "Pending items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# The sequencer's flow for the supply bench runs beside the Python tests.
test:
	$(MAKE) -j2 pytest gates
	$(MAKE) signoff

clean:
	rm -rf build spec
