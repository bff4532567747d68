* sequencer under d_cosim, with its output buffers on VDDL
* The macro drives seq_park_n. The deck drives seq_coarse_code and
* seq_fine_code with the codes in volts (12 V for code 12) and supplies vddd
* and vss. The buffers take the macro's logic rail vddl. seq_laser_l,
* seq_hold_l and seq_ready_l go to the macro's isolation gates. The 500 MHz
* clock is made inside the logic's build (rtl/sequencer_cosim.sv), rising at
* 1 ns and every 2 ns after.

* COARSE and FINE_IN bits from the code nodes, whose voltage is the code
.func seq_bit(code, weight) {floor((floor(code + 0.5) + 0.5) / weight)
+ - 2 * floor((floor(code + 0.5) + 0.5) / (2 * weight))}
bseq_coarse6 seq_coarse6 0 v={vddd} * seq_bit(v(seq_coarse_code), 64)
bseq_coarse5 seq_coarse5 0 v={vddd} * seq_bit(v(seq_coarse_code), 32)
bseq_coarse4 seq_coarse4 0 v={vddd} * seq_bit(v(seq_coarse_code), 16)
bseq_coarse3 seq_coarse3 0 v={vddd} * seq_bit(v(seq_coarse_code), 8)
bseq_coarse2 seq_coarse2 0 v={vddd} * seq_bit(v(seq_coarse_code), 4)
bseq_coarse1 seq_coarse1 0 v={vddd} * seq_bit(v(seq_coarse_code), 2)
bseq_coarse0 seq_coarse0 0 v={vddd} * seq_bit(v(seq_coarse_code), 1)
bseq_fine4 seq_fine_in4 0 v={vddd} * seq_bit(v(seq_fine_code), 16)
bseq_fine3 seq_fine_in3 0 v={vddd} * seq_bit(v(seq_fine_code), 8)
bseq_fine2 seq_fine_in2 0 v={vddd} * seq_bit(v(seq_fine_code), 4)
bseq_fine1 seq_fine_in1 0 v={vddd} * seq_bit(v(seq_fine_code), 2)
bseq_fine0 seq_fine_in0 0 v={vddd} * seq_bit(v(seq_fine_code), 1)

* inputs to the event domain
aseq_inputs [seq_park_n seq_coarse6 seq_coarse5 seq_coarse4 seq_coarse3 seq_coarse2
+ seq_coarse1 seq_coarse0 seq_fine_in4 seq_fine_in3 seq_fine_in2 seq_fine_in1 seq_fine_in0]
+ [seq_park_n_d seq_coarse6_d seq_coarse5_d seq_coarse4_d seq_coarse3_d seq_coarse2_d
+ seq_coarse1_d seq_coarse0_d seq_fine_in4_d seq_fine_in3_d seq_fine_in2_d seq_fine_in1_d
+ seq_fine_in0_d] seq_input_bridge
.model seq_input_bridge adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
+ rise_delay=50p fall_delay=50p

* logic, Verilator build through d_cosim
aseq_logic [seq_park_n_d seq_coarse6_d seq_coarse5_d seq_coarse4_d
+ seq_coarse3_d seq_coarse2_d seq_coarse1_d seq_coarse0_d seq_fine_in4_d seq_fine_in3_d
+ seq_fine_in2_d seq_fine_in1_d seq_fine_in0_d]
+ [seq_laser_d seq_rst_d seq_az_d seq_gate_d seq_iso_d seq_hold_d seq_fine4_d seq_fine3_d
+ seq_fine2_d seq_fine1_d seq_fine0_d seq_ready_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so"
+ delay=20p

* outputs to the analog domain
aseq_outputs [seq_laser_d seq_rst_d seq_az_d seq_gate_d seq_iso_d seq_hold_d seq_fine4_d
+ seq_fine3_d seq_fine2_d seq_fine1_d seq_fine0_d seq_ready_d]
+ [seq_laser_a seq_rst_a seq_az_a seq_gate_a seq_iso_a seq_hold_a seq_fine4_a seq_fine3_a
+ seq_fine2_a seq_fine1_a seq_fine0_a seq_ready_a] seq_output_bridge
.model seq_output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5 * vddd}
+ t_rise=50p t_fall=50p

* output buffers on VDDL
xseq_laser seq_laser_l seq_laser_a vddl vss sg13g2_buf_2
xseq_rst seq_rst seq_rst_a vddl vss sg13g2_buf_2
xseq_az seq_az seq_az_a vddl vss sg13g2_buf_2
xseq_gate seq_gate seq_gate_a vddl vss sg13g2_buf_2
xseq_iso seq_iso seq_iso_a vddl vss sg13g2_buf_2
xseq_hold seq_hold_l seq_hold_a vddl vss sg13g2_buf_2
xseq_fine4 seq_fine4 seq_fine4_a vddl vss sg13g2_buf_2
xseq_fine3 seq_fine3 seq_fine3_a vddl vss sg13g2_buf_2
xseq_fine2 seq_fine2 seq_fine2_a vddl vss sg13g2_buf_2
xseq_fine1 seq_fine1 seq_fine1_a vddl vss sg13g2_buf_2
xseq_fine0 seq_fine0 seq_fine0_a vddl vss sg13g2_buf_2
xseq_ready seq_ready_l seq_ready_a vddl vss sg13g2_buf_2
