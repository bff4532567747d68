isslume gate edge: skew stepped across a 100 ps laser fall

* The sequencer is replaced by periodic sources so that one fine code fits a
* 60 ns window. Each window keeps the order and spacing of the real one around
* the laser edge: RST falls (C - 2) clock periods after LASER, GATE one period
* earlier. AZ is high for the first window only, so the amplifier stays in
* amplify and OUT follows INT from window to window.

.include $ROOT/design/isslume.spice
.include $ROOT/bench/channel_fixture.inc

.param coarse=1
.param window=60n
.param release={25n + (coarse - 2) * 2n}
.param fluor_peak=0

xdut pd out vrst vref vcm iref pwrdn_pin
+ seq_rst seq_az seq_gate seq_iso seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd 0 isslume

* sequencer stand-in
vpwrdn pwrdn_pin 0 0
vlaser laser_source 0 pulse(0 {vddd} 5n 50p 50p 20n {window})
vrst rst_source 0 pulse({vddd} 0 {release} 50p 50p 20n {window})
vgate gate_source 0 pulse(0 {vddd} {release - 2n} 50p 50p 22n {window})
vhold hold_source 0 pulse(0 {vddd} {release + 21n} 50p 50p 3n {window})
viso iso_source 0 pulse(0 {vddd} {release + 26n} 50p 50p 20n {window})
vaz az_source 0 pwl(0 {vddd} {window - 20n} {vddd} {window - 20n + 50p} 0)
vfine0 fine0_source 0 pulse(0 {vddd} {window + 1 * window} 50p 50p {window} {2 * window})
vfine1 fine1_source 0 pulse(0 {vddd} {window + 2 * window} 50p 50p {2 * window} {4 * window})
vfine2 fine2_source 0 pulse(0 {vddd} {window + 4 * window} 50p 50p {4 * window} {8 * window})
vfine3 fine3_source 0 pulse(0 {vddd} {window + 8 * window} 50p 50p {8 * window} {16 * window})
vfine4 fine4_source 0 pulse(0 {vddd} {window + 16 * window} 50p 50p {16 * window} {32 * window})
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 0

* output stages as the flow places them
xbuf_laser seq_laser laser_source vddd 0 sg13g2_buf_2
xbuf_rst seq_rst rst_source vddd 0 sg13g2_buf_2
xbuf_gate seq_gate gate_source vddd 0 sg13g2_buf_2
xbuf_hold seq_hold hold_source vddd 0 sg13g2_buf_2
xbuf_iso seq_iso iso_source vddd 0 sg13g2_buf_2
xbuf_az seq_az az_source vddd 0 sg13g2_buf_2
xbuf_fine0 seq_fine0 fine0_source vddd 0 sg13g2_buf_2
xbuf_fine1 seq_fine1 fine1_source vddd 0 sg13g2_buf_2
xbuf_fine2 seq_fine2 fine2_source vddd 0 sg13g2_buf_2
xbuf_fine3 seq_fine3 fine3_source vddd 0 sg13g2_buf_2
xbuf_fine4 seq_fine4 fine4_source vddd 0 sg13g2_buf_2

.control
set num_threads=1
save v(out) v(seq_hold) v(xdut.rst_g) v(laser_drive)
foreach code 1 2
  alterparam coarse=$code
  reset
  tran 100p 1.98u
  write gate_edge_c{$code}.raw v(out) v(seq_hold) v(xdut.rst_g) v(laser_drive)
  destroy all
end
.endc

.end
