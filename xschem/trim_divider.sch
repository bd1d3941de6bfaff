v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
trim_divider.sch  rhigh feedback divider, 5-bit trim
============================================================} -200 -900 0 0 0.4 0.4 {}
C {iopin.sym} -160 -760 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -730 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -160 -700 0 0 {name=p_TRIM4 lab=TRIM4}
C {ipin.sym} -160 -670 0 0 {name=p_TRIM3 lab=TRIM3}
C {ipin.sym} -160 -640 0 0 {name=p_TRIM2 lab=TRIM2}
C {ipin.sym} -160 -610 0 0 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -160 -580 0 0 {name=p_TRIM0 lab=TRIM0}
C {opin.sym} -160 -550 0 0 {name=p_VFB lab=VFB}
T {------------------------------------------------------------
Binary trim segments, LSB next to VRAIL
------------------------------------------------------------} 0 -760 0 0 0.3 0.3 {}
T {One step is 44.6 kohm (2.39% of RLOW). The set point is
a straight line in the code, about -15.8% / +14.8% around code 16.
A high TRIM pin turns its PMOS off and puts the segment in.} 600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 -600 0 0 {name=RTRIM0
w=0.5e-6
l=14.98u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -630 0 1 {name=l1 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 60 -570 0 1 {name=l2 sig_type=std_logic lab=SEG0}
T {45 kohm} 100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -600 0 0 {name=MTRIM0
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -570 0 1 {name=l3 sig_type=std_logic lab=SEG0}
C {lab_pin.sym} 340 -600 0 0 {name=l4 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 380 -630 0 1 {name=l5 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 380 -600 0 1 {name=l6 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/rhigh.sym} 60 -430 0 0 {name=RTRIM1
w=0.5e-6
l=30.06u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -460 0 1 {name=l7 sig_type=std_logic lab=SEG0}
C {lab_pin.sym} 60 -400 0 1 {name=l8 sig_type=std_logic lab=SEG1}
T {89 kohm} 100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -430 0 0 {name=MTRIM1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -400 0 1 {name=l9 sig_type=std_logic lab=SEG1}
C {lab_pin.sym} 340 -430 0 0 {name=l10 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 380 -460 0 1 {name=l11 sig_type=std_logic lab=SEG0}
C {lab_pin.sym} 380 -430 0 1 {name=l12 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/rhigh.sym} 60 -260 0 0 {name=RTRIM2
w=0.5e-6
l=60.23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -290 0 1 {name=l13 sig_type=std_logic lab=SEG1}
C {lab_pin.sym} 60 -230 0 1 {name=l14 sig_type=std_logic lab=SEG2}
T {178 kohm} 100 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=MTRIM2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -230 0 1 {name=l15 sig_type=std_logic lab=SEG2}
C {lab_pin.sym} 340 -260 0 0 {name=l16 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 380 -290 0 1 {name=l17 sig_type=std_logic lab=SEG1}
C {lab_pin.sym} 380 -260 0 1 {name=l18 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/rhigh.sym} 60 -90 0 0 {name=RTRIM3
w=0.5e-6
l=120.57u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -120 0 1 {name=l19 sig_type=std_logic lab=SEG2}
C {lab_pin.sym} 60 -60 0 1 {name=l20 sig_type=std_logic lab=SEG3}
T {357 kohm} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -90 0 0 {name=MTRIM3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -60 0 1 {name=l21 sig_type=std_logic lab=SEG3}
C {lab_pin.sym} 340 -90 0 0 {name=l22 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 380 -120 0 1 {name=l23 sig_type=std_logic lab=SEG2}
C {lab_pin.sym} 380 -90 0 1 {name=l24 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/rhigh.sym} 60 80 0 0 {name=RTRIM4
w=0.5e-6
l=241.26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 50 0 1 {name=l25 sig_type=std_logic lab=SEG3}
C {lab_pin.sym} 60 110 0 1 {name=l26 sig_type=std_logic lab=SEG4}
T {714 kohm} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=MTRIM4
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 110 0 1 {name=l27 sig_type=std_logic lab=SEG4}
C {lab_pin.sym} 340 80 0 0 {name=l28 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 380 50 0 1 {name=l29 sig_type=std_logic lab=SEG3}
C {lab_pin.sym} 380 80 0 1 {name=l30 sig_type=std_logic lab=VRAIL}
T {Switches 8u/0.5u: about 2.6 kohm on at ss_cold, under 6% of a step.
The LSB sits on top, so an on switch has at most 15 steps of drop
above its source and keeps 0.68 V of gate drive at ss_cold.
L = 0.5u holds the off leakage of the MSB switch near 2 nA at ff_hot,
against 0.25 uA through the string.} 600 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Fixed upper and lower legs
------------------------------------------------------------} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 60 300 0 0 {name=RUP
w=0.5e-6
l=630.55u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 270 0 1 {name=l31 sig_type=std_logic lab=SEG4}
C {lab_pin.sym} 60 330 0 1 {name=l32 sig_type=std_logic lab=VFB}
T {1.864 Mohm} 100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 470 0 0 {name=RLOW
w=0.5e-6
l=631.17u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 440 0 1 {name=l33 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 60 500 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {1.866 Mohm} 100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CFF
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l35 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 400 330 0 1 {name=l36 sig_type=std_logic lab=VFB}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=CWFB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l37 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 560 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {Code 16 divides by 2.380, which puts the untrimmed set point at 0.800 V at tt.
RLOW is the shorter leg, so both trim spans stay above 14% at the higher ratio.} 600 300 0 0 0.2 0.2 {}
T {CFF (about 100 fF) cancels the rhigh body capacitance and the
amplifier input at code 16. Codes 0 and 31 keep a gain step of
about -12% and +20% above 1 MHz because the legs change with the code.} 600 420 0 0 0.2 0.2 {}
