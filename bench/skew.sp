fine skew: delay line, tap mux and reset driver over all 32 codes

* The stimulus is the sequencer's, so that every code meets the line and VDDL
* in the same state. One 24 ns slot per code (twelve clock periods) after an
* idle one, code 0 first. SEL moves 6 ns before the release, once the previous
* code's edges have left the line. RST falls 2.1 ns into the slot, just after
* a clock edge as in the sequencer, and stays low for 12 ns, so the released
* edge has left the line before the rising one follows it. The time step is
* held to 20 ps.
.param slot=24n

* Reltol 1e-4 with the 20 ps step. At reltol 1e-3 single steps moved by 3 ps
* to 9 ps with this stimulus (smallest step 64.94 ps at fast_hot, against
* 69.82 ps at 1e-4 and 69.69 ps at 1e-3 with a 10 ps step).
.option reltol=1e-4

* Some mismatch draws lose the operating point without a start on every bias
* line. With shunts of 10 Gohm (about 0.1 nA a node) the operating point
* converges without ngspice's transient fallback at the three corners, the six
* crossings and the eight mismatch draws: by gmin stepping, and in draw 2 by
* source stepping. 1 Tohm sent typical to the transient fallback.
.option rshunt=1e10
.nodeset v(vbn)=0.42 v(vbp)=0.6 v(vcasn)=0.42 v(vcasp)=0.53 v(iref)=0.42
+ v(vbn_dl)=0.45 v(vbp_dl)=0.55 v(vb_drv)=0.48

* supplies, VDDL behind the logic rail header
vvddd vddd 0 {vddd}
vvdda vdda 0 {vdd}
vground vss 0 0
vpwrdn pwrdn 0 0
xsupply pwrdn park_n vddd vddd vddl vss supply_switch
.include $ROOT/bench/sequencer_load.inc

* meters on the fine-skew path alone
vline_meter vddl vddl_line 0
vdriver_meter vddd vddd_driver 0

* IREF from VDDA through a PMOS mirror, into the bias cell
.param iref=10u
iref_source iref_gate 0 {iref}
xiref_diode iref_gate iref_gate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=1
xiref_out iref iref_gate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=1
xbias iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd vss bias

* sequencer outputs through their kit buffers on VDDL
vrst rst_source 0 pulse({vddd} 0 {slot + 2.1n} 50p 50p 12n {slot} 32)
vsel0 sel_source0 0 pulse(0 {vddd} {2*slot - 3.9n} 50p 50p {1*slot - 50p} {2*slot})
vsel1 sel_source1 0 pulse(0 {vddd} {3*slot - 3.9n} 50p 50p {2*slot - 50p} {4*slot})
vsel2 sel_source2 0 pulse(0 {vddd} {5*slot - 3.9n} 50p 50p {4*slot - 50p} {8*slot})
vsel3 sel_source3 0 pulse(0 {vddd} {9*slot - 3.9n} 50p 50p {8*slot - 50p} {16*slot})
vsel4 sel_source4 0 pulse(0 {vddd} {17*slot - 3.9n} 50p 50p {16*slot - 50p} {32*slot})
vgate gate_source 0 {vddd}
viso iso_source 0 0
xbuf_rst in rst_source vddl vss sg13g2_buf_2
xbuf_sel0 sel0 sel_source0 vddl vss sg13g2_buf_2
xbuf_sel1 sel1 sel_source1 vddl vss sg13g2_buf_2
xbuf_sel2 sel2 sel_source2 vddl vss sg13g2_buf_2
xbuf_sel3 sel3 sel_source3 vddl vss sg13g2_buf_2
xbuf_sel4 sel4 sel_source4 vddl vss sg13g2_buf_2
xbuf_gate gate gate_source vddl vss sg13g2_buf_2
xbuf_iso iso iso_source vddl vss sg13g2_buf_2

* fine-skew path
xline in
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vbn_dl vbp_dl vddl_line vss delay_line
xmux
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel4 sel3 sel2 sel1 sel0 delayed vddl_line vss tap_mux
xdriver delayed gate iso pwrdn rst_g iso_g vb_drv vddd_driver vss reset_driver

* front end switch gates as the load, photodiode at rest, wires as in the top level
xfront pd int vrst rst_g iso_g vss front_end
xw_rstg rst_g vss cparasitic C=15f
xw_isog iso_g vss cparasitic C=10f
rpd pd pd_junction 200
cpd pd_junction vss 1p
vvrst vrst_source 0 0.3
rvrst vrst_source vrst 5

.control
save v(in) v(rst_g) i(vline_meter) i(vdriver_meter) v(vddl_line) v(vddd)
save "xline.x[16]" "xline.b[16]" "xline.x[17]"
tran 20p 800n 0 20p

* the first fall of IN is code 0
meas tran vtop find v(in) at=7n
let half = vtop / 2
meas tran insertion trig v(in) val=$&half fall=1 targ v(rst_g) val=$&half fall=1
let insertion_ps = insertion * 1e12
echo "insertion_ps = $&insertion_ps"

* path current at one window per microsecond: idle after the last code, plus
* the charge of one release and gate end (code 16 against its idle share).
* Both spans are whole clock periods, so the sequencer's ripple on VDDL nets
* out. The idle span comes last because VBP_DL follows the header's drop
* slowly, through its 10 uA diode.
meas tran line_idle avg i(vline_meter) from=796n to=800n
meas tran driver_idle avg i(vdriver_meter) from=796n to=800n
meas tran line_slot integ i(vline_meter) from=408n to=432n
meas tran driver_slot integ i(vdriver_meter) from=408n to=432n
let idle = line_idle + driver_idle
let window_charge = line_slot + driver_slot - idle * 24n
let path_ua = (idle + window_charge / 1u) * 1e6
let idle_ua = idle * 1e6
let charge_pc = window_charge * 1e12
echo "path_idle_ua = $&idle_ua"
echo "path_charge_pc = $&charge_pc"
echo "path_current_ua = $&path_ua"

* The VBP_DL diode sits on VDDD and the starving PMOS on VDDL, so the gate-end
* edge sees their difference as a gate offset. The release edge is starved
* from VBN_DL alone.
meas tran vddd_mean avg v(vddd) from=8n to=792n
meas tran vddl_mean avg v(vddl_line) from=8n to=792n
meas tran vddl_low min v(vddl_line) from=8n to=792n
let offset_mv = (vddd_mean - vddl_mean) * 1000
let offset_peak_mv = (vddd_mean - vddl_low) * 1000
echo "vbp_dl_offset_mv = $&offset_mv"
echo "vbp_dl_offset_peak_mv = $&offset_peak_mv"

write skew.raw v(in) v(rst_g) v(vddl_line) "xline.x[16]" "xline.b[16]" "xline.x[17]"
rusage cputime
.endc
.end
