export PDK := ihp-sg13g2
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
TCLSH ?= tclsh
CELLS := front_end delay_line tap_mux reset_driver amplifier bias supply_switch
NETLISTS := $(CELLS:%=build/design/%.spice)

.PHONY: all netlist

all: netlist rtl synth

netlist: $(NETLISTS)

build/design/%.spice: design/%.sch design/%.sym scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl build/design $<

-include $(wildcard mk/*.mk)

.PHONY: check test signoff
test:
	@mkdir -p build/tests
	$(TCLSH) tests/all.tcl | tee build/tests/summary

signoff: all
	signoff run signoff/isslume.toml

check: all test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/tests/summary

.PHONY: typ
SKEW ?= 12
typ:
	@$(TCLSH) scripts/typ.tcl -check '$(SKEW)'
	@$(MAKE) --no-print-directory all
	@$(TCLSH) scripts/typ.tcl '$(SKEW)'
