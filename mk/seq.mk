TCLSH ?= tclsh
YOSYS ?= yosys
STA ?= sta
IVERILOG ?= iverilog

SEQ_RTL := rtl/sequencer.sv

.PHONY: rtl synth seq seq-power

# d_cosim images
# Whole-channel decks load the Verilator build. The Icarus shim reports a
# 'time reversal' error each time ngspice rejects a timestep after the logic
# has run, which voids the run; Verilator's shim keeps no time of its own.
# --x-initial-edge gives the async resets the X-to-0 edge that an
# event-driven simulator sees at start-up.
rtl: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_cosim.so

build/rtl/sequencer_cosim.so: $(SEQ_RTL) rtl/sequencer_cosim.sv
	@rm -rf build/rtl/verilator
	@mkdir -p build/rtl/verilator
	cp rtl/sequencer_cosim.sv build/rtl/verilator/sequencer_cosim.v
	cd build/rtl/verilator && ngspice -- vlnggen --x-initial-edge --top-module sequencer_cosim \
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

# benches on the RTL and on the netlist
seq: build/synth/sequencer.v
	@mkdir -p build/seq
	$(TCLSH) scripts/seq_bench.tcl -strict > build/seq/seq_bench.log 2>&1 \
		|| { cat build/seq/seq_bench.log; exit 1; }
	@tail -n 1 build/seq/seq_bench.log
	$(TCLSH) scripts/seq_reset.tcl -strict > build/seq/seq_reset.log 2>&1 \
		|| { cat build/seq/seq_reset.log; exit 1; }
	@tail -n 1 build/seq/seq_reset.log
	$(TCLSH) scripts/seq_bench.tcl -netlist -strict > build/seq/seq_bench_netlist.log 2>&1 \
		|| { cat build/seq/seq_bench_netlist.log; exit 1; }
	@tail -n 1 build/seq/seq_bench_netlist.log
	$(TCLSH) scripts/seq_reset.tcl -netlist -strict > build/seq/seq_reset_netlist.log 2>&1 \
		|| { cat build/seq/seq_reset_netlist.log; exit 1; }
	@tail -n 1 build/seq/seq_reset_netlist.log

# power of two steady windows on the netlist
seq-power: build/seq/seq_power.vcd build/synth/sequencer.v
	$(STA) -no_init -no_splash -exit scripts/seq_power.tcl > build/seq/seq_power.log 2>&1 \
		|| { cat build/seq/seq_power.log; exit 1; }
	@grep -E '^(note|seq_)' build/seq/seq_power.log

build/seq/seq_power.vcd: build/synth/sequencer.v bench/seq_tb.sv scripts/seq_bench.tcl
	@mkdir -p $(@D)
	$(TCLSH) scripts/seq_bench.tcl -netlist -strict -vcd $@ > build/seq/seq_power_bench.log 2>&1 \
		|| { cat build/seq/seq_power_bench.log; exit 1; }
