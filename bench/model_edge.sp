model edge: held output as the release steps across the laser's fall

* As the gate edge bench, in 110 ns windows: AZ falls, GATE rises, the delayed
* reset falls at 25 ns, and the laser falls 100 ps earlier in each window than
* in the one before, from just before RST_G's fall onwards. In windows 9 and 11
* it falls 3.5 ns before RST_G, which gives the level without the edge's
* charge but with the laser's own pedestal. In windows 10 and 12 the laser
* stays on through the release and falls 0.13 to 0.21 ns after RST_G, as at the
* sweep's point before the edge, so the photodiode takes a steady current
* while the switch opens. A dark window ahead of each keeps the one before
* from leaving its charge. HOLD falls 25 ns after the gate ends, so OUT has settled. The
* first window, which starts from the operating point, is not used. The reset
* switch's channel current (M1 of the front end) gives the instant at which it
* stops conducting in the windows where the laser stays on.

.param window=110n release=25n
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
vpwrdn pwrdn 0 0
vrst rst_source 0 pulse({vddd} 0 {release} 50p 50p 30n {window})
vgate gate_source 0 pulse(0 {vddd} {release - 1n} 50p 50p 31n {window})
vhold hold_source 0 pulse(0 {vddd} {release + 15n} 50p 50p 40n {window})
viso iso_window 0 pulse(0 {vddd} {release + 58n} 50p 50p 25n {window})
vpark iso_park 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
biso iso_source 0 v = max(v(iso_window), v(iso_park))
vaz az_source 0 pulse({vddd} 0 {release - 10n} 50p 50p 67n {window})
xbuf_rst rst_delayed rst_source vddd 0 sg13g2_buf_2
xbuf_gate seq_gate gate_source vddd 0 sg13g2_buf_2
xbuf_hold seq_hold hold_source vddd 0 sg13g2_buf_2
xbuf_iso seq_iso iso_source vddd 0 sg13g2_buf_2
xbuf_az seq_az az_source vddd 0 sg13g2_buf_2

* laser drive: on from 5 ns, 100 ps edges
blaser laser_drive 0 v = min(1, max(0, (time - floor(time / window) * window - 5n) / 100p))
+ * min(1, max(0, (release - (time - floor(time / window) * window)
+ + (floor(time / window) < 9 ? 0.15n - floor(time / window) * 100p
+ : (floor(floor(time / window) / 2) * 2 == floor(time / window) ? 0.46n : -3.65n))) / 100p))
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 0

.nodeset v(int)=0.3 v(xamp.sum)=0.6 v(xamp.plate)=0.3 v(out)=0.3 v(pd)=0.3

.control
set num_threads=1
save v(adc) v(seq_hold) v(rst_g) v(laser_drive) v(out) @n.xfront.xm1.nsg13_lv_nmos[ids]
tran 1n 1.43u
write model_edge.raw v(adc) v(seq_hold) v(rst_g) v(laser_drive) v(out) @n.xfront.xm1.nsg13_lv_nmos[ids]
.endc
.end
