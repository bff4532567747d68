isslume whole channel: 15 ns fluorescence at COARSE 8 and 16 after a dark window

* Windows follow the wake count that starts at RST_N release (20 ns). The first
* window is dark at COARSE 8, the second lit at COARSE 8, the third lit at
* COARSE 16. COARSE and the light change in the second half of a window, well
* away from cycle 0 where the sequencer loads its registers.

.param fluor_peak=250u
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

* operating point with the sequencer's outputs still low: INT floats and the
* auto-zero phase logic is bistable, and slow_cold fell back on a transient
* operating point until the bias lines and that logic had nodesets and every
* node 1 Tohm. INT then starts near ground, and the wake count resets it to
* VRST long before the first window.
.option rshunt=1e12
.nodeset v(xdut.vbn)=0.47 v(xdut.vbp)=0.44 v(xdut.vcasn)=0.47 v(xdut.vcasp)=0.36 v(iref)=0.52
.nodeset v(xdut.xamp.azb)={vddd} v(xdut.xamp.azp)=0 v(xdut.xamp.p1)=0 v(xdut.xamp.p2)={vddd}

* pins
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 0
rpwrdn pwrdn_source pwrdn 100
vcoarse seq_coarse_code 0 pwl(0 8 {first_window + 1.7u} 8 {first_window + 1.7u + 1n} 16)
vfine seq_fine_code 0 {seq_fine}

* light: dark window, then two lit ones
vlaser_enable laser_enable 0 pwl(0 0 {first_window + 0.7u} 0 {first_window + 0.7u + 1n} 1)
vfluor_enable fluor_enable 0 pwl(0 0 {first_window + 0.7u} 0 {first_window + 0.7u + 1n} 1)

.control
set num_threads=1
save v(adc) v(seq_hold) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
tran 1n 3.5u
write channel.raw v(adc) v(seq_hold) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
rusage everything
.endc

.end
