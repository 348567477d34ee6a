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

.PHONY: all netlist layout layout-png link gates plots model-params long datasheet rtl flow test unit clean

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

# picture for the docs: Magic plots the GDS, ImageMagick's convert adds the caption and layer key
layout-png: build/layout/tx_core.gds layout/png.tcl
	LAYOUT_GDS=$< LAYOUT_PNG=doc/tx_core-layout.png LAYOUT_WORK=build/layout/png \
	  magic -dnull -noconsole -rcfile /dev/null layout/png.tcl </dev/null

# MAIN JOB: THE WHOLE LINK AT TYPICAL
link: netlist layout
	signoff sim signoff/coiltx.toml link --corner typical
	signoff sim signoff/coiltx.toml power --corner typical

# CHARGE INTO THE DRIVER GATES: schematic device names, so never on the drawn core
gates: netlist
	signoff sim signoff/coiltx.toml gates --corner typical --schematic

# MODEL PARAMETERS AT TYPICAL, for the logic's bench (model/typical.par is this target's output)
MODEL_RUNS := build/model-runs
model-params: netlist layout
	signoff sim signoff/coiltx.toml model --corner typical --at vdd=1.0 --samples 0 --out $(MODEL_RUNS)/typical
	{ echo "# model/typical.par, generated: make model-params copies it from that run"; \
	  cat $(MODEL_RUNS)/typical/spec/model/typical_vdd_1.0/coiltx.par; } > model/typical.par

# LONG RUNS OF THE MODEL: PRBS15 under the droop waveform at every corner; the table records
# every run, failed ones too
long: netlist layout
	signoff sim signoff/coiltx.toml model --at vdd=1.0 --samples 0 --out $(MODEL_RUNS)/all
	tclsh scripts/long_run.tcl $(MODEL_RUNS)/all/spec/model tests/cases/droop_waveform.txt doc/long-runs.md

# DATASHEET PLOTS (scripts/plot.tcl): energy at the five corners (extracted core); the conventional
# driver beside the energy bench at typical (schematic); the received pulse at slow, 1.0 V
# (extracted); latency and window against supply from the model bench (extracted)
PLOTS := build/signoff/plots
plots: netlist layout
	signoff sim signoff/coiltx.toml energy --samples 0 --out $(PLOTS)/energy
	tclsh scripts/plot.tcl energy-corners doc/energy-corners.png $(PLOTS)/energy/spec/energy \
	  "Energy per bit, energy bench, five corners, extracted tx_core"
	signoff sim signoff/coiltx.toml energy_both --corner typical --schematic --out $(PLOTS)/both
	# the schematic misses trim rows that the drawn core meets, so this exit status is not the
	# plot's; plot.tcl refuses a missing or short log
	-signoff sim signoff/coiltx.toml energy --corner typical --schematic --samples 0 --out $(PLOTS)/schematic
	tclsh scripts/plot.tcl energy-conventional doc/energy-conventional.png \
	  $(PLOTS)/both/spec/energy_both/typical/run.log $(PLOTS)/schematic/spec/energy/typical/run.log \
	  "Energy per bit, energy_both and energy benches, typical, schematic tx_core"
	signoff sim signoff/coiltx.toml pulse --corner slow --at vdd=1.0 --samples 0 --out $(PLOTS)/pulse
	tclsh scripts/plot.tcl pulse doc/pulse-slow.png $(PLOTS)/pulse/spec/pulse/slow_vdd_1.0/pulse_waves.txt \
	  "Received pulse and coil current, pulse bench, slow, 1.0 V, extracted tx_core" 3.5 7.5
	signoff sim signoff/coiltx.toml model --at vdd=1.0 --samples 0 --out $(PLOTS)/model
	cat $(PLOTS)/model/spec/model/*_vdd_1.0/latency.txt > $(PLOTS)/latency.txt
	tclsh scripts/plot.tcl latency doc/latency.png $(PLOTS)/latency.txt \
	  "Latency and window at inp, model bench block runs, extracted tx_core"

# DATASHEET RESULTS TABLE from the last signoff run of each configuration (make test)
datasheet:
	tclsh scripts/datasheet.tcl doc/datasheet.md \
	  signoff/coiltx.toml build/signoff/coiltx/spec/values.csv \
	  signoff/tx_core.toml build/signoff/tx_core/spec/values.csv

# LOGIC: BENCH AROUND THE MODEL, RESET TEST, STOCK OPENROAD FLOW
rtl:
	signoff sim signoff/coiltx.toml rtl

flow:
	tclsh flow/run.tcl build/flow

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
