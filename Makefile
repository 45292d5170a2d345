# globoost build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS := nonoverlap clkdriver levelshift pumpstage divider comparator bias
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice) build/netlist/ctrl.spice build/netlist/ctrl.vvp build/netlist/pumpcore.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics layout test check clean

# CPU seconds per simulated microsecond of the startup bench at tt with the
# extracted core, from a timed signoff sim with two to four other simulations
# running (1058 s for 39.1 us)
STARTUP_CPU_S_PER_US := 27
STARTUP_US := 39
STARTUP_MINUTES := $(shell awk 'BEGIN { printf "%.0f", $(STARTUP_US) * $(STARTUP_CPU_S_PER_US) / 60 }')
# CPU minutes of the whole check on 2 cores, estimated in the README from the
# 8-core CI run (483.5 CPU minutes) and the first runs of a 2-core one
CHECK_CPU_MINUTES := 270

all: netlist layout
	@echo "make: the whole circuit from power-up at tt (startup bench, $(STARTUP_US) us simulated)"
	@echo "make: about $(STARTUP_MINUTES) minutes on one core, with no output until it ends"
	@status=0; $(SIGNOFF) sim signoff/globoost.toml startup --corner tt || status=$$?; \
	echo "open items (signoff/pending), which explain a missed row above:"; cat signoff/pending; \
	exit $$status

netlist: $(NETLISTS)

# leaf cells from xschem, without the closing .end
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/netlist/xschem -N $*.spice $(CURDIR)/$<
	sed '/^\.end$$/d' build/netlist/xschem/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

# retype the leaf schematics from their cell scripts
schematics:
	$(PYTHON) scripts/pumpcore_cells.py xschem
	$(PYTHON) scripts/sense_cells.py xschem
	$(PYTHON) scripts/clock/gen_sch.py xschem

# drawn core: both stages and level shifters under pumpcore, the schematic that its layout matches
build/netlist/pumpcore.spice: build/netlist/levelshift.spice build/netlist/pumpstage.spice spice/pumpcore.spice
	@mkdir -p $(@D)
	cat $^ > $@

# pump core layout, drawn by a Magic script into build/layout in about a second
layout: build/layout/pumpcore.gds

build/layout/pumpcore.gds: layout/pumpcore.tcl
	@mkdir -p $(@D)
	@echo "make layout: drawing the pump core with Magic into $(@D)"
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pumpcore.tcl < /dev/null > magic.log 2>&1 \
		|| (tail -20 magic.log; exit 1)
	@test -s $@ || (echo "no GDS written by layout/pumpcore.tcl, see $(@D)/magic.log"; exit 1)

# picture of the drawn core for the documents, with the kit's layer colours
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
.PHONY: picture
picture: build/layout/pumpcore.gds build/flow/globoost_ctrl.gds
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/layout/pumpcore.gds doc/pumpcore_layout.png
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/flow/globoost_ctrl.gds doc/ctrl_layout.png 450

# control logic through the kit's stock OpenROAD flow into build/flow, about
# 70 s on one core
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_PRODUCTS := build/flow/globoost_ctrl.v build/flow/globoost_ctrl.spef build/flow/globoost_ctrl.gds build/flow/globoost_ctrl.spice
.PHONY: flow
flow: $(FLOW_PRODUCTS)
	$(PYTHON) -m globoost.flow

$(FLOW_PRODUCTS) &: rtl/globoost_ctrl.sv $(wildcard flow/*) $(wildcard scripts/flow/*)
	scripts/flow/run.sh

# the subcircuit that runs the routed netlist event-driven in the whole-circuit
# benches, and the module that it hands to Icarus
build/netlist/ctrl.spice build/netlist/ctrl_events.v &: scripts/ctrl_events.py build/flow/globoost_ctrl.v build/flow/globoost_ctrl.spef
	@mkdir -p $(@D)
	$(PYTHON) scripts/ctrl_events.py build/flow/globoost_ctrl.v build/flow/globoost_ctrl.spef \
		build/netlist/ctrl_events.v build/netlist/ctrl.vvp build/netlist/ctrl.spice

build/netlist/ctrl.vvp: build/netlist/ctrl_events.v build/flow/globoost_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ctrl_events -o $@ build/netlist/ctrl_events.v build/flow/globoost_ctrl.v \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v 2> build/netlist/ctrl.iverilog.log \
		|| (cat build/netlist/ctrl.iverilog.log; exit 1)

test:
	$(PYTHON) -m pytest -v tests

check: netlist layout test
	@test -n "$(CONFIGS)" || (echo "no configuration in signoff/"; exit 1)
	@echo "make check: signoff run on $(CONFIGS), every bench at every corner and sample that a row names"
	@echo "make check: about $(CHECK_CPU_MINUTES) CPU minutes, one core a simulation, all cores in parallel"
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	done; \
	echo "open items (signoff/pending), which explain a missed row above:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Model sweeps over load and supply at the four corners, with two points
# checked on transistors; the plots go into doc for the datasheet. Needs
# matplotlib (PYTHON_PLOT names a Python that has it).
PYTHON_PLOT ?= $(PYTHON)
.PHONY: sweeps
sweeps: netlist layout
	$(PYTHON_PLOT) scripts/sweeps.py build/sweeps
	cp build/sweeps/model_load.png build/sweeps/model_supply.png doc/

# design runs outside CI, recorded in the design review
.PHONY: phases
PHASE_FALLS := 1u,1.01u,1.02u,1.03u,1.04u,1.05u,1.06u,1.07u,1.08u,1.09u
phases: netlist layout
	$(SIGNOFF) sim signoff/globoost.toml phases --corner ss_cold --at cmpfall=$(PHASE_FALLS)
	$(SIGNOFF) sim signoff/globoost.toml phases --corner ff_hot --at cmpfall=$(PHASE_FALLS)

# Each block's shortest bench at the crossings of the specification's ranges:
# ctrl (ctrl), ctrl with nonoverlap and clkdriver (phases), the pump core with
# its drivers (unregulated), and the sense blocks in the whole circuit at 60 uA
# (regulation). About 60 CPU minutes, one core a run, estimated from the runs
# recorded in the design review with the shorter regulation run.
CROSSING_CORNERS := ss_cold:1.6 ff_hot_low:1.6 ss_cold_rc_low:1.6 ff_hot_rc_high:1.95
.PHONY: crossings substrate
crossings: netlist layout
	@status=0; for point in $(CROSSING_CORNERS); do \
		corner=$${point%:*}; vdd=$${point#*:}; \
		for bench in ctrl unregulated; do \
			$(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
		done; \
		$(SIGNOFF) sim signoff/crossings.toml phases --corner $$corner --at cmpfall=$(PHASE_FALLS) || status=1; \
		$(SIGNOFF) sim signoff/crossings.toml regulation --corner $$corner --at iload=60u --at vdd=$$vdd --samples 0 || status=1; \
	done; exit $$status

# the clock stopped and EN dropped for 20 us at 60 uA, at tt and ss_cold; about
# 5 CPU minutes a run
.PHONY: interruptions
interruptions: netlist layout
	@status=0; for corner in tt ss_cold; do for stop_clock in 1 0; do \
		$(SIGNOFF) sim signoff/globoost.toml clockstop --corner $$corner --at stop_clock=$$stop_clock --samples 0 || status=1; \
	done; done; exit $$status

# start-up at ss_cold with vertical PNPs at the two worst junctions, about 18 CPU minutes
substrate: netlist layout
	$(SIGNOFF) sim signoff/crossings.toml substrate --corner ss_cold
