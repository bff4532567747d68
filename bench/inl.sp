held output linearity over eleven windows

.param period=700n iunit=2.26u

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

* window: dark reset, auto-zero, release, 100 ns of photocurrent, gate fall, hold instant at 620 ns
VRG rst_g_d 0 pwl(0 {vddd} 310n {vddd} 310.05n 0 522n 0 522.05n {vddd} 700n {vddd}) r=0
VIG iso_d 0 pwl(0 {vddd} 100n {vddd} 100.05n 0 310n 0 310.05n {vddd} 520n {vddd} 520.05n 0 699.95n 0 700n {vddd}) r=0
VAZ az_d 0 pwl(0 {vddd} 300n {vddd} 300.05n 0 650n 0 650.05n {vddd} 700n {vddd}) r=0
VPD pd_d 0 0
XBRG rst_g rst_g_d vddd 0 sg13g2_buf_2
XBIG iso_g iso_d vddd 0 sg13g2_buf_2
XBAZ az az_d vddd 0 sg13g2_buf_2
XBPD pwrdn pd_d vddd 0 sg13g2_buf_2

* photodiode: the current steps by one unit per window, 2.26 uA for 100 ns pulls 20 mV from INT
VLIGHT light 0 pulse(0 1 320n 1n 1n 100n {period})
BPH pdj 0 i = {iunit}*floor(time/{period})*v(light)
RPD pd pdj 200
CPD pdj 0 1p
CPIN pd 0 0.24p

XFE pd int vrst rst_g iso_g 0 front_end
XBIAS iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
XAMP int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier

XMS out vddd adc 0 sg13_lv_nmos w=4u l=0.13u
XCADC adc 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save out int
tran 1n 7.7u
let npt = 11
let held = vector(11)
let inth = vector(11)
let bad = 0
let k = 0
while k < npt
  let t_hold = 620e-9 + k*700e-9
  let t_start = 299e-9 + k*700e-9
  meas tran out_k find v(out) at=$&t_hold
  meas tran int_k find v(int) at=$&t_hold
  meas tran int_0 find v(int) at=$&t_start
  if out_k < 0.2 or out_k > 0.9
    let bad = bad + 1
  end
  let held[$&k] = out_k
  let inth[$&k] = int_0 - int_k
  let fall_k = int_0 - int_k
  echo "window $&k: INT fall $&fall_k V, OUT $&out_k V"
  let out_k = -1
  let int_k = -1
  let k = k + 1
end

* best-fit line through the held outputs against the charge step
let x = vector(11)
let sx = mean(x)*npt
let sy = mean(held)*npt
let sxx = mean(x*x)*npt
let sxy = mean(x*held)*npt
let slope = (npt*sxy - sx*sy)/(npt*sxx - sx*sx)
let offset = (sy - slope*sx)/npt
let dev = abs(held - (offset + slope*x))
let inl = vecmax(dev)/0.4*100
let gain = (held[10] - held[0])/(inth[10] - inth[0])
let out_start = held[0]
let out_full = held[10]
if bad = 0
  echo "gain = $&gain"
  echo "out_start_v = $&out_start"
  echo "out_full_v = $&out_full"
  echo "inl_pct_fs = $&inl"
else
  echo "error: $&bad held outputs out of range"
end
.endc
.end
