* isslume analog top level, above the xschem leaf cells

* seq_* connect the sequencer: its park input and its outputs after their
* sg13g2_buf_2 stages on VDDL
.subckt isslume PD OUT VRST VREF VCM IREF PWRDN RST_N LASER HOLD READY
+ SEQ_PARK_N SEQ_LASER SEQ_RST SEQ_AZ SEQ_GATE SEQ_ISO SEQ_HOLD SEQ_READY
+ SEQ_FINE4 SEQ_FINE3 SEQ_FINE2 SEQ_FINE1 SEQ_FINE0
+ VDDA VDDD VDDL VSS

xsupply PWRDN SEQ_PARK_N RST_N VDDD VDDL VSS supply_switch

xbias IREF PWRDN VBN VBP VCASN VCASP VBN_DL VBP_DL VB_DRV VDDA VDDD VSS bias

xline SEQ_RST
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ VBN_DL VBP_DL VDDL VSS delay_line

xmux
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ SEQ_FINE4 SEQ_FINE3 SEQ_FINE2 SEQ_FINE1 SEQ_FINE0 RST_DELAYED VDDL VSS tap_mux

xdriver RST_DELAYED SEQ_GATE SEQ_ISO PWRDN RST_G ISO_G VB_DRV VDDD VSS reset_driver

xfront PD INT VRST RST_G ISO_G VSS front_end

xamp INT OUT VCM VREF SEQ_AZ PWRDN VBN VBP VCASN VCASP VDDA VSS amplifier

* isolation of the logic outputs on VDDD
* The NAND stage of each gate has PWRDN_B in series, so an input left
* floating by the collapsed VDDL draws no current.
xpwrdn_b PWRDN_B PWRDN VDDD VSS sg13g2_inv_1
xiso_laser LASER SEQ_LASER PWRDN_B VDDD VSS sg13g2_and2_2
xiso_hold HOLD SEQ_HOLD PWRDN_B VDDD VSS sg13g2_and2_2
xiso_ready READY SEQ_READY PWRDN_B VDDD VSS sg13g2_and2_2

* wire estimates between blocks
xw_rstg RST_G VSS cparasitic C=15f
xw_isog ISO_G VSS cparasitic C=10f
xw_int INT VSS cparasitic C=20f
xw_out OUT VSS cparasitic C=40f
xw_az SEQ_AZ VSS cparasitic C=10f
xw_vbn VBN VSS cparasitic C=20f
xw_vbp VBP VSS cparasitic C=20f
xw_vbndl VBN_DL VSS cparasitic C=30f
xw_vbpdl VBP_DL VSS cparasitic C=30f
xw_park SEQ_PARK_N VSS cparasitic C=30f
.ends isslume
