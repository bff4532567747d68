held output offset in a dark window

.param period=700n

.include $ROOT/bench/adc_input.inc

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

Iref ir 0 10u
XMI1 ir ir vdda vdda sg13_lv_pmos w=8u l=4u
XMI2 iref ir vdda vdda sg13_lv_pmos w=8u l=4u

VCMS vcm_s 0 0.6
RCM vcm_s vcm 200
VREFS vref_s 0 0.3
RREF vref_s vref 200
VRSTS vrst_s 0 0.3
RRST vrst_s vrst 5

* window: dark reset, auto-zero, release, gate fall, HOLD from 524 to 624 ns
VRG rst_g_d 0 pwl(0 {vddd} 310n {vddd} 310.05n 0 522n 0 522.05n {vddd} 700n {vddd}) r=0
VIG iso_d 0 pwl(0 {vddd} 100n {vddd} 100.05n 0 310n 0 310.05n {vddd} 520n {vddd} 520.05n 0 699.95n 0 700n {vddd}) r=0
VAZ az_d 0 pwl(0 {vddd} 300n {vddd} 300.05n 0 626n 0 626.05n {vddd} 700n {vddd}) r=0
VHD hold_d 0 pwl(0 0 524n 0 524.05n {vddd} 624n {vddd} 624.05n 0 700n 0) r=0
VPD pd_d 0 0
XBRG rst_g rst_g_d vddd 0 sg13g2_buf_2
XBIG iso_g iso_d vddd 0 sg13g2_buf_2
XBAZ az az_d vddd 0 sg13g2_buf_2
XBPD pwrdn pd_d vddd 0 sg13g2_buf_2
XBHD hold hold_d vddd 0 sg13g2_buf_2

* photodiode in the dark
RPD pd pdj 200
CPD pdj 0 1p
CPIN pd 0 0.24p

XFE pd int vrst rst_g iso_g 0 front_end
XBIAS iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
XAMP int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier

XADC out hold adc vddd 0 adc_input

.control
set num_threads=1
save adc vref int hold vddd
tran 1n 700n
let half = 0.5 * v(vddd)[0]
let t_hold = -1
meas tran t_hold when v(hold)=$&half fall=1
if t_hold < 600e-9 or t_hold > 650e-9
  echo "error: no HOLD fall in the window"
end
meas tran out_hold find v(adc) at=$&t_hold
meas tran vref_hold find v(vref) at=$&t_hold
meas tran int_start find v(int) at=299n
meas tran int_hold find v(int) at=$&t_hold
let int_drop_mv = (int_start - int_hold)*1e3
let pedestal_mv = (out_hold - vref_hold)*1e3
let offset_mv = pedestal_mv/2
echo "int_drop_mv = $&int_drop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
