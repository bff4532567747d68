isslume whole channel at one coarse skew, a dark window and a lit one

* Windows follow the wake count that starts at RST_N release (20 ns). Both
* windows run at COARSE = skew, the first dark and the second lit.

.param fluor_peak=250u
.param skew=12
.param seq_fine=0
.param first_window=0.8232u

* The whole channel runs at reltol 1e-3. At 1e-4 the wake bench's power-down
* case lost its operating point at slow_cold and the channel run went past its
* CPU budget, although the held output moves by 0.065 % of full scale between
* the two (make accuracy).
.option reltol=1e-3

.include $ROOT/design/isslume.spice
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/adc_input.inc
.include $ROOT/bench/laser_driver.inc
.include $ROOT/bench/sequencer.inc

xdut pd out vrst vref vcm iref pwrdn seq_rst_n seq_laser seq_hold seq_ready
+ seq_park_n seq_laser_l seq_rst seq_az seq_gate seq_iso seq_hold_l seq_ready_l
+ seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vddl vss isslume
vground vss 0 0

* pins
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 0
rpwrdn pwrdn_source pwrdn 100
vcoarse seq_coarse_code 0 {skew}
vfine seq_fine_code 0 {seq_fine}

* light: a dark window, then a lit one
vlaser_enable laser_enable 0 pwl(0 0 {first_window + 0.7u} 0 {first_window + 0.7u + 1n} 1)
vfluor_enable fluor_enable 0 pwl(0 0 {first_window + 0.7u} 0 {first_window + 0.7u + 1n} 1)

.control
set num_threads=1
save v(adc) v(seq_hold) v(seq_laser) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
tran 1n 2.8u
write typ.raw v(adc) v(seq_hold) v(seq_laser) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
.endc

.end
