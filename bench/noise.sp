isslume read noise per sample at INT, an estimate from .noise in each phase

* ngspice has no periodic noise analysis, so each phase is held in its switch
* state by DC levels and its noise is integrated from 1 Hz. Two 1e12 H chokes
* set the DC level of nodes that only capacitors hold in that phase (INT, and
* the amplifier's summing node in amplify); they are open above 0.1 Hz.

.param state_rst=1 state_iso=0 state_az=1 state_hold=0
.param noisy_cm=1 noisy_ref=1

.include $ROOT/bench/adc_input.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through their source impedance
vrst_src vrst_source 0 0.3
rrst vrst_source vrst 5
vref_src vref_source 0 0.3
rref vref_source vref 200 noisy={noisy_ref}
vcm_src vcm_source 0 dc 0.6 ac 1
rcm vcm_source vcm 200 noisy={noisy_cm}
vref_supply vdda_bench 0 {vdd}
iref_ideal iref_gate 0 10u
xiref_diode iref_gate iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
xiref_out iref iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1

* photodiode: 1 pF junction, 200 ohm series, pixel wiring
cjunction pd_junction 0 1p
rseries pd_junction pd 200
xpd_wire pd 0 cparasitic C=240f

* switch states, set per phase
vrst_g rst_g 0 {vddd * state_rst}
viso_g iso_g 0 {vddd * state_iso}
vaz az_source 0 {vddd * state_az}
vhold hold_source 0 {vddd * state_hold}
vpwrdn pwrdn 0 0
xbuf_az az az_source vddd 0 sg13g2_buf_2
xbuf_hold hold hold_source vddd 0 sg13g2_buf_2

xfront pd int vrst rst_g iso_g 0 front_end
xbias iref pwrdn vbn vbp vcasn vcasp vbn_dl vbp_dl vb_drv vdda vddd 0 bias
xamp int out vcm vref az pwrdn vbn vbp vcasn vcasp vdda 0 amplifier
xadc out hold adc vddd 0 adc_input

* DC chokes
lint int vrst 1e12
lsum out xamp.sum 1e12

* charge-weighted probes: what a switch freezes is charge, not the voltage of one plate
* (Cf / Cs = 0.5, photodiode 1 pF junction and 0.3 pF of pin and wiring)
bpd_charge pd_charge 0 v = (1.0 * v(pd_junction) + 0.3 * v(pd)) / 1.3
bisolate isolate_split 0 v = v(pd_charge) - v(int)
bstored stored 0 v = v(xamp.sum) - v(int) + 0.5 * (v(xamp.sum) - v(xamp.plate))

.control
set num_threads=1

* capacitances for charge sharing, and auto-zero to hold instant at COARSE 8
let c_pd = 1.3e-12
let c_total = 1.3e-12 + 2e-12 + 8e-12
let dt_hold = (300 + 8 - 144) * 2e-9

* reset of PD at release: reset on, isolate off, auto-zero
noise v(pd_charge) vcm_src dec 20 1 100g
setplot noise1
let line = integ(onoise_spectrum^2)
let value = line[length(line) - 1]
set reset_var = "$&value"
destroy all

* auto-zero: charge stored on Cs and Cf. The OTA's own noise is stored here and
* seen again at the hold instant dt_hold later, so this phase and amplify are
* each weighted by 2 sin^2(pi f dt_hold): flicker noise cancels and white noise
* keeps its variance, which is the 4 sin^2 weighting of their difference.
noise v(stored) vcm_src dec 20 1 100g
setplot noise1
let weight = 2 * sin(pi * frequency * dt_hold)^2
let line = integ(onoise_spectrum^2 * weight)
let value = line[length(line) - 1]
set az_var = "$&value"
destroy all

* the same without the noise of VCM's source resistor
alterparam noisy_cm=0
reset
noise v(stored) vcm_src dec 20 1 100g
setplot noise1
let weight = 2 * sin(pi * frequency * dt_hold)^2
let line = integ(onoise_spectrum^2 * weight)
let value = line[length(line) - 1]
set az_quiet_vcm = "$&value"
destroy all

* and without VREF's
alterparam noisy_cm=1
alterparam noisy_ref=0
reset
noise v(stored) vcm_src dec 20 1 100g
setplot noise1
let weight = 2 * sin(pi * frequency * dt_hold)^2
let line = integ(onoise_spectrum^2 * weight)
let value = line[length(line) - 1]
set az_quiet_vref = "$&value"
destroy all

* isolate opening at the hold instant: the split of charge between PD and INT
alterparam noisy_ref=1
alterparam state_rst=0
alterparam state_iso=1
alterparam state_az=0
reset
noise v(isolate_split) vcm_src dec 20 1 100g
setplot noise1
let line = integ(onoise_spectrum^2)
let value = line[length(line) - 1]
set iso_var = "$&value"
destroy all

* amplifier and the ADC's sample on 1 pF, halved to INT
alterparam state_iso=0
alterparam state_hold=1
reset
noise v(adc) vcm_src dec 20 1 100g 1
setplot noise1
let weight = 2 * sin(pi * frequency * dt_hold)^2

* every device's spectrum goes to the post script, which ranks their shares
write noise_amp.raw
let line = integ(onoise_spectrum^2 * weight)
let value = line[length(line) - 1] / 4
set amp_var = "$&value"
destroy all

alterparam noisy_cm=0
reset
noise v(adc) vcm_src dec 20 1 100g
setplot noise1
let weight = 2 * sin(pi * frequency * dt_hold)^2
let line = integ(onoise_spectrum^2 * weight)
let value = line[length(line) - 1] / 4
set amp_quiet_vcm = "$&value"
destroy all

let reset_var = $reset_var * (c_pd / c_total)^2
let az_var = $az_var
let iso_var = $iso_var * (c_pd / c_total)^2
let amp_var = $amp_var
let vcm_var = ($az_var - $az_quiet_vcm) + ($amp_var - $amp_quiet_vcm)
let vref_var = $az_var - $az_quiet_vref
let total_var = reset_var + az_var + iso_var + amp_var

let reset_uv = sqrt(reset_var) * 1e6
let auto_zero_uv = sqrt(az_var) * 1e6
let isolate_uv = sqrt(iso_var) * 1e6
let amplifier_adc_uv = sqrt(amp_var) * 1e6
let vcm_uv = sqrt(abs(vcm_var)) * 1e6
let vref_uv = sqrt(abs(vref_var)) * 1e6
let read_uv = sqrt(total_var) * 1e6

echo "note: .noise estimate per phase, not a periodic noise analysis"
echo "reset_uv = $&reset_uv"
echo "auto_zero_uv = $&auto_zero_uv"
echo "isolate_uv = $&isolate_uv"
echo "amplifier_adc_uv = $&amplifier_adc_uv"
echo "vcm_part_uv = $&vcm_uv"
echo "vref_part_uv = $&vref_uv"
echo "read_uv = $&read_uv"
.endc

.end
