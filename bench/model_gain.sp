model gain: held output against a known charge, with the window's own timing

* Front end, reset driver, amplifier, bias and the ADC's input as transistors,
* driven through kit buffers at the sequencer's window timing for COARSE 8.
* The laser's 1 mA is on for the first 300 ns of both windows, as in the
* sequencer's window, and ends 12 ns before the release, so it leaves only its
* pedestal. The window that starts from the operating point has no other
* light. In the next, 1.6 pC arrives on the photodiode's junction 20 ns after
* the release, over 50 ns, and in the two after that 0.6 pC and 2.2 pC. The
* four held samples against OUT just before HOLD's fall give the ADC's
* pedestal, with OUT driven by the amplifier into its own load.

.param window=1u charge_current=32u

.include $ROOT/bench/adc_input.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through their source impedance
vrst_src vrst_source 0 0.3
rrst vrst_source vrst 5
vref_src vref_source 0 0.3
rref vref_source vref 200
vcm_src vcm_source 0 0.6
rcm vcm_source vcm 200
vref_supply vdda_bench 0 {vdd}
iref_ideal iref_gate 0 10u
xiref_diode iref_gate iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
xiref_out iref iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1

* photodiode: 1 pF junction, 200 ohm series, pixel wiring
cjunction pd_junction 0 1p
rseries pd_junction pd 200
xpd_wire pd 0 cparasitic C=240f
vcharge_shape charge_shape 0 pulse(0 1 333n 1n 1n 49n {window})
ilaser pd_junction 0 pulse(0 1m 1.2n 100p 100p 300n {window})
vcharge_scale charge_scale 0 pwl(0 0 {window} 0 {window + 1n} 1 {2 * window} 1 {2 * window + 1n} 0.375
+ {3 * window} 0.375 {3 * window + 1n} 1.375)
bcharge pd_junction 0 i = {charge_current} * v(charge_scale) * v(charge_shape)

* window of COARSE 8: AZ falls at 288 ns, GATE 310 to 512 ns, RST at the
* driver 313 to 513 ns, HOLD 416 to 616 ns, AZ rises at 618 ns, ISO 622 to 980 ns
vpwrdn pwrdn 0 0
vaz az_source 0 pulse({vddd} 0 288n 50p 50p 330n {window})
vgate gate_source 0 pulse(0 {vddd} 310n 50p 50p 202n {window})
vrst rst_source 0 pulse({vddd} 0 313n 50p 50p 200n {window})
vhold hold_source 0 pulse(0 {vddd} 416n 50p 50p 200n {window})
* ISO starts high, as the sequencer parks it, so INT has a DC path at the
* operating point
viso iso_window 0 pulse(0 {vddd} 622n 50p 50p 358n {window})
vpark iso_park 0 pwl(0 {vddd} 0.5n {vddd} 0.55n 0)
biso iso_source 0 v = max(v(iso_window), v(iso_park))
xbuf_az seq_az az_source vddd 0 sg13g2_buf_2
xbuf_gate seq_gate gate_source vddd 0 sg13g2_buf_2
xbuf_rst rst_delayed rst_source vddd 0 sg13g2_buf_2
xbuf_hold seq_hold hold_source vddd 0 sg13g2_buf_2
xbuf_iso seq_iso iso_source vddd 0 sg13g2_buf_2

xbias iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
xdriver rst_delayed seq_gate seq_iso pwrdn rst_g iso_g vb_drv vddd 0 reset_driver
xfront pd int vrst rst_g iso_g 0 front_end
xamp int out vcm vref seq_az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier
xadc out seq_hold adc vddd 0 adc_input
xw_rstg rst_g 0 cparasitic C=15f
xw_isog iso_g 0 cparasitic C=10f
xw_int int 0 cparasitic C=20f
xw_out out 0 cparasitic C=40f

.nodeset v(int)=0.3 v(xamp.sum)=0.6 v(xamp.plate)=0.3 v(out)=0.3 v(pd)=0.3

.control
set num_threads=1
tran 5n 4u
write model_gain.raw v(adc) v(seq_hold) v(int) v(out) v(seq_az)
.endc
.end
