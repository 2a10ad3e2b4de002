# Azorel build and verification

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cells model layout layout-plots rtl-check tests model-lock signoff test lock cold-starts crossings plots clean

all: cells model

# Debian packages the plots and benches need, installed when missing, and the machine's tools checked
# before any long run
setup:
	@tclsh scripts/setup.tcl

cells: $(NETLISTS)

model: $(BUILD)/model/vco.osdi

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# xschem comments out the top cell's .subckt lines, so we restore them to include the file as a subcircuit.
# A long port list is wrapped onto commented continuation lines, which are restored too.
# A private HOME and an in-memory undo keep parallel xschem runs from failing.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem/$*/.xschem
	HOME=$(abspath $(BUILD)/xschem/$*) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem/$*) -N $*.spice $< > $(BUILD)/xschem/$*/xschem.out 2>&1
	@test -s $(BUILD)/xschem/$*/$*.spice || { cat $(BUILD)/xschem/$*/xschem.out; echo "xschem wrote no netlist for $*"; exit 1; }
	@if grep -qE '(^| )net[0-9]+( |$$)' $(BUILD)/xschem/$*/$*.spice; then \
	  echo "cells/$*.sch: a device pin has no label (net<N> in the netlist)"; exit 1; fi
	sed -e '/^\*\*\.subckt /,/^\*\.[a-z]*pin /s/^\*+ /+ /' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/xschem/$*/$*.spice > $@

# Each script in layout/ draws its own block and writes CELL.mag and CELL.gds where Magic runs
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "layout/$*.tcl wrote no GDS"; exit 1; }

# `make layout-plots` renews the committed pictures of the drawn blocks
layout-plots: layout
	@for cell in $(LAYOUTS); do \
	  klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png || exit 1; done

# The controller must synthesise; read_slang is built into this Yosys
rtl-check:
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang rtl/azorel_ctrl.sv; synth -top azorel_ctrl; check -assert" > /dev/null

$(BUILD)/model/vco.osdi: model/vco.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# The project's own tests: measurement scripts, then the behavioural loop
tests: model
	tclsh tests/all.tcl

model-lock: model
	tclsh model/run_loop.tcl $(BUILD)/model-lock

signoff: cells model layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

# CI draws the plots from its own run, so a broken plot fails it; `make plots PLOTS=doc/plots` renews the committed ones
PLOTS ?= $(BUILD)/plots
RUN := $(BUILD)/signoff/azorel/spec
plots:
	@mkdir -p $(PLOTS)
	tclsh scripts/plot_lock.tcl $(RUN)/loop/tt $(PLOTS)/settling.png settling
	tclsh scripts/plot_tuning.tcl $(RUN)/osc/tt $(PLOTS)/tuning.png
	tclsh scripts/plot_phase_noise.tcl $(RUN)/model/tt $(PLOTS)/phase_noise.png

test: setup
	$(MAKE) rtl-check tests model-lock signoff
	$(MAKE) plots
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The main job: the whole transistor loop at one corner (typical unless CORNER is given; CI runs it at
# typical only) with the two-run form beside it, every verdict and a plot of the lock transient.
# signoff sim exits non-zero on any missed row, so the plot is drawn and every figure the bench printed
# is reported whatever it says, and the exit status follows the whole loop's lock.
CORNER ?= tt
LOCK_RUN := $(BUILD)/signoff/azorel.sim.loop
LOCK_PLOT := doc/plots/$(if $(filter tt,$(CORNER)),lock,lock_$(CORNER)).png
lock: setup cells model
	@LOOP_WHOLE_DECK=1 signoff sim signoff/azorel.toml loop --corner $(CORNER); \
	tclsh scripts/plot_lock.tcl $(LOCK_RUN)/spec/loop/$(CORNER) $(LOCK_PLOT) loop $(CORNER); plot=$$?; \
	tclsh scripts/lock_report.tcl $(LOCK_RUN)/spec/loop/$(CORNER)/command.log signoff/azorel.limits.toml $(CORNER) || exit 1; \
	exit $$plot

# The cold-start sweep: the model bench at the three corners with the reference at nine points over its
# range, the FLL started in every band the search can leave (MODEL_COLD_SWEEP=1). As with lock, the
# table is drawn whatever signoff sim says of the other rows, and the status follows the cold starts.
COLD_RUN := $(BUILD)/cold-starts
cold-starts: setup cells model
	@MODEL_COLD_SWEEP=1 signoff sim signoff/azorel.toml model --corner tt,slow,fast --out $(COLD_RUN); \
	tclsh scripts/cold_report.tcl signoff/azorel.limits.toml $(COLD_RUN)/table.md \
	  $(foreach corner,tt slow fast,$(corner)=$(COLD_RUN)/spec/model/$(corner)/command.log)

# The model bench at the crossings of supply and temperature (model/crossings.toml): the loop rows after
# trim at slow and cold, fast and hot, and fast and hot at 1.14 V, about 30 processor minutes
crossings: setup cells model
	signoff sim model/crossings.toml model --out $(BUILD)/crossings

# The controller through the kit's OpenROAD flow, then OpenSTA at slow and fast (flow/README.md)
.PHONY: flow flow-plots
flow:
	tclsh flow/run.tcl

# `make flow-plots` renews doc/plots/flow_layout.png from the last flow run. It shows the routing and
# the power grid only (the GDS layers of Metal1 to Metal5, TopMetal1 and TopMetal2), since the cells' own layers
# would cover the wires.
FLOW_PLOT_LAYERS := 8,10,30,50,67,126,134
flow-plots:
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/flow/results/ihp-sg13g2/azorel_ctrl/base/6_final.gds \
	  -rd layers=$(FLOW_PLOT_LAYERS) -rd size=700x700 -rd png=doc/plots/flow_layout.png

clean:
	rm -rf $(BUILD)
