v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
error_amp.sch  two-stage Miller error amplifier, nulling resistor
============================================================} -200 -900 0 0 0.4 0.4 {}
C {ipin.sym} -160 -760 0 0 {name=p_VFB lab=VFB}
C {ipin.sym} -160 -730 0 0 {name=p_VREF lab=VREF}
C {opin.sym} -160 -700 0 0 {name=p_VOUT lab=VOUT}
C {ipin.sym} -160 -670 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} -160 -640 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -610 0 0 {name=p_VSS lab=VSS}
T {------------------------------------------------------------
Input stage
------------------------------------------------------------} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -560 0 0 {name=MNINPLUS
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -590 0 1 {name=l1 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 -560 0 0 {name=l2 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 60 -530 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 60 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {NMOS pair: VREF sits near one NMOS VGS above VSS at every corner,
which leaves the tail about 0.1 V in weak inversion. 4 um length for gain} 100 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=MNINMINUS
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -590 0 1 {name=l5 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 280 -560 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -530 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -700 0 0 {name=MPLOADOUT
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -730 0 1 {name=l9 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 20 -700 0 0 {name=l10 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 60 -670 0 1 {name=l11 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 60 -700 0 1 {name=l12 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MPLOADDIODE
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -730 0 1 {name=l13 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 280 -700 0 0 {name=l14 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 320 -670 0 1 {name=l15 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 320 -700 0 1 {name=l16 sig_type=std_logic lab=VRAIL}
T {wide load keeps VSG near 0.4 V at ss_cold for the 0.60 V rail} 360 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -420 0 0 {name=MNTAIL
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -450 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -420 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 60 -390 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -420 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {half an NBIAS unit (8 um long): the low gm1 keeps the loop
crossover under 0.5 MHz where the shunt plant is steepest} 100 -440 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Output stage
------------------------------------------------------------} 700 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -700 0 0 {name=MPSRC
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -730 0 1 {name=l21 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 -700 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 760 -670 0 1 {name=l23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 760 -700 0 1 {name=l24 sig_type=std_logic lab=VRAIL}
T {5x MPBIAS, about 0.46 uA} 800 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -560 0 0 {name=MNOUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -590 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 720 -560 0 0 {name=l26 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 760 -530 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -560 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NMOS output: the Miller loop holds OUT1 against VSS, so VOUT
does not follow the rail. A PMOS output tracked the rail 1:1
and set the regulation loop's crossover by itself. Minimum length
for the highest threshold: OUT1 cannot fall below about 0.27 V} 800 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -700 0 0 {name=MPBIAS
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -730 0 1 {name=l40 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1020 -700 0 0 {name=l41 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1060 -670 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1060 -700 0 1 {name=l43 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -560 0 0 {name=MNPBIAS
l=4u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -590 0 1 {name=l44 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 -560 0 0 {name=l45 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 -530 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -560 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {2 NBIAS units} 1080 -580 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Compensation
------------------------------------------------------------} 1300 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -700 0 0 {name=CMILLER
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
C {lab_pin.sym} 1340 -730 0 1 {name=l29 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1340 -670 0 1 {name=l30 sig_type=std_logic lab=ZERO}
T {about 8.4 pF: with RNULL the zero is about 36 kHz at tt} 1380 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1340 -560 0 0 {name=RNULL
w=0.5e-6
l=160u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1340 -590 0 1 {name=l31 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1340 -530 0 1 {name=l32 sig_type=std_logic lab=VOUT}
T {about 0.52 Mohm at tt} 1380 -580 0 0 0.2 0.2 {}
T {RNULL sets the mid-band gain gm1 x Rz; with the tail biased from rppd, gm1 x Rz
follows rhigh over corners. CMILLER puts the zero below the slowest rail pole.} 1340 -480 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Wire load
------------------------------------------------------------} 1900 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1940 -700 0 0 {name=CWOUT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1940 -730 0 1 {name=l33 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1940 -670 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1940 -560 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1940 -590 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1940 -530 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1940 -420 0 0 {name=CWVOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1940 -450 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1940 -390 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {VOUT runs to the shunt gates} 1980 -440 0 0 0.2 0.2 {}
