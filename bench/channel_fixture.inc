* bench surroundings of the whole channel
* expects .param fluor_peak, the nets laser_enable and fluor_enable (0 or 1)
* and the laser's drive laser_drive (0 to 1), from bench/laser_driver.inc or the deck;
* the deck includes bench/adc_input.inc too

* supplies
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}

* reference rails through their source impedance
vrst_src vrst_source 0 0.3
rrst vrst_source vrst 5
vref_src vref_source 0 0.3
rref vref_source vref 200
vcm_src vcm_source 0 0.6
rcm vcm_source vcm 200

* IREF from VDDA through a PMOS mirror, so it has real compliance
vref_supply vdda_bench 0 {vdd}
iref_ideal iref_gate 0 10u
xiref_diode iref_gate iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
xiref_out iref_bench iref_gate vdda_bench vdda_bench sg13_lv_pmos w=4u l=2u ng=1 m=1
viref_meter iref_bench iref 0

* fluorescence: first-order response of the dye to the light, 15 ns lifetime
bfluor_source fluor_source 0 v=v(laser_drive)
rfluor fluor_source fluor 15k
cfluor fluor 0 1p

* photodiode: photocurrent, 1 pF junction, 200 ohm series, pixel wiring
bphoto pd_junction 0 i={1m * v(laser_drive) * v(laser_enable) + fluor_peak * v(fluor) * v(fluor_enable)}
cjunction pd_junction 0 1p
rseries pd_junction pd 200
xpd_wire pd 0 cparasitic C=240f

* ADC input, from bench/adc_input.inc
xadc out seq_hold adc vddd 0 adc_input

* operating point: the sequencer's outputs start low, which leaves these nodes
* of the macro (instance xdut) with no DC path until the switches are parked
.nodeset v(xdut.int)=0.3 v(xdut.xamp.sum)=0.6 v(xdut.xamp.plate)=0.3 v(out)=0.3 v(pd)=0.3
