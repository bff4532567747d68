isslume wake-up: cold release, power-down during a full-scale integration, overload

* The wake command bench runs this netlist three times, each in an ngspice of
* its own, because a d_cosim library keeps its state across a reset. In the
* first the macro starts in power-down with the OTA's
* inverting input at 0 V, as after a long power-down, and PWRDN is released at
* 0.1 us. In the second PWRDN is asserted at 1.2 us, in the middle of the
* first window's full-scale integration, and released at 1.4 us. In both, every
* window is lit close to full scale at COARSE 8. The third follows an
* overloaded window (ten times full scale) with two dark ones. v(released)
* marks each release for the post script.

* The whole channel runs at reltol 1e-3: at 1e-4 the 32-stage delay line's
* edges alone took 700 time points a window, which put the run over its
* CPU budget.
.option reltol=1e-3

.param fluor_peak=330u
.param cold=1 overload=0

.include $ROOT/design/isslume.spice
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/adc_input.inc
.include $ROOT/bench/laser_driver.inc
.include $ROOT/bench/sequencer.inc

xdut pd out vrst vref vcm iref pwrdn
+ seq_rst seq_az seq_gate seq_iso seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vss isslume
vground vss 0 0

* pins
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 pwl(0 {vddd} {0.1u * cold + 20n * (1 - cold)} {vddd}
+ {0.1u * cold + 20n * (1 - cold) + 0.1n} 0 1.2u 0 1.2001u {vddd * (1 - cold - overload)}
+ 1.4u {vddd * (1 - cold - overload)} 1.4001u 0)
rpwrdn pwrdn_source pwrdn 100
rpwrdn_logic pwrdn seq_pwrdn 1
bmarker released 0 v = (vddd - v(pwrdn)) * min(1, cold + (time > 1.3u))
vcoarse seq_coarse_code 0 8
vfine seq_fine_code 0 0

* light: lit every window, or one overload then dark
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 pwl(0 {1 + 9 * overload} 1.5u {1 + 9 * overload} 1.5001u {1 - overload})



.end
