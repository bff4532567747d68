bias and amplifier start-up from a supply ramp

.include $ROOT/bench/adc_input.inc

VDDA vdda 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
VMA vdda vdda_amp 0
VMB vdda vdda_bias 0
VMD vddd vddd_bias 0

* IREF from VDDA through a PMOS mirror, measured at the pin
Iref ir 0 10u
XMI1 ir ir vdda vdda sg13_lv_pmos w=8u l=4u
XMI2 iref_s ir vdda vdda sg13_lv_pmos w=8u l=4u
VMI iref_s iref 0

* references ramp with the supply
VCMS vcm_s 0 pwl(0 0 1u 0.6)
RCM vcm_s vcm 200
VREFS vref_s 0 pwl(0 0 1u 0.3)
RREF vref_s vref 200
VRSTS vrst_s 0 pwl(0 0 1u 0.3)
RRST vrst_s vrst 5

* PWRDN low through the ramp, then a power-down from 8 us to 10 us
VPD pd_d 0 pwl(0 0 8u 0 8.00005u {vddd} 10u {vddd} 10.00005u 0)
XBPD pwrdn pd_d vddd 0 sg13g2_buf_2
XBAZ az vddd vddd 0 sg13g2_buf_2
XBRG rst_g vddd vddd 0 sg13g2_buf_2
XBIG iso_g vddd vddd 0 sg13g2_buf_2

RPD pd pdj 200
CPD pdj 0 1p
CPIN pd 0 0.24p

XFE pd int vrst rst_g iso_g 0 front_end
XBIAS iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda_bias vddd_bias 0 bias
XAMP int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda_amp 0 amplifier

XBHD hold vddd vddd 0 sg13g2_buf_2
XADC out hold adc vddd 0 adc_input

.control
set num_threads=1
save vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv out i(vma) i(vmb) i(vmd) i(vmi)
tran 10n 13u
let settle = 0
let wake = 0
foreach line vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv out
  meas tran final find v($line) at=7.9u
  meas tran woken find v($line) at=13u
  let outside = abs(v($line) - final) gt 0.01*abs(final)
  let late = vecmax(time*outside*(time lt 7.9e-6))
  let woke_outside = abs(v($line) - woken) gt 0.01*abs(woken)
  let wake_late = vecmax((time - 10e-6)*woke_outside*(time gt 10e-6))
  echo "$line: $&final V settles at $&late s, after power-down $&wake_late s"
  if late > settle
    let settle = late
  end
  if wake_late > wake
    let wake = wake_late
  end
  let final = -1
  let woken = -1
end

* supply currents: active before the power-down, power-down from 9 us to 10 us
meas tran i_amp avg i(vma) from=7u to=8u
meas tran i_bias_a avg i(vmb) from=7u to=8u
meas tran i_bias_d avg i(vmd) from=7u to=8u
meas tran i_iref avg i(vmi) from=7u to=8u
meas tran pd_amp avg i(vma) from=9u to=10u
meas tran pd_bias_a avg i(vmb) from=9u to=10u
meas tran pd_bias_d avg i(vmd) from=9u to=10u
meas tran pd_iref avg i(vmi) from=9u to=10u
let ota_ua = i_amp*1e6
let bias_ua = (i_bias_a + i_bias_d)*1e6
let iref_ua = i_iref*1e6
let pd_ua = (pd_amp + pd_bias_a + pd_bias_d + pd_iref)*1e6
let settle_us = settle*1e6
let wake_bias_us = wake*1e6
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
echo "iref_ua = $&iref_ua"
echo "pd_ua = $&pd_ua"
echo "wake_bias_us = $&wake_bias_us"
echo "settle_us = $&settle_us"
.endc
.end
