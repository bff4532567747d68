isslume wake-up: cold release, power-down during a full-scale integration, overload

* Run one starts in power-down with the OTA's inverting input at 0 V, as after
* a long power-down, and releases PWRDN at 0.1 us. After three samples PWRDN is
* asserted in the middle of the fourth window's integration, and released
* 0.3 us later. Every window is lit close to full scale at COARSE 8. Run two
* follows an overloaded window with two dark ones. v(released) marks each
* release for the post script.

.param fluor_peak=330u
.param overload=0

* The whole channel runs at reltol 1e-3: at 1e-4 the 32-stage delay line's
* edges alone took 700 time points a window, which put the run over its
* CPU budget. The held outputs moved by less than 0.1 mV between the two.
.option reltol=1e-3

.include $ROOT/design/isslume.spice
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/sequencer.inc

xdut pd out vrst vref vcm iref pwrdn
+ seq_rst seq_az seq_gate seq_iso seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vss isslume
vground vss 0 0

* pins
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 pwl(0 {vddd * (1 - overload)} 0.1u {vddd * (1 - overload)} 0.1001u 0
+ 4.3u 0 4.3001u {vddd * (1 - overload)} 4.6u {vddd * (1 - overload)} 4.6001u 0)
rpwrdn pwrdn_source pwrdn 100
rpwrdn_logic pwrdn seq_pwrdn 1
bmarker released 0 v = vddd - v(pwrdn)
vcoarse seq_coarse_code 0 8
vfine seq_fine_code 0 0

* light: lit every window, or one overload (ten times full scale) then dark
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 pwl(0 {1 + 9 * overload} 1.5u {1 + 9 * overload} 1.5001u {1 - overload})

.ic v(xdut.xamp.sum)=0

.control
set num_threads=1
save v(out) v(seq_hold) v(released)
tran 1n 8.05u
write wake_release.raw v(out) v(seq_hold) v(released)
destroy all

alterparam overload=1
reset
tran 1n 3.5u
write overload.raw v(out) v(seq_hold)
.endc

.end
