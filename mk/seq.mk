TCLSH ?= tclsh
YOSYS ?= yosys
STA ?= sta
IVERILOG ?= iverilog

SEQ_RTL := rtl/sequencer.sv

.PHONY: rtl synth seq seq-power

# d_cosim image
rtl: build/rtl/sequencer_cosim.vvp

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
