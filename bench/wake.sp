isslume wake-up: cold release, power-down during a full-scale integration, overload

* The wake command bench runs this netlist three times, each in an ngspice of
* its own, because a d_cosim library keeps its state across a reset. In the
* first the macro starts in power-down as after a long one, with VDDL at 0 V
* and the OTA's inverting input at 0 V, and PWRDN is released at 0.1 us. In
* the second PWRDN is asserted at 1.2 us, in the middle of the first window's
* full-scale integration, and released at 1.4 us. In both, every window is lit
* close to full scale. The third follows an overloaded window (ten times full
* scale) with two dark ones. v(released) marks each release for the post
* script. Windows after a release run at COARSE 127, the latest first sample.

* At COARSE 127 the gate opens 250 ns after the laser, when the 15 ns
* fluorescence has died away, so a steady 10 uA of background light fills
* those windows instead (177 mV at INT in 200 ns).

* The whole channel runs at reltol 1e-3. At 1e-4 the wake bench's power-down
* case lost its operating point at slow_cold and the channel run went past its
* CPU budget, although the held output moves by 0.065 % of full scale between
* the two (make accuracy).
.option reltol=1e-3

.param fluor_peak=330u background=10u
.param cold=1 overload=0

.include $ROOT/design/isslume.spice
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/adc_input.inc
.include $ROOT/bench/laser_driver.inc
.include $ROOT/bench/sequencer.inc

* sequencer current on VDDL
* The charge of each cycle (457 fC at 1.2 V, as in the skew bench) is drawn
* as a steady current here. Drawn as a pulse at each clock edge, the cold
* case at slow_cold took 8 CPU minutes for its first 2.1 us, against 2 for
* the whole run with the steady current.
bseq_load vddl vss i = 457f / 2n * max(v(vddl), 0) / 1.2

xdut pd out vrst vref vcm iref pwrdn seq_rst_n seq_laser seq_hold seq_ready
+ seq_park_n seq_laser_l seq_rst seq_az seq_gate seq_iso seq_hold_l seq_ready_l
+ seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vddl vss isslume
vground vss 0 0

* pins
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 pwl(0 {vddd * cold} 0.1u {vddd * cold} 0.1001u 0
+ 1.2u 0 1.2001u {vddd * (1 - cold - overload)} 1.4u {vddd * (1 - cold - overload)} 1.4001u 0)
rpwrdn pwrdn_source pwrdn 100
bmarker released 0 v = (vddd - v(pwrdn)) * min(1, cold + (time > 1.3u))
vcoarse seq_coarse_code 0 pwl(0 {8 + 119 * (cold + overload)} 1.3u {8 + 119 * (cold + overload)}
+ 1.3001u 127)
vfine seq_fine_code 0 0

* light: lit every window, or one overload then dark
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 pwl(0 {1 + 9 * overload} 1.7u {1 + 9 * overload} 1.7001u {1 - overload})
bbackground pd_junction 0 i = {background} * v(fluor_enable)

.end
