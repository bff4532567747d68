* isslume analog top level, above the xschem leaf cells

* seq_* are the sequencer outputs after their sg13g2_buf_2 stages
.subckt isslume PD OUT VRST VREF VCM IREF PWRDN
+ SEQ_RST SEQ_AZ SEQ_GATE SEQ_ISO SEQ_FINE4 SEQ_FINE3 SEQ_FINE2 SEQ_FINE1 SEQ_FINE0
+ VDDA VDDD VSS

xbias IREF PWRDN VBN VBP VCASN VCASP VBN_DL VBP_DL VB_DRV VDDA VDDD VSS bias

xline SEQ_RST
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ VBN_DL VBP_DL VDDD VSS delay_line

xmux
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ SEQ_FINE4 SEQ_FINE3 SEQ_FINE2 SEQ_FINE1 SEQ_FINE0 RST_DELAYED VDDD VSS tap_mux

xdriver RST_DELAYED SEQ_GATE SEQ_ISO RST_G ISO_G VB_DRV VDDD VSS reset_driver

xfront PD INT VRST RST_G ISO_G VSS front_end

xamp INT OUT VCM VREF SEQ_AZ PWRDN VBN VBP VCASN VCASP VDDA VSS amplifier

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
.ends isslume
