isslume power-down current, VDDA, VDDD and IREF, clock stopped

* The sequencer is its synthesised netlist at transistor level here, on the
* macro's VDDL behind the header, static because CLK is held low. PARK_N
* holds every flip-flop in reset while PWRDN is high.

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

* pins: clock stopped, power-down asserted
vclk clk 0 0
vrst_n rst_n_source 0 {vddd}
rrst_n rst_n_source rst_n 100
vpwrdn pwrdn_source 0 {vddd}
rpwrdn pwrdn_source pwrdn 100
vcode code 0 0

* pin loads of LASER and READY, on a supply of their own
vload_supply vddd_load 0 {vddd}
xlaser_load laser_in seq_laser vddd_load 0 sg13g2_buf_2
xready_load ready_in seq_ready vddd_load 0 sg13g2_buf_2

xsequencer clk park_n code code code code code code code code code code code code
+ seq_laser_a seq_rst_a seq_az_a seq_gate_a seq_iso_a seq_hold_a
+ seq_fine4_a seq_fine3_a seq_fine2_a seq_fine1_a seq_fine0_a seq_ready_a vddl 0 sequencer_gates

xbuf_laser seq_laser_l seq_laser_a vddl 0 sg13g2_buf_2
xbuf_rst seq_rst seq_rst_a vddl 0 sg13g2_buf_2
xbuf_az seq_az seq_az_a vddl 0 sg13g2_buf_2
xbuf_gate seq_gate seq_gate_a vddl 0 sg13g2_buf_2
xbuf_iso seq_iso seq_iso_a vddl 0 sg13g2_buf_2
xbuf_hold seq_hold_l seq_hold_a vddl 0 sg13g2_buf_2
xbuf_fine4 seq_fine4 seq_fine4_a vddl 0 sg13g2_buf_2
xbuf_fine3 seq_fine3 seq_fine3_a vddl 0 sg13g2_buf_2
xbuf_fine2 seq_fine2 seq_fine2_a vddl 0 sg13g2_buf_2
xbuf_fine1 seq_fine1 seq_fine1_a vddl 0 sg13g2_buf_2
xbuf_fine0 seq_fine0 seq_fine0_a vddl 0 sg13g2_buf_2
xbuf_ready seq_ready_l seq_ready_a vddl 0 sg13g2_buf_2

xdut pd out vrst vref vcm iref pwrdn rst_n seq_laser seq_hold seq_ready
+ park_n seq_laser_l seq_rst seq_az seq_gate seq_iso seq_hold_l seq_ready_l
+ seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vddl 0 isslume

.control
set num_threads=1
save i(vdda_src) i(vddd_src) i(viref_meter) @n.xdut.xsupply.xmhdr.nsg13_lv_pmos[ids]
+ v(vddl) v(xdut.rst_g) v(xdut.iso_g) v(out) v(seq_laser) v(seq_hold) v(seq_ready)
tran 5n 1.5u

* supply sources report current into their + node, so a drawn current is negative
meas tran idda avg i(vdda_src) from=1u to=1.5u
meas tran iddd avg i(vddd_src) from=1u to=1.5u
meas tran iiref avg i(viref_meter) from=1u to=1.5u
meas tran iheader avg @n.xdut.xsupply.xmhdr.nsg13_lv_pmos[ids] from=1u to=1.5u
meas tran vddl_level find v(vddl) at=1.5u
meas tran rst_level find v(xdut.rst_g) at=1.5u
meas tran iso_level find v(xdut.iso_g) at=1.5u
meas tran out_level find v(out) at=1.5u
meas tran laser_level find v(seq_laser) at=1.5u
meas tran hold_level find v(seq_hold) at=1.5u
meas tran ready_level find v(seq_ready) at=1.5u

let vdda_ua = -idda * 1e6
let iref_ua = iiref * 1e6
let header_ua = abs(iheader) * 1e6
let always_on_vddd_ua = -iddd * 1e6 - header_ua
let idd_ua = vdda_ua + iref_ua - iddd * 1e6
echo "vdda_ua = $&vdda_ua"
echo "iref_ua = $&iref_ua"
echo "header_ua = $&header_ua"
echo "always_on_vddd_ua = $&always_on_vddd_ua"
echo "vddl_parked_v = $&vddl_level"
echo "rst_g_parked_v = $&rst_level"
echo "iso_g_parked_v = $&iso_level"
echo "out_parked_v = $&out_level"
echo "laser_parked_v = $&laser_level"
echo "hold_parked_v = $&hold_level"
echo "ready_parked_v = $&ready_level"
echo "idd_ua = $&idd_ua"
.endc

.end
