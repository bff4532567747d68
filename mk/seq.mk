TCLSH ?= tclsh
YOSYS ?= yosys
STA ?= sta
IVERILOG ?= iverilog
VVP ?= vvp

SEQ_RTL := rtl/sequencer.sv
FLOW_INPUTS := $(SEQ_RTL) $(wildcard flow/*) scripts/flow.tcl
FLOW_RESULTS := results/ihp-sg13g2/sequencer/base

.PHONY: rtl synth flow seq seq-power

all: flow

# d_cosim images
# Whole-channel decks load the Verilator build. The Icarus shim reports a
# 'time reversal' error each time ngspice rejects a timestep after the logic
# has run, which voids the run. The wrapper makes its own clock, so the build
# needs --timing (it must come ahead of the sources for vlnggen to see it).
# --x-initial-edge gives the async resets the X-to-0 edge that an
# event-driven simulator sees at start-up.
rtl: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_cosim.so

build/rtl/sequencer_cosim.so: $(SEQ_RTL) rtl/sequencer_cosim.sv
	@rm -rf build/rtl/verilator
	@mkdir -p build/rtl/verilator
	cp rtl/sequencer_cosim.sv build/rtl/verilator/sequencer_cosim.v
	cd build/rtl/verilator && ngspice -- vlnggen --timing --x-initial-edge --top-module sequencer_cosim \
		$(abspath $(SEQ_RTL)) sequencer_cosim.v < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f build/rtl/verilator/sequencer_cosim.so || { cat build/rtl/verilator/vlnggen.log; exit 1; }
	cp build/rtl/verilator/sequencer_cosim.so $@

build/rtl/sequencer_cosim.vvp: $(SEQ_RTL) rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# gate netlist, Verilog and SPICE
synth: build/synth/sequencer.v build/synth/sequencer.spice

build/synth/sequencer.v build/synth/sequencer.spice &: $(SEQ_RTL) scripts/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/yosys.log -c scripts/synth.tcl

# routed sequencer, for the active bench
flow: build/flow/figures.txt

build/flow/figures.txt: $(FLOW_INPUTS)
	@mkdir -p build/flow
	$(TCLSH) scripts/flow.tcl build/flow > build/flow/figures.log 2>&1 \
		|| { cat build/flow/figures.log; exit 1; }
	mv build/flow/figures.log $@

build/flow/$(FLOW_RESULTS)/6_final.v build/flow/$(FLOW_RESULTS)/6_final.spef: build/flow/figures.txt
	@test -f $@

# Icarus image of a routed netlist with the kit's functional cells: $(1) is the flow's folder
define routed_image
	@mkdir -p $(1)/sim
	echo 'set benchName seq_routed; source scripts/seq_common.tcl; puts [functional_cells $(1)/sim]' \
		| $(TCLSH) > $(1)/sim/cells.txt
	$(IVERILOG) -g2012 -s seq_tb -o $(1)/sim/seq_tb.vvp $(1)/$(FLOW_RESULTS)/6_final.v \
		$$(cat $(1)/sim/cells.txt) model/isslume.sv bench/seq_tb.sv
endef

# benches on the RTL, the netlist and the routed netlist, then the flow
seq: build/synth/sequencer.v
	@mkdir -p build/seq
	@echo "seq: self-checking bench on the RTL"
	$(TCLSH) scripts/seq_bench.tcl -strict > build/seq/seq_bench.log 2>&1 \
		|| { cat build/seq/seq_bench.log; exit 1; }
	@tail -n 1 build/seq/seq_bench.log
	@echo "seq: reset test on the RTL"
	$(TCLSH) scripts/seq_reset.tcl -strict > build/seq/seq_reset.log 2>&1 \
		|| { cat build/seq/seq_reset.log; exit 1; }
	@tail -n 1 build/seq/seq_reset.log
	@echo "seq: self-checking bench on the synthesised netlist"
	$(TCLSH) scripts/seq_bench.tcl -netlist -strict > build/seq/seq_bench_netlist.log 2>&1 \
		|| { cat build/seq/seq_bench_netlist.log; exit 1; }
	@tail -n 1 build/seq/seq_bench_netlist.log
	@echo "seq: reset test on the synthesised netlist"
	$(TCLSH) scripts/seq_reset.tcl -netlist -strict > build/seq/seq_reset_netlist.log 2>&1 \
		|| { cat build/seq/seq_reset_netlist.log; exit 1; }
	@tail -n 1 build/seq/seq_reset_netlist.log
	@echo "seq: OpenROAD flow, slow and fast corners, in build/seq/flow"
	$(TCLSH) scripts/flow.tcl -strict build/seq/flow > build/seq/flow.log 2>&1 \
		|| { cat build/seq/flow.log; exit 1; }
	@cat build/seq/flow.log
	@echo "seq: self-checking bench on the routed netlist"
	$(call routed_image,build/seq/flow)
	$(VVP) -n build/seq/flow/sim/seq_tb.vvp > build/seq/seq_bench_routed.log 2>&1 \
		|| { cat build/seq/seq_bench_routed.log; exit 1; }
	@grep -q '^failures = 0$$' build/seq/seq_bench_routed.log || { cat build/seq/seq_bench_routed.log; exit 1; }
	@sed -n 's/^failures = /routed_failures = /p' build/seq/seq_bench_routed.log

# power of two steady windows on the routed netlist
seq-power: build/seq/seq_power.vcd build/flow/$(FLOW_RESULTS)/6_final.v build/flow/$(FLOW_RESULTS)/6_final.spef
	$(STA) -no_init -no_splash -exit scripts/seq_power.tcl > build/seq/seq_power.log 2>&1 \
		|| { cat build/seq/seq_power.log; exit 1; }
	@grep -E '^(note|seq_)' build/seq/seq_power.log

build/seq/seq_power.vcd: build/flow/$(FLOW_RESULTS)/6_final.v bench/seq_tb.sv model/isslume.sv \
		scripts/seq_common.tcl
	@mkdir -p $(@D)
	$(call routed_image,build/flow)
	$(VVP) -n build/flow/sim/seq_tb.vvp +vcd=$(abspath $@) > build/seq/seq_power_bench.log 2>&1 \
		|| { cat build/seq/seq_power_bench.log; rm -f $@; exit 1; }
	@grep -q '^failures = 0$$' build/seq/seq_power_bench.log \
		|| { cat build/seq/seq_power_bench.log; rm -f $@; exit 1; }
