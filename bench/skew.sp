fine skew: delay line, tap mux and reset driver over all 32 codes

* supplies
VDUT vddd 0 {vddd}
VDDA vdda 0 {vdd}
VLOGIC vlogic 0 {vddd}
VBIAS vbias 0 {vddd}

* bias lines: 10 uA into the reference diodes of the bias cell
IBN vdda vbn_dl 10u
XDBN vbn_dl vbn_dl 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
IBP vbp_dl 0 10u
XDBP vbp_dl vbp_dl vbias vbias sg13_lv_pmos w=2u l=0.5u ng=1 m=1
IDRV vdda vb_drv 10u
XDDRV vb_drv vb_drv 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* sequencer outputs through the kit buffer
* one 7 ns slot per code: SEL moves at the slot start while every tap is high,
* RST falls 0.2 ns later for 1 ns, so that the fall and the rise cross the line together
VRST rst_src 0 pulse({vddd} 0 1.2n 50p 50p 1n 7n)
VSEL0 sel_src0 0 pulse(0 {vddd} 7.975n 50p 50p 6.95n 14n)
VSEL1 sel_src1 0 pulse(0 {vddd} 14.975n 50p 50p 13.95n 28n)
VSEL2 sel_src2 0 pulse(0 {vddd} 28.975n 50p 50p 27.95n 56n)
VSEL3 sel_src3 0 pulse(0 {vddd} 56.975n 50p 50p 55.95n 112n)
VSEL4 sel_src4 0 pulse(0 {vddd} 112.975n 50p 50p 111.95n 224n)
VGATE gate_src 0 {vddd}
VISO iso_src 0 0
XBRST in rst_src vlogic 0 sg13g2_buf_2
XBSEL0 sel0 sel_src0 vlogic 0 sg13g2_buf_2
XBSEL1 sel1 sel_src1 vlogic 0 sg13g2_buf_2
XBSEL2 sel2 sel_src2 vlogic 0 sg13g2_buf_2
XBSEL3 sel3 sel_src3 vlogic 0 sg13g2_buf_2
XBSEL4 sel4 sel_src4 vlogic 0 sg13g2_buf_2
XBGATE gate gate_src vlogic 0 sg13g2_buf_2
XBISO iso iso_src vlogic 0 sg13g2_buf_2

* fine-skew path
XLINE in
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vbn_dl vbp_dl vddd 0 delay_line
XMUX
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel4 sel3 sel2 sel1 sel0 delayed vddd 0 tap_mux
XDRV delayed gate iso rst_g iso_g vb_drv vddd 0 reset_driver

* switch gates of the front end as the load, photodiode at rest
XFE pd int vrst rst_g iso_g 0 front_end
RPD pd pdj 200
CPD pdj 0 1p
VRST0 vrst0 0 0.3
RRST vrst0 vrst 5

* the slow_cold operating point fails without a shunt on every node; 1 Tohm adds about 2 nA
.option rshunt=1e12

.control
save v(in) v(rst_g) i(vdut)
tran 100p 225.1n

* the first fall of IN is code 0
meas tran vtop find v(in) at=1n
let half = vtop / 2
meas tran insertion trig v(in) val=$&half fall=1 targ v(rst_g) val=$&half fall=1
let insertion_ps = insertion * 1e12
echo "insertion_ps = $&insertion_ps"

* idle current before the first edge, charge of one release and reset in slot 16
meas tran idle avg i(vdut) from=0.3n to=1.1n
meas tran slot16 integ i(vdut) from=113n to=120n
let idle_ua = -idle * 1e6
let charge_pc = (idle * 7n - slot16) * 1e12
echo "idle_ua = $&idle_ua"
echo "charge_pc = $&charge_pc"

write skew.raw v(in) v(rst_g)
.endc
.end
