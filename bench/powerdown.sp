isslume power-down current, VDDA, VDDD and IREF, clock stopped

* The sequencer is its synthesised netlist at transistor level here, static
* because CLK is held low. RST_N pulses low first so that every flip-flop
* starts from its reset state instead of a metastable operating point.

.include $ROOT/design/isslume.spice
.include $ROOT/build/synth/sequencer.spice

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}

* references
vrst_src vrst_source 0 0.3
rrst vrst_source vrst 5
vref_src vref_source 0 0.3
rref vref_source vref 200
vcm_src vcm_source 0 0.6
rcm vcm_source vcm 200

* IREF from its own bench supply, metered at the pin
vref_supply vdda_bench 0 {vdd}
iref_ideal iref_gate 0 10u
xiref_diode iref_gate iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
xiref_out iref_bench iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
viref_meter iref_bench iref 0

* dark photodiode and the ADC load
cjunction pd_junction 0 1p
rseries pd_junction pd 200
xpd_wire pd 0 cparasitic C=240f
xadc_switch out seq_hold adc 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xadc_cap adc 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* pins: clock stopped, power-down asserted, reset pulsed
vclk clk 0 0
vrst_n rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n rst_n_source rst_n 100
vpwrdn pwrdn_source 0 {vddd}
rpwrdn pwrdn_source pwrdn 100
vcode code 0 0

xsequencer clk rst_n pwrdn code code code code code code code code code code code code
+ seq_laser_a seq_rst_a seq_az_a seq_gate_a seq_iso_a seq_hold_a
+ seq_fine4_a seq_fine3_a seq_fine2_a seq_fine1_a seq_fine0_a seq_ready_a vddd 0 sequencer_gates

xbuf_laser seq_laser seq_laser_a vddd 0 sg13g2_buf_2
xbuf_rst seq_rst seq_rst_a vddd 0 sg13g2_buf_2
xbuf_az seq_az seq_az_a vddd 0 sg13g2_buf_2
xbuf_gate seq_gate seq_gate_a vddd 0 sg13g2_buf_2
xbuf_iso seq_iso seq_iso_a vddd 0 sg13g2_buf_2
xbuf_hold seq_hold seq_hold_a vddd 0 sg13g2_buf_2
xbuf_fine4 seq_fine4 seq_fine4_a vddd 0 sg13g2_buf_2
xbuf_fine3 seq_fine3 seq_fine3_a vddd 0 sg13g2_buf_2
xbuf_fine2 seq_fine2 seq_fine2_a vddd 0 sg13g2_buf_2
xbuf_fine1 seq_fine1 seq_fine1_a vddd 0 sg13g2_buf_2
xbuf_fine0 seq_fine0 seq_fine0_a vddd 0 sg13g2_buf_2
xbuf_ready seq_ready seq_ready_a vddd 0 sg13g2_buf_2

xdut pd out vrst vref vcm iref pwrdn
+ seq_rst seq_az seq_gate seq_iso seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd 0 isslume

.control
set num_threads=1
save i(vdda_src) i(vddd_src) i(viref_meter) v(seq_rst) v(seq_iso) v(seq_az) v(out)
tran 5n 1.5u

* supply sources report current into their + node, so a drawn current is negative
meas tran idda avg i(vdda_src) from=1u to=1.5u
meas tran iddd avg i(vddd_src) from=1u to=1.5u
meas tran iiref avg i(viref_meter) from=1u to=1.5u
meas tran rst_level find v(seq_rst) at=1.5u
meas tran iso_level find v(seq_iso) at=1.5u
meas tran out_level find v(out) at=1.5u

let vdda_ua = -idda * 1e6
let vddd_ua = -iddd * 1e6
let iref_ua = iiref * 1e6
let idd_ua = vdda_ua + vddd_ua + iref_ua
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "iref_ua = $&iref_ua"
echo "rst_parked_v = $&rst_level"
echo "iso_parked_v = $&iso_level"
echo "out_parked_v = $&out_level"
echo "idd_ua = $&idd_ua"
.endc

.end
