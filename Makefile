TCLSH ?= tclsh
CELLS := front_end delay_line tap_mux reset_driver amplifier bias
NETLISTS := $(CELLS:%=build/design/%.spice)

.PHONY: all netlist

all: netlist

netlist: $(NETLISTS)

build/design/%.spice: design/%.sch
	$(TCLSH) scripts/netlist.tcl build/design $<

-include $(wildcard mk/*.mk)
