isslume active current over two whole lit windows

* Run by the active command bench, which adds the models and cells. VDDA, VDDD
* and the IREF pin are averaged from one LASER rise to the one two windows
* later, so the figure holds exactly two windows.

.option reltol=1e-3

.param fluor_peak=250u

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
vcoarse seq_coarse_code 0 12
vfine seq_fine_code 0 0
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 1

.control
set num_threads=1
save i(vdda_src) i(vddd_src) i(viref_meter) v(seq_laser) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
tran 1n 2.9u
write active.raw v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
meas tran window_start when v(seq_laser)=0.6 rise=1
meas tran window_end when v(seq_laser)=0.6 rise=3
meas tran idda avg i(vdda_src) from=window_start to=window_end
meas tran iddd avg i(vddd_src) from=window_start to=window_end
meas tran iiref avg i(viref_meter) from=window_start to=window_end
let analog_vdda_ua = -idda * 1e6
let analog_vddd_ua = -iddd * 1e6
let analog_iref_ua = iiref * 1e6
print analog_vdda_ua analog_vddd_ua analog_iref_ua
rusage everything
.endc
