# ============================================================================
# Makefile  wetick build and run targets
# ============================================================================

SHELL    := /bin/bash
TCLSH    ?= tclsh
BUILD    := build
CONFIG   := signoff/wetick.toml
CORNER   ?= tt
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

CORE_CELLS := ring ring_dac phase_latch ring_bias
CORE_NET   := $(BUILD)/core/wetick_core.spice
LAYOUT     := $(BUILD)/layout/wetick_core.mag
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup netlists core-netlist layout layout-image logic channel bench test own-tests signoff pending clean

all: netlists logic

# Tools
setup:
	$(TCLSH) scripts/setup.tcl

# Leaf netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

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
	$(PYTHON_EXE) scripts/core_image.py $(BUILD)/layout/wetick_core.gds doc/core_layout.png

# Logic: compiles in Icarus and synthesises in Yosys
logic:
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/wetick_logic.vvp rtl/*.sv
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang rtl/*.sv --top wetick_logic; synth -top wetick_logic; stat"

# Main job: the whole channel at one corner, with its event list
channel: setup netlists
	signoff sim $(CONFIG) channel --corner $(CORNER)
	@echo "Event list ($(BUILD)/signoff/wetick.sim.channel/spec/channel/$(CORNER)/command.log):"
	@grep '^event ' $(BUILD)/signoff/wetick.sim.channel/spec/channel/$(CORNER)/command.log

# One bench at one corner while designing (make bench BENCH=comp CORNER=ss)
bench: setup netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tests: the project's own, then the whole sign-off run
test: setup netlists logic
	$(TCLSH) scripts/test.tcl

own-tests:
	$(TCLSH) tests/run.tcl

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
