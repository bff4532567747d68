** amplifier schematic for the noise post script's device names
.subckt amplifier INT OUT VCM VSS VDDA
XM1 dl VCM tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 dr sum tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMP1 dl pb VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1
XMDUM[1] VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMDUM[0] VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XCS sum INT cap_cmim w=25.75u l=25.75u m=1
.ends
