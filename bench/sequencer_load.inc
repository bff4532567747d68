* sequencer supply current on VDDL
* The synthesised sequencer draws 237 uA at typical (OpenSTA, two windows of
* the Icarus bench). Each rising clock edge takes that cycle's charge, 474 fC
* at 1.2 V, as a 150 ps pulse just behind the edge, in step with the 500 MHz
* clock of the sequencer include. The charge scales with VDDL, so a collapsed
* rail draws nothing.
.param seq_charge=474f

vseq_load_shape seq_load_shape 0 pulse(0 1 20p 50p 50p 100p 2n)
bseq_load vddl vss i = {seq_charge / 150p} * v(seq_load_shape) * max(v(vddl), 0) / 1.2
