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

.PHONY: all setup netlists logic channel bench mismatch test own-tests signoff pending clean

all: netlists logic

# Tools
setup:
	$(TCLSH) scripts/setup.tcl

# Leaf netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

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

# Longer mismatch runs of the DAC carries and the phase steps at typical
SAMPLES ?= 20
mismatch: setup netlists
	-signoff sim $(CONFIG) dac --corner tt --samples $(SAMPLES) -j 2 --out $(BUILD)/runs/dac_mismatch
	-signoff sim $(CONFIG) phases --corner tt --samples $(SAMPLES) -j 2 --out $(BUILD)/runs/phases_mismatch
	@grep -h . $(BUILD)/runs/dac_mismatch/spec/table.md $(BUILD)/runs/phases_mismatch/spec/table.md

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
