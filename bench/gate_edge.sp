isslume gate edge: skew stepped across a 100 ps laser fall

* The reset driver, front end, amplifier and bias are transistors. The driver's
* input is the delayed reset as the tap mux's output stage delivers it (a
* sg13g2_buf_2), because the fine delay only sets when the edge comes, and
* sending it down the 32-stage line in every window would cost minutes.
* Each 60 ns window keeps the real order around the laser edge: AZ falls,
* GATE rises, the delayed reset falls at 25 ns, and the laser falls 100 ps
* earlier in each window than in the one before, so the skew steps by 100 ps.
* AZ rises again with ISO, as in the sequencer's window. The first window,
* which starts from the operating point, is not used.

.option reltol=1e-3

.param window=60n release=25n step=100p
.param fluor_peak=0

.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/adc_input.inc

* macro blocks below the tap mux
xbias iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
xdriver rst_delayed seq_gate seq_iso pwrdn rst_g iso_g vb_drv vddd 0 reset_driver
xfront pd int vrst rst_g iso_g 0 front_end
xamp int out vcm vref seq_az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier
xw_rstg rst_g 0 cparasitic C=15f
xw_isog iso_g 0 cparasitic C=10f
xw_int int 0 cparasitic C=20f
xw_out out 0 cparasitic C=40f

* sequencer and tap mux stand-in
* ISO starts high, as the sequencer parks it, so INT has a DC path at the
* operating point.
vpwrdn pwrdn 0 0
vrst rst_source 0 pulse({vddd} 0 {release} 50p 50p 20n {window})
vgate gate_source 0 pulse(0 {vddd} {release - 1n} 50p 50p 21n {window})
vhold hold_source 0 pulse(0 {vddd} {release + 21n} 50p 50p 3n {window})
viso iso_window 0 pulse(0 {vddd} {release + 26n} 50p 50p 20n {window})
vpark iso_park 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
biso iso_source 0 v = max(v(iso_window), v(iso_park))
vaz az_source 0 pulse({vddd} 0 {release - 10n} 50p 50p 36n {window})
xbuf_rst rst_delayed rst_source vddd 0 sg13g2_buf_2
xbuf_gate seq_gate gate_source vddd 0 sg13g2_buf_2
xbuf_hold seq_hold hold_source vddd 0 sg13g2_buf_2
xbuf_iso seq_iso iso_source vddd 0 sg13g2_buf_2
xbuf_az seq_az az_source vddd 0 sg13g2_buf_2

* laser drive: on from 5 ns, off 100 ps earlier in every window, 100 ps edges.
* It stands for the laser driver 1 ns behind LASER, which falls at 25.5 ns in
* the first window.
blaser laser_drive 0 v = min(1, max(0, (time - floor(time / window) * window - 6n) / 100p))
+ * min(1, max(0, (release + 1.5n - floor(time / window) * step
+ - (time - floor(time / window) * window)) / 100p))
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 0

.nodeset v(int)=0.3 v(xamp.sum)=0.6 v(xamp.plate)=0.3 v(out)=0.3 v(pd)=0.3

.control
set num_threads=1
save v(adc) v(seq_hold) v(rst_g) v(laser_drive)
tran 1n 1.86u
write gate_edge_c1.raw v(adc) v(seq_hold) v(rst_g) v(laser_drive)
.endc

.end
