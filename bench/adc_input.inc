* ADC input: CMOS sampling gate and its 1 pF, both switches at minimum length
* The PMOS carries the top of the OUT range, where the NMOS has under 0.4 V of
* drive at 1.08 V. At slow_cold the gate is at worst 5.4 kohm (OUT near
* 0.55 V), so 1 pF settles to 0.01% well within HOLD's 100 ns.
.subckt adc_input in hold sample vddd vss
xhold_b hold_b hold vddd vss sg13g2_inv_1
xn in hold sample vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xp in hold_b sample vddd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xc sample vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends adc_input
