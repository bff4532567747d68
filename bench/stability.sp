amplifier loop gain in auto-zero and amplify

.param az=1 rst=1 iso=0 hold=0 offset=0

.include $ROOT/bench/adc_input.inc

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* IREF from VDDA through a PMOS mirror
Iref ir 0 10u
XMI1 ir ir vdda vdda sg13_lv_pmos w=8u l=4u
XMI2 iref ir vdda vdda sg13_lv_pmos w=8u l=4u

* references behind their source impedance
VCMS vcm_s 0 dc 0.6 ac 1
RCM vcm_s vcm 200
VREFS vref_s 0 0.3
RREF vref_s vref 200
VRSTS vrst_s 0 0.3
RRST vrst_s vrst 5

* control levels through the sequencer's output buffers
VAZ az_d 0 {az*vddd}
VPD pd_d 0 0
VRG rst_d 0 {rst*vddd}
VIG iso_d 0 {iso*vddd}
VHD hold_d 0 {hold*vddd}
XBAZ az az_d vddd 0 sg13g2_buf_2
XBPD pwrdn pd_d vddd 0 sg13g2_buf_2
XBRG rst_g rst_d vddd 0 sg13g2_buf_2
XBIG iso_g iso_d vddd 0 sg13g2_buf_2
XBHD hold hold_d vddd 0 sg13g2_buf_2

* photodiode: 1 pF junction, 200 ohm, pin
RPD pd pdj 200
CPD pdj 0 1p
CPIN pd 0 0.24p

XFE pd int vrst rst_g iso_g 0 front_end
XBIAS iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
XAMP int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier
XADC out hold adc vddd 0 adc_input

* DC path for the operating point only: sets OUT to VCM plus offset in amplify
VOFF out lp {offset}
LDC lp xamp.sum 1e12

* INT and PD float in both states, so Newton's matrix is near singular there.
* 1 Tohm from every node to ground gives them a DC path without a visible load
* (Cs alone is 1.3 Gohm at 10 Hz), and the operating point starts from the
* parked levels, with the switch phases of auto-zero.
.option rshunt=1e12
.nodeset v(int)=0.3 v(pd)=0.3 v(pdj)=0.3 v(xamp.sum)=0.6 v(xamp.plate)=0.3
.nodeset v(xamp.azb)=0 v(xamp.azp)={vddd} v(xamp.p1)={vddd} v(xamp.p2)=0

.control
set num_threads=1
let pm_list = vector(5)
let ugf_list = vector(5)
let gain_list = vector(5)
let k = 0
foreach config az amp_low amp_low_hold amp_high amp_high_hold
  if k = 0
    alterparam az=1
    alterparam rst=1
    alterparam iso=0
    alterparam hold=0
    alterparam offset=0
  end
  if k = 1
    alterparam az=0
    alterparam rst=0
    alterparam iso=1
    alterparam offset=-0.3
  end
  if k = 2
    alterparam hold=1
  end
  if k = 3
    alterparam hold=0
    alterparam offset=0.12
  end
  if k = 4
    alterparam hold=1
  end
  reset
  op
  let out_op = v(out)
  set out_text = "$&out_op"
  ac dec 20 10 10g
  let g = v(xamp.sum)/v(vcm)
  let t = g/(1-g)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = -1
  let phase_ugf = 0
  let gain_dc = -1000
  meas ac ugf when tdb=0 fall=1
  meas ac phase_ugf find tph at=ugf
  meas ac gain_dc find tdb at=10
  if ugf > 0
    let pm_list[k] = 180 + phase_ugf
    let ugf_list[k] = ugf
    let gain_list[k] = gain_dc
  else
    let pm_list[k] = -1000
  end
  echo "config $config: OUT $out_text V, loop gain $&gain_dc dB, unity gain $&ugf Hz, phase $&phase_ugf deg"
  destroy all
  let k = k + 1
end
let pm_az = pm_list[0]
let pm_amp_low = vecmin(pm_list[1,2])
let pm_amp_high = vecmin(pm_list[3,4])
let pm_deg = vecmin(pm_list)
let ugf_az_mhz = ugf_list[0]/1e6
let ugf_amp_mhz = vecmax(ugf_list[1,4])/1e6
let loop_gain_az_db = gain_list[0]
let loop_gain_amp_db = vecmin(gain_list[1,4])
echo "pm_az = $&pm_az"
echo "pm_amp_low = $&pm_amp_low"
echo "pm_amp_high = $&pm_amp_high"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_amp_mhz = $&ugf_amp_mhz"
echo "loop_gain_az_db = $&loop_gain_az_db"
echo "loop_gain_amp_db = $&loop_gain_amp_db"
echo "pm_deg = $&pm_deg"
.endc
.end
