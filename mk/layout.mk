MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout drc lvs pex layout-png

# the benches simulate the extracted amplifier, so its layout is part of the build
all: layout

# amplifier core: Magic draws the GDS and LEF, KLayout adds the resistor's EXTBlock
layout: build/layout/amplifier.gds

build/layout/amplifier.gds build/layout/amplifier.lef &: layout/amplifier.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/amplifier.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	@if grep -a -q "^Error" build/layout/magic.log; then grep -a "^Error" build/layout/magic.log; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py build/layout/amplifier.gds

drc lvs pex: layout netlist
	signoff run signoff/amplifier.toml --only $@

layout-png: doc/plots/amplifier_layout.png

doc/plots/amplifier_layout.png: build/layout/amplifier.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/amplifier.gds $@
