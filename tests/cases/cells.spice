* two cells
.subckt rectifier RF_P RF_N VRAIL VSS
XM1 S1 P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC1 RF_P P1 cap_cmim w=10u l=10u
XM2 VRAIL N1 S1
+ S1 sg13_lv_pmos w=2u l=0.13u ng=1
.ends
.subckt trim_divider VRAIL VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VFB
XR1 VRAIL VFB VSS rhigh w=0.5e-6 l=10e-6
XR2 VFB tap1 VSS rhigh w=0.5e-6 l=10e-6
XM1 tap1 TRIM4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends
