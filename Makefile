# ============================================================================
# Makefile  wetick build and run targets
# ============================================================================

SHELL    := /bin/bash
TCLSH    ?= tclsh
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

# Leaf netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

clean:
	rm -rf $(BUILD)
