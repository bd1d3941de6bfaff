v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
startup_clamp.sch  start-up hold and overvoltage clamp
============================================================} -200 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -160 -960 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -930 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -160 -900 0 0 {name=p_REF_OK lab=REF_OK}
C {opin.sym} -160 -870 0 0 {name=p_VG_REG lab=VG_REG}
C {opin.sym} -160 -840 0 0 {name=p_VG_OV lab=VG_OV}
C {opin.sym} -160 -810 0 0 {name=p_HOLD lab=HOLD}
T {------------------------------------------------------------
Overvoltage trip, rail alone
------------------------------------------------------------} 0 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 60 -700 0 0 {name=RTOPOV
w=0.5e-6
l=5509.74u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -730 0 1 {name=l1 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 60 -670 0 1 {name=l2 sig_type=std_logic lab=TAPOV}
T {16.29 Mohm} 100 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 -540 0 0 {name=RBOTOV
w=0.5e-6
l=4658u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -570 0 1 {name=l3 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 60 -510 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {13.78 Mohm} 100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=CTOPOV
model=cap_cmim
w=55.678u
l=55.678u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -730 0 1 {name=l7 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 300 -670 0 1 {name=l8 sig_type=std_logic lab=TAPOV}
C {sg13g2_pr/cap_cmim.sym} 300 -540 0 0 {name=CBOTOV
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -570 0 1 {name=l9 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 300 -510 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {The trip moves about 20 mV for every 1 mV of tap error, so both arms
carry large capacitors. The rhigh end capacitance (about 0.4 pF at the
tap) and the cmim corner then shift the ratio by under 0.3%. CTOPOV is
set so that the tap never lags on a ramp from zero, because a lagging
tap trips early on a rising rail. The lower arm is rhigh alone. An rppd
part there lifted the ff_hot static trip, which the capacitors did not
follow, and a 0.5 V/us ramp from zero tripped 20 mV early at ff_hot.} 400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=MSENSEN
l=2.5u
w=0.216u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -470 0 1 {name=l11 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 680 -440 0 0 {name=l12 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -410 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -440 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MSENSEP
l=2.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -590 0 1 {name=l15 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 680 -560 0 0 {name=l16 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -530 0 1 {name=l17 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 720 -560 0 1 {name=l18 sig_type=std_logic lab=VRAIL}
T {Both gates share the tap, so the trip is set by |Vtp| - Vtn over
(1 - 2k). L = 2.5u keeps the 2.5 V/us trip within 50 ns. The widths
carry most of the idle current at 0.80 V, and a narrower MSENSEN
pulled the ss_cold trip below 0.92 V.} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=MFBOV
l=2.5u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -750 0 1 {name=l19 sig_type=std_logic lab=FBOV}
C {lab_pin.sym} 680 -720 0 0 {name=l20 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -690 0 1 {name=l21 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 720 -720 0 1 {name=l22 sig_type=std_logic lab=VRAIL}
T {copy of MSENSEP at 1/5, hysteresis
and regeneration once OVN falls} 760 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -860 0 0 {name=MSWOV
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -890 0 1 {name=l23 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 680 -860 0 0 {name=l24 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 720 -830 0 1 {name=l25 sig_type=std_logic lab=FBOV}
C {lab_pin.sym} 720 -860 0 1 {name=l26 sig_type=std_logic lab=VRAIL}
T {L = 1u, leakage at ff_hot lowered the trip.
Narrow, because the rail couples through its gate into OVN.} 760 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -440 0 0 {name=CWDOV model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 1 {name=l27 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1000 -410 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=MOV1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -470 0 1 {name=l29 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1180 -440 0 0 {name=l30 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1220 -410 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=MOV1P
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -590 0 1 {name=l33 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1180 -560 0 0 {name=l34 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1220 -530 0 1 {name=l35 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1220 -560 0 1 {name=l36 sig_type=std_logic lab=VRAIL}
T {No capacitor from OVN to the rail: on a falling rail it held OVN
below VSS and VG_OV on for 250 ns at ss_cold. Minimum-size
devices load DOV least. At ss_cold OVN rises only once DOV is
about 0.5 V under the rail, which sets most of the turn-off delay.
MOV1P is at L = 0.3u because its threshold is lower there than at
minimum length, which cut that delay by 12 ns.} 1150 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=MDRVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -470 0 1 {name=l37 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1580 -440 0 0 {name=l38 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1620 -410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=MDRVP
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -590 0 1 {name=l41 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1580 -560 0 0 {name=l42 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1620 -530 0 1 {name=l43 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1620 -560 0 1 {name=l44 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/rhigh.sym} 1600 -300 0 0 {name=RPDOV
w=0.5e-6
l=338u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l45 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1600 -270 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {1 Mohm. OVN is undefined below a 0.2 V rail at ff_hot, and this
holds VG_OV under 0.1 V there. It draws current only when tripped.} 1640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=MBLEED
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -470 0 1 {name=l47 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1780 -440 0 0 {name=l48 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1820 -410 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -440 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {bleed, over 150 uA at 1.0 V} 1860 -420 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Rail detector, release and re-arm
------------------------------------------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 60 0 0 0 {name=RTOPRAIL
w=0.5e-6
l=5382.29u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -30 0 1 {name=l51 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 60 30 0 1 {name=l52 sig_type=std_logic lab=TOPRAIL}
T {15.91 Mohm} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 160 0 0 {name=RTOPRAILP
w=0.5e-6
l=4669.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 130 0 1 {name=l53 sig_type=std_logic lab=TOPRAIL}
C {lab_pin.sym} 60 190 0 1 {name=l54 sig_type=std_logic lab=TAPRAIL}
T {2.38 Mohm rppd} 100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 320 0 0 {name=RMIDRAIL
w=0.5e-6
l=3363.50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 290 0 1 {name=l55 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 60 350 0 1 {name=l56 sig_type=std_logic lab=HYSRAIL}
T {9.94 Mohm} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 480 0 0 {name=RHYSRAIL
w=0.5e-6
l=119.25u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 450 0 1 {name=l57 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 60 510 0 1 {name=l58 sig_type=std_logic lab=HYSRAILP}
T {0.35 Mohm} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 640 0 0 {name=RHYSRAILP
w=0.5e-6
l=2772.09u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 610 0 1 {name=l59 sig_type=std_logic lab=HYSRAILP}
C {lab_pin.sym} 60 670 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {1.41 Mohm rppd} 100 620 0 0 0.2 0.2 {}
T {rhigh rises 1.45 times at ss_cold and falls to 0.65 at ff_hot, rppd
moves under 10%. The rppd parts lift the levels at ss_cold and the
release at ff_hot, and keep the tap ratio within 0.2% over corners.} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CUPRAIL
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l61 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 300 30 0 1 {name=l62 sig_type=std_logic lab=TOPRAIL}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=CTOPRAIL
model=cap_cmim
w=23u
l=23u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l63 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 300 190 0 1 {name=l64 sig_type=std_logic lab=TAPRAIL}
C {sg13g2_pr/cap_cmim.sym} 300 320 0 0 {name=CMIDRAIL
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l65 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 300 350 0 1 {name=l66 sig_type=std_logic lab=HYSRAIL}
C {sg13g2_pr/cap_cmim.sym} 300 480 0 0 {name=CHYSRAIL
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 450 0 1 {name=l67 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 300 510 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {CUPRAIL compensates the rhigh and rppd junction inside the top arm.
The set leads the static ratio by under 10 mV at 0.62 V on a 0.1 V/us
ramp from zero and matches it at 4 V/us, tt. A lagging tap released
the hold below its level on the start-up edge.} -700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MHYSRAIL
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 610 0 1 {name=l69 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 280 640 0 0 {name=l70 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 320 670 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Shorting the lower arm once RAILOK is high moves
the level from release to re-arm.} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MRAILN
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 130 0 1 {name=l73 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 680 160 0 0 {name=l74 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 720 190 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=MRAILP
l=40u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 10 0 1 {name=l77 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 680 40 0 0 {name=l78 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 720 70 0 1 {name=l79 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 720 40 0 1 {name=l80 sig_type=std_logic lab=VRAIL}
T {L = 40u keeps both devices clear of short-channel threshold shifts,
which spread the levels by up to 20% between corners at shorter L.} 760 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 160 0 0 {name=CWDRAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l81 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 1000 190 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MRAIL1N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l83 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1180 160 0 0 {name=l84 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 1220 190 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MRAIL1P
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 10 0 1 {name=l87 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1180 40 0 0 {name=l88 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 1220 70 0 1 {name=l89 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1220 40 0 1 {name=l90 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CKRAILLOW
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l91 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1200 -70 0 1 {name=l92 sig_type=std_logic lab=RAILLOW}
T {RAILLOW starts at the rail} 1240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MRAIL2N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l93 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 1380 160 0 0 {name=l94 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1420 190 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MRAIL2P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 10 0 1 {name=l97 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1380 40 0 0 {name=l98 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1420 70 0 1 {name=l99 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 1420 40 0 1 {name=l100 sig_type=std_logic lab=VRAIL}
T {------------------------------------------------------------
Brown-out path
------------------------------------------------------------} 1800 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1860 0 0 0 {name=RMEM
w=0.5e-6
l=4706u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1860 -30 0 1 {name=l_RMEM_a sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1860 30 0 1 {name=l_RMEM_b sig_type=std_logic lab=MEM}
T {2.4 Mohm rppd} 1900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 160 0 0 {name=CMEM
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1860 130 0 1 {name=l_CMEM_a sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1860 190 0 1 {name=l_CMEM_b sig_type=std_logic lab=VSS}
T {MEM trails the rail by 2.4 us. The rppd arm keeps that time constant
within 10% over corners, because a slow dip to 0.65 V (about 0.1 V of
lag) must not trip while a 0.35 V drop in 0.5 us (about 0.3 V) must.} 1900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MBO
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 1 {name=l_MBO_d sig_type=std_logic lab=MEM}
C {lab_pin.sym} 2180 0 0 0 {name=l_MBO_g sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2220 30 0 1 {name=l_MBO_s sig_type=std_logic lab=BROWN}
C {lab_pin.sym} 2220 0 0 1 {name=l_MBO_b sig_type=std_logic lab=MEM}
T {wide, L = 0.3u limits the ff_hot leakage} 2260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MBOLD
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 130 0 1 {name=l_MBOLD_d sig_type=std_logic lab=BROWN}
C {lab_pin.sym} 2180 160 0 0 {name=l_MBOLD_g sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2220 190 0 1 {name=l_MBOLD_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 160 0 1 {name=l_MBOLD_b sig_type=std_logic lab=VSS}
T {Gate on the rail, so the load weakens as the rail falls and
holds BROWN low against the MBO leakage at 0.80 V.} 2260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MBOK
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 130 0 1 {name=l_MBOK_d sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 2580 160 0 0 {name=l_MBOK_g sig_type=std_logic lab=BROWN}
C {lab_pin.sym} 2620 190 0 1 {name=l_MBOK_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 160 0 1 {name=l_MBOK_b sig_type=std_logic lab=VSS}
T {Pulls RAILOK only. A pull-down on DRAIL leaked enough at ff_hot
to move the re-arm level by 70 mV.} 2660 180 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Low-rail reset
------------------------------------------------------------} 1800 300 0 0 0.3 0.3 {}
T {At ss_cold the detector runs on femtoamps near the re-arm level and
lagged a slow falling rail by 50 mV. Two stacked thresholds against
RBOR let BOR rise below about 0.52 V at ss_cold but only below 0.35 V
at tt, so this path clears DRAIL at the slow corner alone.} 1800 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1860 450 0 0 {name=RBOR
w=0.5e-6
l=50000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1860 420 0 1 {name=l_RBOR_a sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1860 480 0 1 {name=l_RBOR_b sig_type=std_logic lab=BOR}
T {147.8 Mohm, about 6 nA at tt} 1900 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MBOR
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 420 0 1 {name=l_MBOR_d sig_type=std_logic lab=BOR}
C {lab_pin.sym} 2180 450 0 0 {name=l_MBOR_g sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2220 480 0 1 {name=l_MBOR_s sig_type=std_logic lab=BORS}
C {lab_pin.sym} 2220 450 0 1 {name=l_MBOR_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 610 0 0 {name=MBORD
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 580 0 1 {name=l_MBORD_d sig_type=std_logic lab=BORS}
C {lab_pin.sym} 2180 610 0 0 {name=l_MBORD_g sig_type=std_logic lab=BORS}
C {lab_pin.sym} 2220 640 0 1 {name=l_MBORD_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 610 0 1 {name=l_MBORD_b sig_type=std_logic lab=VSS}
T {narrow and long, sets the level} 2260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=MBORINVP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 420 0 1 {name=l_MBORINVP_s sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2580 450 0 0 {name=l_MBORINVP_g sig_type=std_logic lab=BOR}
C {lab_pin.sym} 2620 480 0 1 {name=l_MBORINVP_d sig_type=std_logic lab=BORINV}
C {lab_pin.sym} 2620 450 0 1 {name=l_MBORINVP_b sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 610 0 0 {name=MBORINVN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 580 0 1 {name=l_MBORINVN_d sig_type=std_logic lab=BORINV}
C {lab_pin.sym} 2580 610 0 0 {name=l_MBORINVN_g sig_type=std_logic lab=BOR}
C {lab_pin.sym} 2620 640 0 1 {name=l_MBORINVN_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 610 0 1 {name=l_MBORINVN_b sig_type=std_logic lab=VSS}
T {long, so BOR at 0.2 V reads low} 2660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 450 0 0 {name=MBORBUFP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 420 0 1 {name=l_MBORBUFP_s sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2880 450 0 0 {name=l_MBORBUFP_g sig_type=std_logic lab=BORINV}
C {lab_pin.sym} 2920 480 0 1 {name=l_MBORBUFP_d sig_type=std_logic lab=BORBUF}
C {lab_pin.sym} 2920 450 0 1 {name=l_MBORBUFP_b sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 610 0 0 {name=MBORBUFN
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 580 0 1 {name=l_MBORBUFN_d sig_type=std_logic lab=BORBUF}
C {lab_pin.sym} 2880 610 0 0 {name=l_MBORBUFN_g sig_type=std_logic lab=BORINV}
C {lab_pin.sym} 2920 640 0 1 {name=l_MBORBUFN_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 610 0 1 {name=l_MBORBUFN_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 610 0 0 {name=MRESET
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 580 0 1 {name=l_MRESET_d sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 3180 610 0 0 {name=l_MRESET_g sig_type=std_logic lab=BORBUF}
C {lab_pin.sym} 3220 640 0 1 {name=l_MRESET_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 610 0 1 {name=l_MRESET_b sig_type=std_logic lab=VSS}
T {The gate is driven to VSS by a full inverter. A gate on BOR itself
sat 0.1 to 0.3 V above VSS and held DRAIL low at tt. The off-state
leakage still lifts the ff_hot levels by about 20 mV.} 3260 630 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Release latch and hold switch
------------------------------------------------------------} 0 850 0 0 0.3 0.3 {}
T {hold = not(RAILOK and (REF_OK or released)). A low RAILOK
always wins, so the latch powers up holding.} 600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=MLATN1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l101 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 180 1020 0 0 {name=l102 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 220 1050 0 1 {name=l103 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 220 1020 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=MLATN2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1150 0 1 {name=l105 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 180 1180 0 0 {name=l106 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 220 1210 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1180 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1180 0 0 {name=MLATN3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1150 0 1 {name=l109 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 480 1180 0 0 {name=l110 sig_type=std_logic lab=released}
C {lab_pin.sym} 520 1210 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1180 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1020 0 0 {name=MLATP1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 990 0 1 {name=l113 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 480 1020 0 0 {name=l114 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 520 1050 0 1 {name=l115 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 520 1020 0 1 {name=l116 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1020 0 0 {name=MLATP2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 990 0 1 {name=l117 sig_type=std_logic lab=LATY}
C {lab_pin.sym} 780 1020 0 0 {name=l118 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 820 1050 0 1 {name=l119 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 1020 0 1 {name=l120 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1180 0 0 {name=MLATP3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1150 0 1 {name=l121 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 780 1180 0 0 {name=l122 sig_type=std_logic lab=released}
C {lab_pin.sym} 820 1210 0 1 {name=l123 sig_type=std_logic lab=LATY}
C {lab_pin.sym} 820 1180 0 1 {name=l124 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/cap_cmim.sym} 950 1100 0 0 {name=CKHOLD
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 950 1070 0 1 {name=l125 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 950 1130 0 1 {name=l126 sig_type=std_logic lab=HOLD}
T {hold starts at the rail} 990 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MLAT4N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1150 0 1 {name=l127 sig_type=std_logic lab=released}
C {lab_pin.sym} 1080 1180 0 0 {name=l128 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1120 1210 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1180 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1020 0 0 {name=MLAT4P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 990 0 1 {name=l131 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1080 1020 0 0 {name=l132 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1120 1050 0 1 {name=l133 sig_type=std_logic lab=released}
C {lab_pin.sym} 1120 1020 0 1 {name=l134 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MHOLD
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1070 0 1 {name=l135 sig_type=std_logic lab=VG_REG}
C {lab_pin.sym} 1380 1100 0 0 {name=l136 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 1130 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1100 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {MHOLD must sink the amplifier's output source
at the re-arm level and ss_cold, so it is 8u wide.} 1460 1120 0 0 0.2 0.2 {}
