.PHONY: crossings
crossings: all
	$(TCLSH) scripts/crossings.tcl

.PHONY: accuracy
accuracy: all
	signoff sim signoff/isslume.toml accuracy --corner typical
