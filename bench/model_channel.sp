isslume whole channel over a skew sweep, for the model bench

* One lit window for each point of the sweep after the wake count, which starts
* at RST_N release (20 ns). The model bench appends the COARSE and FINE code
* sources, which move in the second half of each window, away from cycle 0
* where the sequencer loads them, and the run's .control block.

.param fluor_peak=80u
.param first_window=0.8232u

* reltol as in the other whole-channel decks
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

* light in every window
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 1
.end
