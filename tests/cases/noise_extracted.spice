** extracted amplifier: M1 in two fingers, one with drain and source swapped
.subckt amplifier INT OUT VCM VSS VDDA
X0 dl VCM tail VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u pre_layout=0
X1 tail VCM dl VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u pre_layout=0
X2 dr sum tail VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u
+ w=4u l=500n pre_layout=0
X3 VDDA pb dl VDDA sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=0.5u pre_layout=0
X5 sum INT cap_cmim l=25.75u w=25.75u
C0 sum tail 1f
.ends
