# ============================================================================
# Makefile  wetick build and run targets
# ============================================================================

SHELL    := /bin/bash
TCLSH    ?= tclsh
BUILD    := build
CONFIG   := signoff/wetick.toml
CORNER   ?= tt
JOBS     ?= 2
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

CORE_CELLS := ring ring_dac phase_latch ring_bias
CORE_NET   := $(BUILD)/core/wetick_core.spice
LAYOUT     := $(BUILD)/layout/wetick_core.mag
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup netlists core-netlist layout layout-image schematic-images logic flow channel bench crossed crossed-table mismatch
.PHONY: views test own-tests signoff pending clean recon plots model-tone

all: netlists core-netlist layout logic

# Tools
setup:
	$(TCLSH) scripts/setup.tcl

# Leaf netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

# Every view the benches simulate: leaf netlists, the core's netlist and
# its layout
views: netlists core-netlist layout

# Core: one schematic netlist, and the layout drawn by Magic
core-netlist: $(CORE_NET)

$(CORE_NET): spice/core.spice $(CORE_CELLS:%=$(BUILD)/xschem/%.spice) scripts/core_netlist.tcl
	$(TCLSH) scripts/core_netlist.tcl spice/core.spice $(BUILD)/xschem $@

layout: $(LAYOUT)

$(LAYOUT): layout/core.tcl
	rm -rf $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -f $@

# Picture of the layout for the datasheet
layout-image: $(LAYOUT)
	$(PYTHON_EXE) scripts/core_image.py $(LAYOUT:.mag=.gds) doc/core_layout.png

# Pictures of the comparators and the ring for the datasheet
schematic-images:
	$(TCLSH) scripts/schematic_image.tcl comp_p comp_n ring

# Logic: compiles in Icarus and synthesises in Yosys
logic:
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/wetick_logic.vvp rtl/*.sv
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang rtl/*.sv --top wetick_logic; synth -top wetick_logic; stat"

# Logic through the stock OpenROAD flow in build/flow: slack at slow and
# fast Liberty, route violations and power at 8 MHz
flow:
	$(TCLSH) benches/flow.tcl

# Main job: the whole channel at one corner, with its event list
# signoff sim exits non-zero while any row of the bench has no figure, so
# the script judges the job by the crossing rows alone
channel: setup views
	$(TCLSH) scripts/channel.tcl $(CORNER)

# One bench at one corner while designing (make bench BENCH=comp CORNER=ss)
bench: setup views
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One bench at the three corners and every crossed corner, as a table in
# doc/crossed/ (make crossed BENCH=ring JOBS=2 FIGURES="freq_code0_mhz ...")
crossed: setup views
	$(TCLSH) scripts/crossed.tcl $(BENCH) $(JOBS) "$(FIGURES)"

# The table again from the last crossed run, with other figures
crossed-table:
	$(TCLSH) scripts/crossed.tcl --table $(BENCH) "$(FIGURES)"

# Longer mismatch runs of the DAC carries and the phase steps at typical
SAMPLES ?= 20
mismatch: setup views
	-signoff sim $(CONFIG) dac --corner tt --samples $(SAMPLES) -j 2 --out $(BUILD)/runs/dac_mismatch
	-signoff sim $(CONFIG) phases --corner tt --samples $(SAMPLES) -j 2 --out $(BUILD)/runs/phases_mismatch
	@grep -h . $(BUILD)/runs/dac_mismatch/spec/table.md $(BUILD)/runs/phases_mismatch/spec/table.md

# Uniform reconstruction and SNDR of one event list (make recon EVENTS=path)
recon:
	@test -n "$(EVENTS)" || { echo "make recon: give the event list as EVENTS=path" >&2; exit 2; }
	$(TCLSH) recon/recon.tcl $(EVENTS)

# Datasheet plots from the model's block runs and a tone's event list, one
# folder a corner (make plots PLOT_DIRS="tt=path ss=path ff=path")
PLOT_DIRS   ?=
PLOT_EVENTS ?= $(BUILD)/model_tone/events.list
PLOT_LABEL  ?= model at tt
plots:
	@test -n "$(PLOT_DIRS)" || { echo "make plots: give the corner folders as PLOT_DIRS=\"tt=path ...\"" >&2; exit 2; }
	$(TCLSH) scripts/plot_delay.tcl doc/comp_delay.png $(PLOT_DIRS)
	$(TCLSH) scripts/plot_ring.tcl doc/ring_code.png $(PLOT_DIRS)
	$(TCLSH) scripts/plot_phases.tcl doc/phase_steps.png $(PLOT_DIRS)
	$(TCLSH) scripts/plot_spectrum.tcl doc/recon_spectrum.png $(PLOT_EVENTS) "$(PLOT_LABEL)"

# The model bench's long tone from one parameter file, for the spectrum
# plot (make model-tone MODEL_PARAMS=path)
model-tone:
	@test -n "$(MODEL_PARAMS)" || { echo "make model-tone: give the parameter file as MODEL_PARAMS=path" >&2; exit 2; }
	$(TCLSH) scripts/model_tone.tcl $(MODEL_PARAMS) $(BUILD)/model_tone

# Tests: the project's own, then the whole sign-off run
test: setup views logic
	$(TCLSH) scripts/test.tcl

own-tests:
	$(TCLSH) tests/run.tcl

signoff: views
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
