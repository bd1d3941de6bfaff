v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rectifier.sch  three-stage cross-coupled rectifier
============================================================} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -160 -500 0 0 {name=p1 lab=RF_P}
C {iopin.sym} -160 -470 0 0 {name=p2 lab=RF_N}
C {iopin.sym} -160 -440 0 0 {name=p3 lab=VRAIL}
C {iopin.sym} -160 -410 0 0 {name=p4 lab=VSS}
T {----------------------------------------
Stage 1
----------------------------------------} 40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=C1P
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} 60 -170 0 1 {name=l6 sig_type=std_logic lab=RF_P}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=C1N
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -230 0 1 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 360 -170 0 1 {name=l8 sig_type=std_logic lab=RF_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=M1PP
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 10 0 1 {name=l9 sig_type=std_logic lab=P1}
C {lab_pin.sym} 80 -20 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -50 0 1 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 120 -20 0 1 {name=l12 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -20 0 0 {name=M1PN
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 10 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 -20 0 0 {name=l14 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 -50 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 -20 0 1 {name=l16 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M1NP
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=l17 sig_type=std_logic lab=P1}
C {lab_pin.sym} 80 160 0 0 {name=l18 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 190 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M1NN
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 160 0 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {----------------------------------------
Stage 2
----------------------------------------} 640 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=C2P
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l25 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 -170 0 1 {name=l26 sig_type=std_logic lab=RF_P}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=C2N
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 960 -170 0 1 {name=l28 sig_type=std_logic lab=RF_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=M2PP
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 10 0 1 {name=l29 sig_type=std_logic lab=P2}
C {lab_pin.sym} 680 -20 0 0 {name=l30 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 -50 0 1 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} 720 -20 0 1 {name=l32 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -20 0 0 {name=M2PN
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 10 0 1 {name=l33 sig_type=std_logic lab=N2}
C {lab_pin.sym} 980 -20 0 0 {name=l34 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 -50 0 1 {name=l35 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 -20 0 1 {name=l36 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M2NP
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 130 0 1 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 680 160 0 0 {name=l38 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 190 0 1 {name=l39 sig_type=std_logic lab=S1}
C {lab_pin.sym} 720 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M2NN
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 980 160 0 0 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 190 0 1 {name=l43 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1020 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {----------------------------------------
Stage 3
----------------------------------------} 1240 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -200 0 0 {name=C3P
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l45 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1260 -170 0 1 {name=l46 sig_type=std_logic lab=RF_P}
C {sg13g2_pr/cap_cmim.sym} 1560 -200 0 0 {name=C3N
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l47 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1560 -170 0 1 {name=l48 sig_type=std_logic lab=RF_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -20 0 0 {name=M3PP
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 10 0 1 {name=l49 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1280 -20 0 0 {name=l50 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1320 -50 0 1 {name=l51 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1320 -20 0 1 {name=l52 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -20 0 0 {name=M3PN
l=0.2u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 10 0 1 {name=l53 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1580 -20 0 0 {name=l54 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1620 -50 0 1 {name=l55 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1620 -20 0 1 {name=l56 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M3NP
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 130 0 1 {name=l57 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1280 160 0 0 {name=l58 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1320 190 0 1 {name=l59 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1320 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=M3NN
l=0.2u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 130 0 1 {name=l61 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1580 160 0 0 {name=l62 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1620 190 0 1 {name=l63 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1620 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 580 380 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 410 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 380 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l67 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 410 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Pump capacitors 20u x 20u (0.6 pF). The bottom plate faces RF_P or RF_N, so its
substrate parasitic adds to the match capacitance instead of loading the pump node.} 0 500 0 0 0.25 0.25 {}
T {Channel length 0.2u, not the minimum. The halo implant gives the longer channel
a lower threshold, so each stage drops less at the low input swing.} 0 580 0 0 0.25 0.25 {}
T {PMOS 24u/0.2u, 12 fingers, n-well tied to the stage output.} 0 660 0 0 0.25 0.25 {}
T {NMOS 18u/0.2u, 9 fingers. The body is the p-substrate, so stages 2 and 3 run
with body effect.} 0 710 0 0 0.25 0.25 {}
T {Wire loads of the stage outputs} 500 440 0 0 0.25 0.25 {}
