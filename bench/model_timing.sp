model timing: release path over the 32 taps and the LASER pin path

* The sequencer's RST and LASER fall together at 5 ns, each through a 50 ps
* ramp as its output bridge gives it and the kit buffer on VDDL. One fall of
* RST runs down the whole line, so every tap's delay comes from one edge; the
* mux is set to code 0, and its paths have equal depth and load, so code k is
* tap k's delay over tap 0's added to code 0's release. The LASER pin drives
* the bench's laser driver, 1 ns behind it.

.option rshunt=1e12
.nodeset v(vbn)=0.42 v(vbp)=0.6 v(vcasn)=0.42 v(vcasp)=0.53 v(iref)=0.42
+ v(vbn_dl)=0.53 v(vbp_dl)=0.53 v(vb_drv)=0.48

.include $ROOT/bench/laser_driver.inc

* supplies, VDDL behind the logic rail header
vvddd vddd 0 {vddd}
vvdda vdda 0 {vdd}
vground vss 0 0
vpwrdn pwrdn 0 0
vpwrdn_b pwrdn_b 0 {vddd}
xsupply pwrdn park_n vddd vddd vddl vss supply_switch

* IREF from VDDA through a PMOS mirror, into the bias cell
iref_source iref_gate 0 10u
xiref_diode iref_gate iref_gate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=1
xiref_out iref iref_gate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=1
xbias iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd vss bias

* sequencer outputs
vrst rst_source 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
vlaser laser_source 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
vgate gate_source 0 {vddd}
viso iso_source 0 0
vsel sel_source 0 0
xbuf_rst in rst_source vddl vss sg13g2_buf_2
xbuf_laser seq_laser_l laser_source vddl vss sg13g2_buf_2
xbuf_gate gate gate_source vddl vss sg13g2_buf_2
xbuf_iso iso iso_source vddl vss sg13g2_buf_2
xbuf_sel sel sel_source vddl vss sg13g2_buf_2

* release path
xline in
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vbn_dl vbp_dl vddl vss delay_line
xmux
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel sel sel sel sel delayed vddl vss tap_mux
xdriver delayed gate iso pwrdn rst_g iso_g vb_drv vddd vss reset_driver
xfront pd int vrst rst_g iso_g vss front_end
xw_rstg rst_g vss cparasitic C=15f
xw_isog iso_g vss cparasitic C=10f
rpd pd pd_junction 200
cpd pd_junction vss 1p
vvrst vrst_source 0 0.3
rvrst vrst_source vrst 5

* LASER pin through its isolation gate, then the laser driver
xiso_laser seq_laser seq_laser_l pwrdn_b vddd vss sg13g2_and2_2

.control
set num_threads=1
tran 10p 14n
write model_timing.raw v(in) v(rst_g) v(laser_drive) v(vddl)
+ v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23)
+ v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
.endc
.end
