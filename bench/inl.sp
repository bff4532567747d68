held output linearity, a slow constant current and a 15 ns decay

* Two runs of 700 ns windows. In the first the photocurrent steps by one unit
* per window for 100 ns (2.26 uA pulls 20 mV from INT), up to full scale in
* window 10. In the second a 15 ns decay starts at the release, the earliest
* skew after the laser edge, with 15 uA of peak current per unit, so its
* leading edge slews the OTA. It steps by two units, to full scale in window
* 5, and adds a tenfold overload in window 6 and a dark window after it.

.param period=700n iunit=2.26u idecay=15.07u tau=15n shape=0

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

* window: dark reset, auto-zero, release at 310 ns, gate fall at 520 ns,
* HOLD from 524 to 624 ns, AZ rises one cycle after HOLD falls
VRG rst_g_d 0 pwl(0 {vddd} 310n {vddd} 310.05n 0 522n 0 522.05n {vddd} 700n {vddd}) r=0
VIG iso_d 0 pwl(0 {vddd} 100n {vddd} 100.05n 0 310n 0 310.05n {vddd} 520n {vddd} 520.05n 0 699.95n 0 700n {vddd}) r=0
VAZ az_d 0 pwl(0 {vddd} 300n {vddd} 300.05n 0 626n 0 626.05n {vddd} 700n {vddd}) r=0
VHD hold_d 0 pwl(0 0 524n 0 524.05n {vddd} 624n {vddd} 624.05n 0 700n 0) r=0
VPD pd_d 0 0
XBRG rst_g rst_g_d vddd 0 sg13g2_buf_2
XBIG iso_g iso_d vddd 0 sg13g2_buf_2
XBAZ az az_d vddd 0 sg13g2_buf_2
XBHD hold hold_d vddd 0 sg13g2_buf_2
XBPD pwrdn pd_d vddd 0 sg13g2_buf_2

* photocurrent
VLIGHT light 0 pulse(0 1 320n 1n 1n 100n {period})
BSTEP pdj 0 i = {iunit * (1 - shape)} * floor(time / {period}) * v(light)
BDECAY pdj 0 i = {idecay * shape} * (floor(time / {period}) > 5.5 ? (floor(time / {period}) < 6.5 ? 100 : 0) : 2 * floor(time / {period}))
+ * u(time - floor(time / {period}) * {period} - 310n)
+ * exp(-max(0, time - floor(time / {period}) * {period} - 310n) / {tau})
RPD pd pdj 200
CPD pdj 0 1p
CPIN pd 0 0.24p

XFE pd int vrst rst_g iso_g 0 front_end
XBIAS iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
XAMP int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier
XADC out hold adc vddd 0 adc_input

* slow_cold's operating point fell back on a transient one until the
* auto-zero logic had nodesets and every node 1 Tohm, which moves INT by
* nanovolts over a window
.option rshunt=1e12
.nodeset v(vbn)=0.47 v(vbp)=0.44 v(vcasn)=0.47 v(vcasp)=0.36 v(iref)=0.52
.nodeset v(int)=0.3 v(pd)=0.3 v(xamp.sum)=0.6 v(out)=0.6 v(xamp.plate)=0.3
.nodeset v(xamp.azb)=0 v(xamp.azp)={vddd} v(xamp.p1)={vddd} v(xamp.p2)=0

.control
set num_threads=1
let inl_worst = -1
let bad = 0
let case = 0
foreach run step decay
  if case = 1
    alterparam shape=1
    reset
    save out int adc hold xamp.sum vdda vddd
    tran 4n 5.6u
  else
    save out int adc hold xamp.sum vdda vddd
    tran 4n 7.7u
  end
  let half = 0.5 * v(vddd)[0]
  let vdda_value = v(vdda)[0]
  let npt = 11 - 5 * case
  let units = 1 + case
  let held = vector(npt)
  let inth = vector(npt)
  let k = 0
  while k < npt
    let t_start = 299e-9 + k * 700e-9
    let t_from = k * 700e-9 + 400e-9
    let t_to = k * 700e-9 + 700e-9
    let t_hold = -1
    let out_k = -1
    let int_k = -1
    let int_0 = -1
    let count = k + 1
    meas tran t_hold when v(hold)=$&half fall=$&count
    meas tran out_k find v(adc) at=$&t_hold
    meas tran int_k find v(int) at=$&t_hold
    meas tran int_0 find v(int) at=$&t_start
    if t_hold < t_from or t_hold > t_to or out_k < 0.2 or out_k > 0.9
      let bad = bad + 1
    end
    let held[k] = out_k
    let inth[k] = int_0 - int_k
    let fall_k = int_0 - int_k
    echo "$run window $&k: INT fall $&fall_k V, held $&out_k V"
    let k = k + 1
  end

  * best-fit line through the held outputs against the photocharge
  let x = units * vector(npt)
  let sx = mean(x) * npt
  let sy = mean(held) * npt
  let sxx = mean(x * x) * npt
  let sxy = mean(x * held) * npt
  let slope = (npt * sxy - sx * sy) / (npt * sxx - sx * sx)
  let offset = (sy - slope * sx) / npt
  let dev = abs(held - (offset + slope * x))
  let inl = vecmax(dev) / 0.4 * 100
  let last = npt - 1
  let gain = (held[last] - held[0]) / (inth[last] - inth[0])
  let out_full = held[last]
  if inl > inl_worst
    let inl_worst = inl
  end

  * full-scale window: OUT, the summing node and INT against the rails
  let fs_from = last * 700e-9 + 300e-9
  let fs_to = last * 700e-9 + 626e-9
  let out_min = -1
  let sum_min = -1
  let int_min = -1
  meas tran out_min min v(out) from=$&fs_from to=$&fs_to
  meas tran out_max max v(out) from=$&fs_from to=$&fs_to
  meas tran sum_min min v(xamp.sum) from=$&fs_from to=$&fs_to
  meas tran sum_max max v(xamp.sum) from=$&fs_from to=$&fs_to
  meas tran int_min min v(int) from=$&fs_from to=$&fs_to
  if case = 0
    echo "inl_step_pct_fs = $&inl"
    echo "gain_step = $&gain"
    echo "out_full_step_v = $&out_full"
    echo "fs_out_min_step_v = $&out_min"
    echo "fs_out_max_step_v = $&out_max"
    echo "fs_sum_min_step_v = $&sum_min"
    echo "fs_sum_max_step_v = $&sum_max"
    echo "fs_int_min_step_v = $&int_min"
  else
    echo "inl_decay_pct_fs = $&inl"
    echo "gain_decay = $&gain"
    echo "out_full_decay_v = $&out_full"
    echo "fs_out_min_decay_v = $&out_min"
    echo "fs_out_max_decay_v = $&out_max"
    echo "fs_sum_min_decay_v = $&sum_min"
    echo "fs_sum_max_decay_v = $&sum_max"
    echo "fs_int_min_decay_v = $&int_min"
  end
  if out_min < 0 or sum_min < 0 or int_min < 0 or out_max > vdda_value or sum_max > vdda_value
    echo "error: $run full scale leaves the rails"
    let bad = bad + 1
  end

  * tenfold overload in window 6, then a dark window
  if case = 1
    let ov_from = 6 * 700e-9 + 300e-9
    let ov_to = 6 * 700e-9 + 626e-9
    meas tran ov_out_min min v(out) from=$&ov_from to=$&ov_to
    meas tran ov_out_max max v(out) from=$&ov_from to=$&ov_to
    meas tran ov_sum_min min v(xamp.sum) from=$&ov_from to=$&ov_to
    meas tran ov_int_min min v(int) from=$&ov_from to=$&ov_to
    let ov_held = -1
    let dark_after = -1
    meas tran t_ov when v(hold)=$&half fall=7
    meas tran ov_held find v(adc) at=$&t_ov
    meas tran t_dark when v(hold)=$&half fall=8
    meas tran dark_after find v(adc) at=$&t_dark
    let dark_shift_mv = (dark_after - held[0]) * 1e3
    echo "overload_out_min_v = $&ov_out_min"
    echo "overload_out_max_v = $&ov_out_max"
    echo "overload_sum_min_v = $&ov_sum_min"
    echo "overload_int_min_v = $&ov_int_min"
    echo "overload_held_v = $&ov_held"
    echo "dark_after_overload_mv = $&dark_shift_mv"
  end
  destroy all
  let case = case + 1
end
if bad = 0
  echo "inl_pct_fs = $&inl_worst"
else
  echo "error: $&bad held outputs or levels out of range"
end
.endc
.end
