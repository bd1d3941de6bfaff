v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
reference.sch  self-cascode reference, beta-multiplier bias
============================================================} -200 -900 0 0 0.4 0.4 {}
C {iopin.sym} -160 -760 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -730 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -160 -700 0 0 {name=p_VREF lab=VREF}
C {opin.sym} -160 -670 0 0 {name=p_NBIAS lab=NBIAS}
C {opin.sym} -160 -640 0 0 {name=p_REF_OK lab=REF_OK}
T {------------------------------------------------------------
Beta multiplier
------------------------------------------------------------} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -700 0 0 {name=MPDIODE
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -730 0 1 {name=l1 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 20 -700 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 60 -670 0 1 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 60 -700 0 1 {name=l4 sig_type=std_logic lab=VRAIL}
T {PMOS mirror unit, W/L 2: VSG about 0.43 V at ss_cold leaves room on a 0.60 V rail} 100 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -560 0 0 {name=MPBIAS
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -590 0 1 {name=l5 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 20 -560 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 60 -530 0 1 {name=l7 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 60 -560 0 1 {name=l8 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -420 0 0 {name=MNWIDE
l=4u
w=2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -450 0 1 {name=l9 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -420 0 0 {name=l10 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 60 -390 0 1 {name=l11 sig_type=std_logic lab=RS}
C {lab_pin.sym} 60 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {K = 4 unit fingers, V(RS) = VT ln K} 100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -280 0 0 {name=MNDIODE
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -310 0 1 {name=l13 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 -280 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 60 -250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit NMOS, W/L 1/8: keeps NBIAS above 4 VT at ff_hot (about 0.15 V);
the amplifier's current sources are copies of it} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -120 0 0 {name=RBIAS1
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 40 -150 0 1 {name=l17 sig_type=std_logic lab=RS}
C {lab_pin.sym} 40 -90 0 1 {name=l18 sig_type=std_logic lab=RS1}
C {sg13g2_pr/rppd.sym} 160 -120 0 0 {name=RBIAS2
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 160 -150 0 1 {name=l19 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 160 -90 0 1 {name=l20 sig_type=std_logic lab=RS2}
C {sg13g2_pr/rppd.sym} 280 -120 0 0 {name=RBIAS3
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 280 -150 0 1 {name=l21 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 280 -90 0 1 {name=l22 sig_type=std_logic lab=RS3}
C {sg13g2_pr/rppd.sym} 400 -120 0 0 {name=RBIAS4
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -150 0 1 {name=l23 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 400 -90 0 1 {name=l24 sig_type=std_logic lab=RS4}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=RBIAS5
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 -150 0 1 {name=l25 sig_type=std_logic lab=RS4}
C {lab_pin.sym} 520 -90 0 1 {name=l26 sig_type=std_logic lab=RS5}
C {sg13g2_pr/rppd.sym} 640 -120 0 0 {name=RBIAS6
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -150 0 1 {name=l27 sig_type=std_logic lab=RS5}
C {lab_pin.sym} 640 -90 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {rppd, 6 x 350 um (about 1.07 Mohm): rppd moves about 10%% over corners where rhigh moves 2x,
so the bias current (VT ln K / R) stays within about 0.7x to 1.3x of typical} 40 -60 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Self-cascode core
------------------------------------------------------------} 700 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -560 0 0 {name=MPCORE
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -590 0 1 {name=l29 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 -560 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 760 -530 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 -560 0 1 {name=l32 sig_type=std_logic lab=VRAIL}
T {two mirror units: the core charges VREF and its loads quickly at start-up} 800 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -420 0 0 {name=MNUPPER
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -450 0 1 {name=l33 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 720 -420 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 -390 0 1 {name=l35 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 760 -420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {saturated, weak inversion: its VGS is the falling part} 800 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -280 0 0 {name=MNLOWER
l=10.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -310 0 1 {name=l37 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 720 -280 0 0 {name=l38 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 -250 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {triode: V(CASC) = VT ln(1 + S_upper / S_lower), the rising part;
its length sets the temperature coefficient (10.2 um keeps the drift under 1.9% at every corner
and the set point spread inside the untrimmed window)} 800 -300 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Valid flag and start-up
------------------------------------------------------------} 1400 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -700 0 0 {name=MPDETECT
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -730 0 1 {name=l41 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 -700 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 -670 0 1 {name=l43 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1460 -700 0 1 {name=l44 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 0 {name=MNDETECT
l=15u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -590 0 1 {name=l45 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1420 -560 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1460 -530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -560 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {against a quarter mirror unit: pulls DETECT low only once V(CASC) has grown,
which happens only when the core carries current} 1500 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -560 0 0 {name=CKICK
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1640 -590 0 1 {name=l49 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1640 -530 0 1 {name=l50 sig_type=std_logic lab=DETECT}
T {about 40 fF: lifts DETECT with the rail at power-up} 1680 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -420 0 0 {name=MPFLAG
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -450 0 1 {name=l51 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 -420 0 0 {name=l52 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1460 -390 0 1 {name=l53 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1460 -420 0 1 {name=l54 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -280 0 0 {name=MNFLAG
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -310 0 1 {name=l55 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1420 -280 0 0 {name=l56 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1460 -250 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -280 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {long: leaks little at ff_hot while REF_OK is high} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -140 0 0 {name=MPSTART
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -170 0 1 {name=l59 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 -140 0 0 {name=l60 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1460 -110 0 1 {name=l61 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1460 -140 0 1 {name=l62 sig_type=std_logic lab=VRAIL}
T {injects about 0.2 uA into NBIAS at tt until REF_OK rises, then sits at VSG = 0;
a stronger device overshoots the bias and delays the flag} 1500 -160 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Wire load
------------------------------------------------------------} 2100 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -700 0 0 {name=CWNBIAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2140 -730 0 1 {name=l63 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2140 -670 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {NBIAS runs to the amplifier} 2180 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -560 0 0 {name=CWVREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2140 -590 0 1 {name=l65 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2140 -530 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2140 -420 0 0 {name=CWPG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2140 -450 0 1 {name=l67 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2140 -390 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2140 -280 0 0 {name=CWFLAG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2140 -310 0 1 {name=l69 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 2140 -250 0 1 {name=l70 sig_type=std_logic lab=VSS}
