v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
startup_clamp.sch  start-up hold and overvoltage clamp
============================================================} -200 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -160 -860 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -830 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -160 -800 0 0 {name=p_REF_OK lab=REF_OK}
C {opin.sym} -160 -770 0 0 {name=p_VG_REG lab=VG_REG}
C {opin.sym} -160 -740 0 0 {name=p_VG_OV lab=VG_OV}
T {------------------------------------------------------------
Overvoltage trip, rail alone
------------------------------------------------------------} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 60 -600 0 0 {name=RTOPOV
w=0.5e-6
l=5509.74u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -630 0 1 {name=l1 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 60 -570 0 1 {name=l2 sig_type=std_logic lab=TAPOV}
T {16.29 Mohm} 100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 -440 0 0 {name=RBOTOV
w=0.5e-6
l=4612u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -470 0 1 {name=l3 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 60 -410 0 1 {name=l4 sig_type=std_logic lab=BOTOV}
T {13.64 Mohm} 100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -280 0 0 {name=RBOTOVP
w=0.5e-6
l=382u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -310 0 1 {name=l5 sig_type=std_logic lab=BOTOV}
C {lab_pin.sym} 60 -250 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {0.19 Mohm rppd} 100 -300 0 0 0.2 0.2 {}
T {The rppd part raises the trip at ff_hot,
where rhigh falls to 0.65 of typical.} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CTOPOV
model=cap_cmim
w=15.4u
l=15.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l7 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 300 -570 0 1 {name=l8 sig_type=std_logic lab=TAPOV}
T {No capacitor below the tap: the rhigh end
capacitance (about 0.25 pF per end) and the
NMOS gate already form the lower arm. 15.4u
equals the resistive ratio within 2 mV at 1.0 V
on a 2.5 V/us ramp, tt. A lagging tap trips early.} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=MSENSEN
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -470 0 1 {name=l9 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 680 -440 0 0 {name=l10 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -410 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -440 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MSENSEP
l=8u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -590 0 1 {name=l13 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 680 -560 0 0 {name=l14 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -530 0 1 {name=l15 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 -560 0 1 {name=l16 sig_type=std_logic lab=VRAIL}
T {Both gates share the tap, so the trip is set by
|Vtp| - Vtn over (1 - 2k). A tap error of 1 mV
moves the trip by about 20 mV.} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=MFBOV
l=8u
w=0.18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -750 0 1 {name=l17 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 680 -720 0 0 {name=l18 sig_type=std_logic lab=TAPOV}
C {lab_pin.sym} 720 -690 0 1 {name=l19 sig_type=std_logic lab=FBOV}
C {lab_pin.sym} 720 -720 0 1 {name=l20 sig_type=std_logic lab=VRAIL}
T {copy of MSENSEP at 1/5, hysteresis
and regeneration once OVN falls} 760 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -860 0 0 {name=MSWOV
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -890 0 1 {name=l21 sig_type=std_logic lab=FBOV}
C {lab_pin.sym} 680 -860 0 0 {name=l22 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 720 -830 0 1 {name=l23 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 -860 0 1 {name=l24 sig_type=std_logic lab=VRAIL}
T {L = 1u, leakage at ff_hot lowered the trip} 760 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -440 0 0 {name=CWDOV model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 1 {name=l25 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1000 -410 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=MOV1N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -470 0 1 {name=l27 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1180 -440 0 0 {name=l28 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1220 -410 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=MOV1P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -590 0 1 {name=l31 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1180 -560 0 0 {name=l32 sig_type=std_logic lab=DOV}
C {lab_pin.sym} 1220 -530 0 1 {name=l33 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1220 -560 0 1 {name=l34 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=CKOVN
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 1 {name=l35 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1200 -670 0 1 {name=l36 sig_type=std_logic lab=OVN}
T {OVN starts at the rail
from an all-zero start} 1240 -720 0 0 0.2 0.2 {}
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
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -590 0 1 {name=l41 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1580 -560 0 0 {name=l42 sig_type=std_logic lab=OVN}
C {lab_pin.sym} 1620 -530 0 1 {name=l43 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1620 -560 0 1 {name=l44 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=MBLEED
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -470 0 1 {name=l45 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1780 -440 0 0 {name=l46 sig_type=std_logic lab=VG_OV}
C {lab_pin.sym} 1820 -410 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -440 0 1 {name=l48 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 60 -30 0 1 {name=l49 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 60 30 0 1 {name=l50 sig_type=std_logic lab=TOPRAIL}
T {15.91 Mohm} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 160 0 0 {name=RTOPRAILP
w=0.5e-6
l=4669.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 130 0 1 {name=l51 sig_type=std_logic lab=TOPRAIL}
C {lab_pin.sym} 60 190 0 1 {name=l52 sig_type=std_logic lab=TAPRAIL}
T {2.38 Mohm rppd} 100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 320 0 0 {name=RMIDRAIL
w=0.5e-6
l=3363.50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 290 0 1 {name=l53 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 60 350 0 1 {name=l54 sig_type=std_logic lab=HYSRAIL}
T {9.94 Mohm} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 480 0 0 {name=RHYSRAIL
w=0.5e-6
l=119.25u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 450 0 1 {name=l55 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 60 510 0 1 {name=l56 sig_type=std_logic lab=HYSRAILP}
T {0.35 Mohm} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 640 0 0 {name=RHYSRAILP
w=0.5e-6
l=2772.09u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 610 0 1 {name=l57 sig_type=std_logic lab=HYSRAILP}
C {lab_pin.sym} 60 670 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1.41 Mohm rppd} 100 620 0 0 0.2 0.2 {}
T {rhigh rises 1.45 times at ss_cold and falls to 0.65 at ff_hot, rppd
moves under 10%. The rppd parts keep the ratio nearly equal at
every corner, so the capacitors compensate the tap at every corner.} 400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CTOPRAIL
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l59 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 300 30 0 1 {name=l60 sig_type=std_logic lab=TAPRAIL}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=CMIDRAIL
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l61 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 300 190 0 1 {name=l62 sig_type=std_logic lab=HYSRAIL}
C {sg13g2_pr/cap_cmim.sym} 300 320 0 0 {name=CHYSRAIL
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l63 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 300 350 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Each arm carries a capacitor in inverse ratio to its
resistance, with the rhigh end capacitance counted,
so the tap follows the rail at any slope in both states.} -600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MHYSRAIL
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 450 0 1 {name=l65 sig_type=std_logic lab=HYSRAIL}
C {lab_pin.sym} 280 480 0 0 {name=l66 sig_type=std_logic lab=released}
C {lab_pin.sym} 320 510 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Shorting the lower arm once released moves the
level from release to re-arm.} 360 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MRAILN
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 130 0 1 {name=l69 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 680 160 0 0 {name=l70 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 720 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=MRAILP
l=40u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 10 0 1 {name=l73 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 680 40 0 0 {name=l74 sig_type=std_logic lab=TAPRAIL}
C {lab_pin.sym} 720 70 0 1 {name=l75 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 40 0 1 {name=l76 sig_type=std_logic lab=VRAIL}
T {L = 40u keeps both devices clear of short-channel
threshold shifts at ss_cold.} 760 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=MRESET
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 250 0 1 {name=l77 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 880 280 0 0 {name=l78 sig_type=std_logic lab=BOR}
C {lab_pin.sym} 920 310 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 280 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {brown-out clears the detector. L = 1u,
its leakage against the 40u devices moved the levels} 960 300 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1220 10 0 1 {name=l87 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1180 40 0 0 {name=l88 sig_type=std_logic lab=DRAIL}
C {lab_pin.sym} 1220 70 0 1 {name=l89 sig_type=std_logic lab=VRAIL}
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
C {lab_pin.sym} 1420 10 0 1 {name=l97 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 1380 40 0 0 {name=l98 sig_type=std_logic lab=RAILLOW}
C {lab_pin.sym} 1420 70 0 1 {name=l99 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 40 0 1 {name=l100 sig_type=std_logic lab=VRAIL}
T {------------------------------------------------------------
Brown-out reset
------------------------------------------------------------} 1700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=RBOR
w=0.5e-6
l=3700u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1760 -30 0 1 {name=l101 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1760 30 0 1 {name=l102 sig_type=std_logic lab=BOR}
T {10.9 Mohm} 1800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=MBOR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 130 0 1 {name=l103 sig_type=std_logic lab=BOR}
C {lab_pin.sym} 1880 160 0 0 {name=l104 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1920 190 0 1 {name=l105 sig_type=std_logic lab=BORS}
C {lab_pin.sym} 1920 160 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MBORD
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 290 0 1 {name=l107 sig_type=std_logic lab=BORS}
C {lab_pin.sym} 1880 320 0 0 {name=l108 sig_type=std_logic lab=BORS}
C {lab_pin.sym} 1920 350 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 320 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {Two stacked thresholds against rhigh. The detector taps
run in femtoamps at 0.45 V and -40 C, so this path
clears DRAIL in a fast brown-out. It sits below the
re-arm level at tt and ff_hot.} 2000 100 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Release latch and hold switch
------------------------------------------------------------} 0 750 0 0 0.3 0.3 {}
T {hold = not(RAILOK and (REF_OK or released)). A low RAILOK
always wins, so the latch powers up holding.} 600 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MLATN1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 890 0 1 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 920 0 0 {name=l112 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 220 950 0 1 {name=l113 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 220 920 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=MLATN2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1050 0 1 {name=l115 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 180 1080 0 0 {name=l116 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 220 1110 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1080 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1080 0 0 {name=MLATN3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1050 0 1 {name=l119 sig_type=std_logic lab=LATX}
C {lab_pin.sym} 480 1080 0 0 {name=l120 sig_type=std_logic lab=released}
C {lab_pin.sym} 520 1110 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1080 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 920 0 0 {name=MLATP1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 890 0 1 {name=l123 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 920 0 0 {name=l124 sig_type=std_logic lab=RAILOK}
C {lab_pin.sym} 520 950 0 1 {name=l125 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 520 920 0 1 {name=l126 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 920 0 0 {name=MLATP2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 890 0 1 {name=l127 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 920 0 0 {name=l128 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 820 950 0 1 {name=l129 sig_type=std_logic lab=LATY}
C {lab_pin.sym} 820 920 0 1 {name=l130 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1080 0 0 {name=MLATP3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1050 0 1 {name=l131 sig_type=std_logic lab=LATY}
C {lab_pin.sym} 780 1080 0 0 {name=l132 sig_type=std_logic lab=released}
C {lab_pin.sym} 820 1110 0 1 {name=l133 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 820 1080 0 1 {name=l134 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/cap_cmim.sym} 950 1000 0 0 {name=CKHOLD
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 950 970 0 1 {name=l135 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 950 1030 0 1 {name=l136 sig_type=std_logic lab=hold}
T {hold starts at the rail} 990 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1080 0 0 {name=MLAT4N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1050 0 1 {name=l137 sig_type=std_logic lab=released}
C {lab_pin.sym} 1080 1080 0 0 {name=l138 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 1110 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1080 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 920 0 0 {name=MLAT4P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 890 0 1 {name=l141 sig_type=std_logic lab=released}
C {lab_pin.sym} 1080 920 0 0 {name=l142 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 950 0 1 {name=l143 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1120 920 0 1 {name=l144 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MHOLD
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 970 0 1 {name=l145 sig_type=std_logic lab=VG_REG}
C {lab_pin.sym} 1380 1000 0 0 {name=l146 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 1030 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MHOLD must sink the amplifier's output source
at the re-arm level and ss_cold, so it is 8u wide.} 1460 1020 0 0 0.2 0.2 {}
