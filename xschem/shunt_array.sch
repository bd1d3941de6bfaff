v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
shunt_array.sch  NMOS detuning shunts at the RF input
============================================================} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -160 -400 0 0 {name=p1 lab=RF_P}
C {iopin.sym} -160 -370 0 0 {name=p2 lab=RF_N}
C {ipin.sym} -160 -340 0 0 {name=p3 lab=VG_REG}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=VG_OV}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VSS}
T {----------------------------------------
Leg RF_P
----------------------------------------} 40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MREGP
l=0.13u
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -90 0 1 {name=l6 sig_type=std_logic lab=RF_P}
C {lab_pin.sym} 80 -60 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 120 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MOVP
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l10 sig_type=std_logic lab=RF_P}
C {lab_pin.sym} 280 -60 0 0 {name=l11 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {----------------------------------------
Leg RF_N
----------------------------------------} 440 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MREGN
l=0.13u
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 1 {name=l14 sig_type=std_logic lab=RF_N}
C {lab_pin.sym} 480 -60 0 0 {name=l15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 -30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MOVN
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -90 0 1 {name=l18 sig_type=std_logic lab=RF_N}
C {lab_pin.sym} 680 -60 0 0 {name=l19 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 720 -30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {----------------------------------------
Gate decoupling
----------------------------------------} 1240 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -60 0 0 {name=RGATE
w=0.5e-6
l=78u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 -90 0 1 {name=l26 sig_type=std_logic lab=VG_REG}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 sig_type=std_logic lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 1500 -60 0 0 {name=CGATE
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -90 0 1 {name=l28 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1500 -30 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {RGATE about 40 kohm and CGATE about 0.1 pF: the shunts' own Cgd couples the even
carrier harmonic into their gates, about 40 mV on VG_REG without this filter. With the
gates the pole is near 10 MHz, above the amplifier's output pole. RGATE is rppd to keep
that pole steady over corners.} 1240 60 0 0 0.25 0.25 {}
T {----------------------------------------
Gate wire loads
----------------------------------------} 840 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 -60 0 0 {name=CWREG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -90 0 1 {name=l22 sig_type=std_logic lab=VG_REG}
C {lab_pin.sym} 900 -30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -60 0 0 {name=CWGATE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -90 0 1 {name=l30 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1100 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -60 0 0 {name=CWOV model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 1 {name=l24 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1000 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Each leg is shunted to VSS rather than across RF_P and RF_N. The RF nodes sit on
200 kohm to VSS, so an off device that turns on in reverse at the negative peak
lifts its node until it stops conducting. A shunt across the legs sees the
whole swing as gate drive and leaked about ten times more at ff_hot.} -200 60 0 0 0.25 0.25 {}
T {MREG 140u/0.13u per leg, 70 fingers: with 0.60 V on the gate it still cuts the
rectifier at 0 dBm to a few uA at ss_cold, and below 1 uA at 0.65 V. Minimum length
on purpose, because the halo doping gives longer devices a lower threshold and
more leakage at ff_hot.} -200 180 0 0 0.25 0.25 {}
T {MOV 10u/0.13u per leg, 5 fingers:
driven to the rail (0.92 V or more)} 300 300 0 0 0.25 0.25 {}
