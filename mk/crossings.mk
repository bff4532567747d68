.PHONY: crossings
crossings: all
	$(TCLSH) scripts/crossings.tcl
