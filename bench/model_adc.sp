model adc: the ADC's sample against the level it tracks

* OUT is driven at five levels over the held range, one HOLD pulse of 200 ns
* each as in the sequencer's window. HOLD reaches the ADC's gate through the
* sequencer's output buffer and the HOLD pin's isolation gate, as in the
* macro, so its fall has the macro's slope.

.param window=300n

.include $ROOT/bench/adc_input.inc

vddd vddd 0 {vddd}
vpwrdn_b pwrdn_b 0 {vddd}

* OUT levels, each set 50 ns before HOLD rises
vout out 0 pwl(0 0.3 300n 0.3 300.1n 0.4 600n 0.4 600.1n 0.5 900n 0.5 900.1n 0.6
+ 1200n 0.6 1200.1n 0.7)
xw_out out 0 cparasitic C=40f

* HOLD from the sequencer's buffer and the pin's gate
vhold hold_source 0 pulse(0 {vddd} 50n 50p 50p 200n {window})
xbuf_hold hold_l hold_source vddd 0 sg13g2_buf_2
xiso_hold hold hold_l pwrdn_b vddd 0 sg13g2_and2_2
xadc out hold adc vddd 0 adc_input

.control
set num_threads=1
tran 1n 1.5u
write model_adc.raw v(adc) v(hold) v(out)
.endc
.end
