v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
error_amp.sch  two-stage Miller error amplifier with slew boost
============================================================} -200 -1100 0 0 0.4 0.4 {}
C {ipin.sym} -160 -960 0 0 {name=p_VFB lab=VFB}
C {ipin.sym} -160 -930 0 0 {name=p_VREF lab=VREF}
C {opin.sym} -160 -900 0 0 {name=p_VOUT lab=VOUT}
C {ipin.sym} -160 -870 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} -160 -840 0 0 {name=p_VRAIL lab=VRAIL}
C {iopin.sym} -160 -810 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -160 -780 0 0 {name=p_HOLD lab=HOLD}
T {------------------------------------------------------------
Input pair
------------------------------------------------------------} 0 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -560 0 0 {name=MNINPLUS
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -590 0 1 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -560 0 0 {name=l2 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 60 -530 0 1 {name=l3 sig_type=std_logic lab=SP}
C {lab_pin.sym} 60 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=MNINMINUS
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -590 0 1 {name=l5 sig_type=std_logic lab=DM}
C {lab_pin.sym} 280 -560 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -530 0 1 {name=l7 sig_type=std_logic lab=SM}
C {lab_pin.sym} 320 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {8u/2u: weak inversion at 0.1 uA each, room for a
common-centroid layout} 100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -400 0 0 {name=MNTAIL
l=4u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -430 0 1 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 -400 0 0 {name=l10 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 60 -370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MNTAILB
l=4u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=SM}
C {lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {two NBIAS units per side} 100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 -480 0 0 {name=RDEG
w=0.5e-6
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 560 -510 0 1 {name=l17 sig_type=std_logic lab=SP}
C {lab_pin.sym} 560 -450 0 1 {name=l18 sig_type=std_logic lab=SM}
T {about 0.84 Mohm between the split tails. Above the zero the
gain is then near 2 RNULL / RDEG} 600 -500 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Diode loads and mirrors
------------------------------------------------------------} 900 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -860 0 0 {name=MPDIODEPT
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -890 0 1 {name=l19 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 920 -860 0 0 {name=l20 sig_type=std_logic lab=DP}
C {lab_pin.sym} 960 -830 0 1 {name=l21 sig_type=std_logic lab=DPX}
C {lab_pin.sym} 960 -860 0 1 {name=l22 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -760 0 0 {name=MPDIODEPB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -790 0 1 {name=l23 sig_type=std_logic lab=DPX}
C {lab_pin.sym} 920 -760 0 0 {name=l24 sig_type=std_logic lab=DP}
C {lab_pin.sym} 960 -730 0 1 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} 960 -760 0 1 {name=l26 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -860 0 0 {name=MPDIODEMT
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -890 0 1 {name=l27 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1180 -860 0 0 {name=l28 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1220 -830 0 1 {name=l29 sig_type=std_logic lab=DMX}
C {lab_pin.sym} 1220 -860 0 1 {name=l30 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=MPDIODEMB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -790 0 1 {name=l31 sig_type=std_logic lab=DMX}
C {lab_pin.sym} 1180 -760 0 0 {name=l32 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1220 -730 0 1 {name=l33 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1220 -760 0 1 {name=l34 sig_type=std_logic lab=VRAIL}
T {small self-cascode diodes on both drains give the pair equal VDS, which
keeps it saturated at 0.76 V. Larger ones lower the mirror poles and cost
loop margin at the strongest plant} 940 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -860 0 0 {name=MPMIRPT
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -890 0 1 {name=l35 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1480 -860 0 0 {name=l36 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1520 -830 0 1 {name=l37 sig_type=std_logic lab=MPX}
C {lab_pin.sym} 1520 -860 0 1 {name=l38 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -760 0 0 {name=MPMIRPB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -790 0 1 {name=l39 sig_type=std_logic lab=MPX}
C {lab_pin.sym} 1480 -760 0 0 {name=l40 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1520 -730 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -760 0 1 {name=l42 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -860 0 0 {name=MPMIRMT
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -890 0 1 {name=l43 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1740 -860 0 0 {name=l44 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1780 -830 0 1 {name=l45 sig_type=std_logic lab=MMX}
C {lab_pin.sym} 1780 -860 0 1 {name=l46 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -760 0 0 {name=MPMIRMB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -790 0 1 {name=l47 sig_type=std_logic lab=MMX}
C {lab_pin.sym} 1740 -760 0 0 {name=l48 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1780 -730 0 1 {name=l49 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1780 -760 0 1 {name=l50 sig_type=std_logic lab=VRAIL}
T {2:1 mirrors: the first stage sinks or sources twice the tail} 1500 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -460 0 0 {name=MNDIODET
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -490 0 1 {name=l51 sig_type=std_logic lab=XX}
C {lab_pin.sym} 1480 -460 0 0 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -460 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -560 0 0 {name=MNDIODEB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -590 0 1 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 -560 0 0 {name=l56 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l57 sig_type=std_logic lab=XX}
C {lab_pin.sym} 1520 -560 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -460 0 0 {name=MNMIRT
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -490 0 1 {name=l59 sig_type=std_logic lab=MX}
C {lab_pin.sym} 1740 -460 0 0 {name=l60 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 -430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -460 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -560 0 0 {name=MNMIRB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -590 0 1 {name=l63 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1740 -560 0 0 {name=l64 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 -530 0 1 {name=l65 sig_type=std_logic lab=MX}
C {lab_pin.sym} 1780 -560 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {self-cascode mirror, upper device 16 times the lower: sets the
gain at OUT1 with about 0.1 V of headroom} 1500 -380 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Output stage
------------------------------------------------------------} 2200 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -760 0 0 {name=MPSRC
l=4u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -790 0 1 {name=l67 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2220 -760 0 0 {name=l68 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2260 -730 0 1 {name=l69 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2260 -760 0 1 {name=l70 sig_type=std_logic lab=VRAIL}
T {20 MPBIAS units, about 1 uA at tt} 2300 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -560 0 0 {name=MNOUT
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -590 0 1 {name=l71 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2220 -560 0 0 {name=l72 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2260 -530 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -560 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {NMOS output, so VOUT does not follow the rail. 2u/2u holds OUT1 high enough
at ff_hot for the mirror above it (4u/1u gave 52 dB there)} 2300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -760 0 0 {name=MPBIAS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2560 -790 0 1 {name=l75 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2520 -760 0 0 {name=l76 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2560 -730 0 1 {name=l77 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2560 -760 0 1 {name=l78 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -560 0 0 {name=MNPBIAS
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2560 -590 0 1 {name=l79 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2520 -560 0 0 {name=l80 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2560 -530 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -560 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {one NBIAS unit} 2580 -580 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Compensation
------------------------------------------------------------} 2900 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2940 -760 0 0 {name=CMILLER
model=cap_cmim
w=56u
l=56u
m=1
spiceprefix=X}
C {lab_pin.sym} 2940 -790 0 1 {name=l83 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2940 -730 0 1 {name=l84 sig_type=std_logic lab=ZERO}
T {about 4.7 pF} 2980 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 -560 0 0 {name=RNULL
w=0.5e-6
l=382u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2940 -590 0 1 {name=l85 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 2940 -530 0 1 {name=l86 sig_type=std_logic lab=ZNULL}
C {sg13g2_pr/rhigh.sym} 2940 -420 0 0 {name=RNULLH
w=0.5e-6
l=60u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2940 -450 0 1 {name=l200 sig_type=std_logic lab=ZNULL}
C {lab_pin.sym} 2940 -390 0 1 {name=l201 sig_type=std_logic lab=VOUT}
T {about 0.39 Mohm at tt, zero near 87 kHz. Half is rppd, so the
gain above the zero rises at ff_hot, where the plant is weakest,
and falls at ss_cold, where it is strongest. All rppd left
47.7 degrees at ff_hot, 0 dBm and 10 uA} 2980 -580 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Wire load
------------------------------------------------------------} 3500 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3540 -760 0 0 {name=CWOUT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3540 -790 0 1 {name=l87 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 3540 -730 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3540 -620 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3540 -650 0 1 {name=l89 sig_type=std_logic lab=SP}
C {lab_pin.sym} 3540 -590 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3540 -480 0 0 {name=CWTAILB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3540 -510 0 1 {name=l91 sig_type=std_logic lab=SM}
C {lab_pin.sym} 3540 -450 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3540 -340 0 0 {name=CWVOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3540 -370 0 1 {name=l93 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 3540 -310 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {VOUT runs to the shunt array} 3580 -360 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Slew boost
------------------------------------------------------------} 0 0 0 0 0.3 0.3 {}
T {pair current copies} 0 160 0 0 0.2 0.2 {}
T {Copies run at half the diode current. Their 0.5u/0.25u drain-side devices
keep the load on DP and DM small. With 1u/0.5u the loop lost 4 degrees of
phase margin at 0 dBm and 10 uA} 0 660 0 0 0.2 0.2 {}
T {rise boost} 700 160 0 0 0.2 0.2 {}
T {Each sink takes 2/3 of its pair copy against the whole other side, so both
boosts start at a 3:2 split of the pair. Equal splits hold RISE and FALL at
one idle level, and the idle leakage of MPPUSH and MPPULL then cancels at
OUT1. With the rise at 4:3 and the fall at 2:1, the push leaked 9 nA more
and gave -3.5 mV of offset at ff_hot. Both at 4:3 leaked 16 nA each and cost
7 degrees of loop phase margin there. A rise threshold of 2:1 let the
start-up rail ring back above the window at tt} 700 780 0 0 0.2 0.2 {}
T {The rise boost enters X and reaches OUT1 through the NMOS mirror. An NMOS
pull-down on OUT1 idles 30 mV above VSS and leaked 0.1 uA at ff_hot, which
gave 27 mV of offset} 1300 340 0 0 0.2 0.2 {}
T {0.3u/0.8u keeps RISE and FALL light, so a boost is on within 0.3 us.
Idle leakage of the pushes still adds to the first-stage gm at ff_hot} 1050 100 0 0 0.2 0.2 {}
T {helps MPSRC while VOUT rises. MPSRC
alone held the rise near 100 mV/us at ss_cold} 1640 200 0 0 0.2 0.2 {}
T {fall boost} 2200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 240 0 0 {name=MPCOPYMT
l=1u
w=0.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 210 0 1 {name=l95 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 20 240 0 0 {name=l96 sig_type=std_logic lab=DM}
C {lab_pin.sym} 60 270 0 1 {name=l97 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 60 240 0 1 {name=l98 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 340 0 0 {name=MPCOPYMB
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 310 0 1 {name=l99 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 20 340 0 0 {name=l100 sig_type=std_logic lab=DM}
C {lab_pin.sym} 60 370 0 1 {name=l101 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 60 340 0 1 {name=l102 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 480 0 0 {name=MNCOPYMB
l=1u
w=1u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 450 0 1 {name=l103 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 20 480 0 0 {name=l104 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 60 510 0 1 {name=l105 sig_type=std_logic lab=DMCOPYX}
C {lab_pin.sym} 60 480 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 580 0 0 {name=MNCOPYMT
l=4u
w=0.25u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 550 0 1 {name=l107 sig_type=std_logic lab=DMCOPYX}
C {lab_pin.sym} 20 580 0 0 {name=l108 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 60 610 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 580 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MPCOPYPT
l=1u
w=0.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 210 0 1 {name=l111 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 280 240 0 0 {name=l112 sig_type=std_logic lab=DP}
C {lab_pin.sym} 320 270 0 1 {name=l113 sig_type=std_logic lab=CPX}
C {lab_pin.sym} 320 240 0 1 {name=l114 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MPCOPYPB
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 310 0 1 {name=l115 sig_type=std_logic lab=CPX}
C {lab_pin.sym} 280 340 0 0 {name=l116 sig_type=std_logic lab=DP}
C {lab_pin.sym} 320 370 0 1 {name=l117 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 320 340 0 1 {name=l118 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MNCOPYPB
l=1u
w=1u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 450 0 1 {name=l119 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 280 480 0 0 {name=l120 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 320 510 0 1 {name=l121 sig_type=std_logic lab=DPCOPYX}
C {lab_pin.sym} 320 480 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=MNCOPYPT
l=4u
w=0.25u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 1 {name=l123 sig_type=std_logic lab=DPCOPYX}
C {lab_pin.sym} 280 580 0 0 {name=l124 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 320 610 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 580 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MPRISET
l=1u
w=0.25u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 210 0 1 {name=l127 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 680 240 0 0 {name=l128 sig_type=std_logic lab=DM}
C {lab_pin.sym} 720 270 0 1 {name=l129 sig_type=std_logic lab=RISEPX}
C {lab_pin.sym} 720 240 0 1 {name=l130 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=MPRISEB
l=0.25u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 310 0 1 {name=l131 sig_type=std_logic lab=RISEPX}
C {lab_pin.sym} 680 340 0 0 {name=l132 sig_type=std_logic lab=DM}
C {lab_pin.sym} 720 370 0 1 {name=l133 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 720 340 0 1 {name=l134 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MNRISEB
l=1u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 450 0 1 {name=l135 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 680 480 0 0 {name=l136 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 720 510 0 1 {name=l137 sig_type=std_logic lab=RISENX}
C {lab_pin.sym} 720 480 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=MNRISET
l=4u
w=0.25u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 550 0 1 {name=l139 sig_type=std_logic lab=RISENX}
C {lab_pin.sym} 680 580 0 0 {name=l140 sig_type=std_logic lab=DPCOPY}
C {lab_pin.sym} 720 610 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 580 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MPRISEDIO
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 1 {name=l143 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 980 240 0 0 {name=l144 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 1020 270 0 1 {name=l145 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 1020 240 0 1 {name=l146 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=MPPUSH
l=0.8u
w=0.3u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 210 0 1 {name=l147 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1280 240 0 0 {name=l148 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 1320 270 0 1 {name=l149 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 240 0 1 {name=l150 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MPLIFT
l=0.8u
w=0.3u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 210 0 1 {name=l151 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1580 240 0 0 {name=l152 sig_type=std_logic lab=RISE}
C {lab_pin.sym} 1620 270 0 1 {name=l153 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 240 0 1 {name=l154 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 240 0 0 {name=MPFALLT
l=1u
w=0.25u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 210 0 1 {name=l155 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2180 240 0 0 {name=l156 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2220 270 0 1 {name=l157 sig_type=std_logic lab=FALLPX}
C {lab_pin.sym} 2220 240 0 1 {name=l158 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 340 0 0 {name=MPFALLB
l=0.25u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 310 0 1 {name=l159 sig_type=std_logic lab=FALLPX}
C {lab_pin.sym} 2180 340 0 0 {name=l160 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2220 370 0 1 {name=l161 sig_type=std_logic lab=FALL}
C {lab_pin.sym} 2220 340 0 1 {name=l162 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MNFALLB
l=1u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 450 0 1 {name=l163 sig_type=std_logic lab=FALL}
C {lab_pin.sym} 2180 480 0 0 {name=l164 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 2220 510 0 1 {name=l165 sig_type=std_logic lab=FALLNX}
C {lab_pin.sym} 2220 480 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 580 0 0 {name=MNFALLT
l=4u
w=0.25u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 550 0 1 {name=l167 sig_type=std_logic lab=FALLNX}
C {lab_pin.sym} 2180 580 0 0 {name=l168 sig_type=std_logic lab=DMCOPY}
C {lab_pin.sym} 2220 610 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 580 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 240 0 0 {name=MPFALLDIO
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 210 0 1 {name=l171 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2480 240 0 0 {name=l172 sig_type=std_logic lab=FALL}
C {lab_pin.sym} 2520 270 0 1 {name=l173 sig_type=std_logic lab=FALL}
C {lab_pin.sym} 2520 240 0 1 {name=l174 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MPPULL
l=0.8u
w=0.3u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 210 0 1 {name=l175 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 2780 240 0 0 {name=l176 sig_type=std_logic lab=FALL}
C {lab_pin.sym} 2820 270 0 1 {name=l177 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2820 240 0 1 {name=l178 sig_type=std_logic lab=VRAIL}
