# lakestack-coiltx
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := tx_edge tx_pgc tx_pgr tx_xorbuf tx_drv rx_latch rx_tff
CORE_LEAVES := tx_pgc tx_pgr tx_xorbuf tx_drv
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/tx_core.spice
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png link gates plots test unit clean

all: netlist

# LEAF NETLISTS
netlist: $(NETLISTS)

# xschem wants a folder under HOME, and drops runs started too close together
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$$HOME/.xschem"
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@sleep 0.5

# tx_core's netlist: its leaves, then the level above them; the drawn core's LVS schematic
build/netlist/tx_core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/tx_core.spice
	{ echo "* tx_core with its leaves, written by make from the xschem netlists and spice/tx_core.spice"; \
	  cat $^; } > $@

# DRAWN TRANSMITTER CORE: GDS from the Magic script; build/netlist/tx_core.spice is its LVS schematic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tx_core.gds build/netlist/tx_core.spice build/extracted/tx_core_merged.spice

build/layout/tx_core.gds: layout/tx_core.tcl
	@mkdir -p build/layout
	LAYOUT_TOP=tx_core magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }

# the benches' tx_core: Magic's extraction, as signoff makes it, with each device's parallel
# fingers as one instance of m fingers (scripts/merge_fingers.tcl says why)
build/extracted/tx_core_merged.spice: build/layout/tx_core.gds build/netlist/tx_core.spice \
    signoff/tx_core.toml scripts/merge_fingers.tcl
	signoff extract signoff/tx_core.toml tx_core
	tclsh scripts/merge_fingers.tcl build/extracted/tx_core.spice $@

# picture for the docs (KLayout renders it)
layout-png: build/layout/tx_core.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=doc/tx_core-layout.png

# MAIN JOB: THE WHOLE LINK AT TYPICAL
link: netlist layout
	signoff sim signoff/coiltx.toml link --corner typical
	signoff sim signoff/coiltx.toml power --corner typical

# CHARGE INTO THE DRIVER GATES: schematic device names, so never on the drawn core
gates: netlist
	signoff sim signoff/coiltx.toml gates --corner typical --schematic

# PLOT FOR THE README: energy bench at typical, then its curve
plots: netlist layout
	signoff sim signoff/coiltx.toml energy --corner typical
	tclsh scripts/plot_energy.tcl build/signoff/coiltx.sim.energy/spec/energy/typical/run.log \
	  docs/energy-typical.png "Energy per bit, energy bench, typical, extracted tx_core"

# TESTS, THEN SIGN-OFF ON EVERY CONFIGURATION
unit:
	tclsh tests/run_tests.tcl

test:
	$(MAKE) clean
	$(MAKE) netlist
	$(MAKE) layout
	$(MAKE) unit
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	  status=$$?; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
