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
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -700 0 0 {name=MPCELL1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -730 0 1 {name=l101 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 720 -700 0 0 {name=l102 sig_type=std_logic lab=PG}
C {lab_pin.sym} 760 -670 0 1 {name=l103 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 760 -700 0 1 {name=l104 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -700 0 0 {name=MPCELL2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -730 0 1 {name=l105 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1020 -700 0 0 {name=l106 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 -670 0 1 {name=l107 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1060 -700 0 1 {name=l108 sig_type=std_logic lab=VRAIL}
T {one mirror unit a cell} 800 -640 0 0 0.2 0.2 {}
T {Each cell adds a short-over-long threshold difference and a VT ln term from its size and current ratios.
The short devices are split in series, so a cell keeps its PTAT share with 20 um2 of gate.} 700 -600 0 0 0.2 0.2 {}
T {cell 2 long side: 3 x 12.62u/0.8u in series} 700 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -440 0 0 {name=MNLONGB0
l=0.8u
w=12.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -470 0 1 {name=l109 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 720 -440 0 0 {name=l110 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 760 -410 0 1 {name=l111 sig_type=std_logic lab=LONGB1}
C {lab_pin.sym} 760 -440 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -440 0 0 {name=MNLONGB1
l=0.8u
w=12.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -470 0 1 {name=l113 sig_type=std_logic lab=LONGB1}
C {lab_pin.sym} 840 -440 0 0 {name=l114 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 880 -410 0 1 {name=l115 sig_type=std_logic lab=LONGB2}
C {lab_pin.sym} 880 -440 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -440 0 0 {name=MNLONGB2
l=0.8u
w=12.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -470 0 1 {name=l117 sig_type=std_logic lab=LONGB2}
C {lab_pin.sym} 960 -440 0 0 {name=l118 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1000 -410 0 1 {name=l119 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1000 -440 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {cell 2 short side: 24 x 1.665u/0.13u in series, 5.2 um2; 48 x 3.33u took REF_OK 0.5 us later} 700 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -180 0 0 {name=MNSHORTB0
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -210 0 1 {name=l121 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 720 -180 0 0 {name=l122 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 760 -150 0 1 {name=l123 sig_type=std_logic lab=SHORTB1}
C {lab_pin.sym} 760 -180 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=MNSHORTB1
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -210 0 1 {name=l125 sig_type=std_logic lab=SHORTB1}
C {lab_pin.sym} 840 -180 0 0 {name=l126 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 880 -150 0 1 {name=l127 sig_type=std_logic lab=SHORTB2}
C {lab_pin.sym} 880 -180 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -180 0 0 {name=MNSHORTB2
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -210 0 1 {name=l129 sig_type=std_logic lab=SHORTB2}
C {lab_pin.sym} 960 -180 0 0 {name=l130 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1000 -150 0 1 {name=l131 sig_type=std_logic lab=SHORTB3}
C {lab_pin.sym} 1000 -180 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=MNSHORTB3
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -210 0 1 {name=l133 sig_type=std_logic lab=SHORTB3}
C {lab_pin.sym} 1080 -180 0 0 {name=l134 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1120 -150 0 1 {name=l135 sig_type=std_logic lab=SHORTB4}
C {lab_pin.sym} 1120 -180 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=MNSHORTB4
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -210 0 1 {name=l137 sig_type=std_logic lab=SHORTB4}
C {lab_pin.sym} 1200 -180 0 0 {name=l138 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1240 -150 0 1 {name=l139 sig_type=std_logic lab=SHORTB5}
C {lab_pin.sym} 1240 -180 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -180 0 0 {name=MNSHORTB5
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -210 0 1 {name=l141 sig_type=std_logic lab=SHORTB5}
C {lab_pin.sym} 1320 -180 0 0 {name=l142 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1360 -150 0 1 {name=l143 sig_type=std_logic lab=SHORTB6}
C {lab_pin.sym} 1360 -180 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -180 0 0 {name=MNSHORTB6
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -210 0 1 {name=l145 sig_type=std_logic lab=SHORTB6}
C {lab_pin.sym} 1440 -180 0 0 {name=l146 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1480 -150 0 1 {name=l147 sig_type=std_logic lab=SHORTB7}
C {lab_pin.sym} 1480 -180 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -180 0 0 {name=MNSHORTB7
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -210 0 1 {name=l149 sig_type=std_logic lab=SHORTB7}
C {lab_pin.sym} 1560 -180 0 0 {name=l150 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1600 -150 0 1 {name=l151 sig_type=std_logic lab=SHORTB8}
C {lab_pin.sym} 1600 -180 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 0 {name=MNSHORTB8
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -70 0 1 {name=l153 sig_type=std_logic lab=SHORTB8}
C {lab_pin.sym} 720 -40 0 0 {name=l154 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 760 -10 0 1 {name=l155 sig_type=std_logic lab=SHORTB9}
C {lab_pin.sym} 760 -40 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -40 0 0 {name=MNSHORTB9
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -70 0 1 {name=l157 sig_type=std_logic lab=SHORTB9}
C {lab_pin.sym} 840 -40 0 0 {name=l158 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 880 -10 0 1 {name=l159 sig_type=std_logic lab=SHORTB10}
C {lab_pin.sym} 880 -40 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -40 0 0 {name=MNSHORTB10
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -70 0 1 {name=l161 sig_type=std_logic lab=SHORTB10}
C {lab_pin.sym} 960 -40 0 0 {name=l162 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1000 -10 0 1 {name=l163 sig_type=std_logic lab=SHORTB11}
C {lab_pin.sym} 1000 -40 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=MNSHORTB11
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -70 0 1 {name=l165 sig_type=std_logic lab=SHORTB11}
C {lab_pin.sym} 1080 -40 0 0 {name=l166 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1120 -10 0 1 {name=l167 sig_type=std_logic lab=SHORTB12}
C {lab_pin.sym} 1120 -40 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -40 0 0 {name=MNSHORTB12
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -70 0 1 {name=l169 sig_type=std_logic lab=SHORTB12}
C {lab_pin.sym} 1200 -40 0 0 {name=l170 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1240 -10 0 1 {name=l171 sig_type=std_logic lab=SHORTB13}
C {lab_pin.sym} 1240 -40 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -40 0 0 {name=MNSHORTB13
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -70 0 1 {name=l173 sig_type=std_logic lab=SHORTB13}
C {lab_pin.sym} 1320 -40 0 0 {name=l174 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1360 -10 0 1 {name=l175 sig_type=std_logic lab=SHORTB14}
C {lab_pin.sym} 1360 -40 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -40 0 0 {name=MNSHORTB14
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -70 0 1 {name=l177 sig_type=std_logic lab=SHORTB14}
C {lab_pin.sym} 1440 -40 0 0 {name=l178 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1480 -10 0 1 {name=l179 sig_type=std_logic lab=SHORTB15}
C {lab_pin.sym} 1480 -40 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -40 0 0 {name=MNSHORTB15
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -70 0 1 {name=l181 sig_type=std_logic lab=SHORTB15}
C {lab_pin.sym} 1560 -40 0 0 {name=l182 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1600 -10 0 1 {name=l183 sig_type=std_logic lab=SHORTB16}
C {lab_pin.sym} 1600 -40 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MNSHORTB16
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 70 0 1 {name=l185 sig_type=std_logic lab=SHORTB16}
C {lab_pin.sym} 720 100 0 0 {name=l186 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 760 130 0 1 {name=l187 sig_type=std_logic lab=SHORTB17}
C {lab_pin.sym} 760 100 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=MNSHORTB17
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 70 0 1 {name=l189 sig_type=std_logic lab=SHORTB17}
C {lab_pin.sym} 840 100 0 0 {name=l190 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 880 130 0 1 {name=l191 sig_type=std_logic lab=SHORTB18}
C {lab_pin.sym} 880 100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MNSHORTB18
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l193 sig_type=std_logic lab=SHORTB18}
C {lab_pin.sym} 960 100 0 0 {name=l194 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1000 130 0 1 {name=l195 sig_type=std_logic lab=SHORTB19}
C {lab_pin.sym} 1000 100 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNSHORTB19
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 70 0 1 {name=l197 sig_type=std_logic lab=SHORTB19}
C {lab_pin.sym} 1080 100 0 0 {name=l198 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1120 130 0 1 {name=l199 sig_type=std_logic lab=SHORTB20}
C {lab_pin.sym} 1120 100 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=MNSHORTB20
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 70 0 1 {name=l201 sig_type=std_logic lab=SHORTB20}
C {lab_pin.sym} 1200 100 0 0 {name=l202 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1240 130 0 1 {name=l203 sig_type=std_logic lab=SHORTB21}
C {lab_pin.sym} 1240 100 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=MNSHORTB21
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 70 0 1 {name=l205 sig_type=std_logic lab=SHORTB21}
C {lab_pin.sym} 1320 100 0 0 {name=l206 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1360 130 0 1 {name=l207 sig_type=std_logic lab=SHORTB22}
C {lab_pin.sym} 1360 100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MNSHORTB22
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 70 0 1 {name=l209 sig_type=std_logic lab=SHORTB22}
C {lab_pin.sym} 1440 100 0 0 {name=l210 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1480 130 0 1 {name=l211 sig_type=std_logic lab=SHORTB23}
C {lab_pin.sym} 1480 100 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=MNSHORTB23
l=0.13u
w=1.665u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 70 0 1 {name=l213 sig_type=std_logic lab=SHORTB23}
C {lab_pin.sym} 1560 100 0 0 {name=l214 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1600 130 0 1 {name=l215 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1600 100 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {cell 1 long side: 4 x 0.64u/7.9u in series, 20.2 um2, sets the drift} 700 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 780 0 0 {name=MNLONGA0
l=7.9u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 750 0 1 {name=l313 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 720 780 0 0 {name=l314 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 760 810 0 1 {name=l315 sig_type=std_logic lab=LONGA1}
C {lab_pin.sym} 760 780 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 780 0 0 {name=MNLONGA1
l=7.9u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 750 0 1 {name=l317 sig_type=std_logic lab=LONGA1}
C {lab_pin.sym} 840 780 0 0 {name=l318 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 880 810 0 1 {name=l319 sig_type=std_logic lab=LONGA2}
C {lab_pin.sym} 880 780 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 780 0 0 {name=MNLONGA2
l=7.9u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 750 0 1 {name=l321 sig_type=std_logic lab=LONGA2}
C {lab_pin.sym} 960 780 0 0 {name=l322 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1000 810 0 1 {name=l323 sig_type=std_logic lab=LONGA3}
C {lab_pin.sym} 1000 780 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MNLONGA3
l=7.9u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 750 0 1 {name=l325 sig_type=std_logic lab=LONGA3}
C {lab_pin.sym} 1080 780 0 0 {name=l326 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1120 810 0 1 {name=l327 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1120 780 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {cell 1 short side: 21 x 7.62u/0.13u in series, 20.8 um2, carries both units} 700 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1040 0 0 {name=MNSHORTA0
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1010 0 1 {name=l329 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 720 1040 0 0 {name=l330 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 760 1070 0 1 {name=l331 sig_type=std_logic lab=SHORTA1}
C {lab_pin.sym} 760 1040 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1040 0 0 {name=MNSHORTA1
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1010 0 1 {name=l333 sig_type=std_logic lab=SHORTA1}
C {lab_pin.sym} 840 1040 0 0 {name=l334 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 880 1070 0 1 {name=l335 sig_type=std_logic lab=SHORTA2}
C {lab_pin.sym} 880 1040 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1040 0 0 {name=MNSHORTA2
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1010 0 1 {name=l337 sig_type=std_logic lab=SHORTA2}
C {lab_pin.sym} 960 1040 0 0 {name=l338 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1000 1070 0 1 {name=l339 sig_type=std_logic lab=SHORTA3}
C {lab_pin.sym} 1000 1040 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=MNSHORTA3
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1010 0 1 {name=l341 sig_type=std_logic lab=SHORTA3}
C {lab_pin.sym} 1080 1040 0 0 {name=l342 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1120 1070 0 1 {name=l343 sig_type=std_logic lab=SHORTA4}
C {lab_pin.sym} 1120 1040 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1040 0 0 {name=MNSHORTA4
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1010 0 1 {name=l345 sig_type=std_logic lab=SHORTA4}
C {lab_pin.sym} 1200 1040 0 0 {name=l346 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1240 1070 0 1 {name=l347 sig_type=std_logic lab=SHORTA5}
C {lab_pin.sym} 1240 1040 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1040 0 0 {name=MNSHORTA5
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 1010 0 1 {name=l349 sig_type=std_logic lab=SHORTA5}
C {lab_pin.sym} 1320 1040 0 0 {name=l350 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1360 1070 0 1 {name=l351 sig_type=std_logic lab=SHORTA6}
C {lab_pin.sym} 1360 1040 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1040 0 0 {name=MNSHORTA6
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1010 0 1 {name=l353 sig_type=std_logic lab=SHORTA6}
C {lab_pin.sym} 1440 1040 0 0 {name=l354 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1480 1070 0 1 {name=l355 sig_type=std_logic lab=SHORTA7}
C {lab_pin.sym} 1480 1040 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1040 0 0 {name=MNSHORTA7
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 1010 0 1 {name=l357 sig_type=std_logic lab=SHORTA7}
C {lab_pin.sym} 1560 1040 0 0 {name=l358 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1600 1070 0 1 {name=l359 sig_type=std_logic lab=SHORTA8}
C {lab_pin.sym} 1600 1040 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1180 0 0 {name=MNSHORTA8
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1150 0 1 {name=l361 sig_type=std_logic lab=SHORTA8}
C {lab_pin.sym} 720 1180 0 0 {name=l362 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 760 1210 0 1 {name=l363 sig_type=std_logic lab=SHORTA9}
C {lab_pin.sym} 760 1180 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1180 0 0 {name=MNSHORTA9
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1150 0 1 {name=l365 sig_type=std_logic lab=SHORTA9}
C {lab_pin.sym} 840 1180 0 0 {name=l366 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 880 1210 0 1 {name=l367 sig_type=std_logic lab=SHORTA10}
C {lab_pin.sym} 880 1180 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1180 0 0 {name=MNSHORTA10
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1150 0 1 {name=l369 sig_type=std_logic lab=SHORTA10}
C {lab_pin.sym} 960 1180 0 0 {name=l370 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1000 1210 0 1 {name=l371 sig_type=std_logic lab=SHORTA11}
C {lab_pin.sym} 1000 1180 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MNSHORTA11
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1150 0 1 {name=l373 sig_type=std_logic lab=SHORTA11}
C {lab_pin.sym} 1080 1180 0 0 {name=l374 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1120 1210 0 1 {name=l375 sig_type=std_logic lab=SHORTA12}
C {lab_pin.sym} 1120 1180 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1180 0 0 {name=MNSHORTA12
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1150 0 1 {name=l377 sig_type=std_logic lab=SHORTA12}
C {lab_pin.sym} 1200 1180 0 0 {name=l378 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1240 1210 0 1 {name=l379 sig_type=std_logic lab=SHORTA13}
C {lab_pin.sym} 1240 1180 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1180 0 0 {name=MNSHORTA13
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 1150 0 1 {name=l381 sig_type=std_logic lab=SHORTA13}
C {lab_pin.sym} 1320 1180 0 0 {name=l382 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1360 1210 0 1 {name=l383 sig_type=std_logic lab=SHORTA14}
C {lab_pin.sym} 1360 1180 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1180 0 0 {name=MNSHORTA14
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1150 0 1 {name=l385 sig_type=std_logic lab=SHORTA14}
C {lab_pin.sym} 1440 1180 0 0 {name=l386 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1480 1210 0 1 {name=l387 sig_type=std_logic lab=SHORTA15}
C {lab_pin.sym} 1480 1180 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1180 0 0 {name=MNSHORTA15
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 1150 0 1 {name=l389 sig_type=std_logic lab=SHORTA15}
C {lab_pin.sym} 1560 1180 0 0 {name=l390 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1600 1210 0 1 {name=l391 sig_type=std_logic lab=SHORTA16}
C {lab_pin.sym} 1600 1180 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1320 0 0 {name=MNSHORTA16
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1290 0 1 {name=l393 sig_type=std_logic lab=SHORTA16}
C {lab_pin.sym} 720 1320 0 0 {name=l394 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 760 1350 0 1 {name=l395 sig_type=std_logic lab=SHORTA17}
C {lab_pin.sym} 760 1320 0 1 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1320 0 0 {name=MNSHORTA17
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1290 0 1 {name=l397 sig_type=std_logic lab=SHORTA17}
C {lab_pin.sym} 840 1320 0 0 {name=l398 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 880 1350 0 1 {name=l399 sig_type=std_logic lab=SHORTA18}
C {lab_pin.sym} 880 1320 0 1 {name=l400 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1320 0 0 {name=MNSHORTA18
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1290 0 1 {name=l401 sig_type=std_logic lab=SHORTA18}
C {lab_pin.sym} 960 1320 0 0 {name=l402 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1000 1350 0 1 {name=l403 sig_type=std_logic lab=SHORTA19}
C {lab_pin.sym} 1000 1320 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1320 0 0 {name=MNSHORTA19
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1290 0 1 {name=l405 sig_type=std_logic lab=SHORTA19}
C {lab_pin.sym} 1080 1320 0 0 {name=l406 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1120 1350 0 1 {name=l407 sig_type=std_logic lab=SHORTA20}
C {lab_pin.sym} 1120 1320 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1320 0 0 {name=MNSHORTA20
l=0.13u
w=7.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1290 0 1 {name=l409 sig_type=std_logic lab=SHORTA20}
C {lab_pin.sym} 1200 1320 0 0 {name=l410 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1240 1350 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1320 0 1 {name=l412 sig_type=std_logic lab=VSS}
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
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -590 0 1 {name=l45 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1420 -560 0 0 {name=l46 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 1460 -530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -560 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {against a quarter mirror unit, keyed on GATE2, which sits a long-channel VGS above VREF
and so tracks the detector's own threshold. At 20 um it trips before the stack gates
have all charged, so the start and the CASC clamp end early; REF_OK then waits on the delay} 1500 -580 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1460 -390 0 1 {name=l53 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1460 -420 0 1 {name=l54 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -280 0 0 {name=MNFLAG
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -310 0 1 {name=l55 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1420 -280 0 0 {name=l56 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1460 -250 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -280 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {long: leaks little at ff_hot while STARTB is high} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -140 0 0 {name=MPSTART
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -170 0 1 {name=l59 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 -140 0 0 {name=l60 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1460 -110 0 1 {name=l61 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1460 -140 0 1 {name=l62 sig_type=std_logic lab=VRAIL}
T {injects into NBIAS until the detector trips, then sits at VSG = 0. At 6 um the stack gates
charge in time at ss_cold, and the detector still trips at ff_hot (at 2.5 um it never did)} 1500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNCASC
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 1 {name=l501 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1420 0 0 0 {name=l502 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1460 30 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l504 sig_type=std_logic lab=VSS}
T {holds CASC at VSS while DETECT is high: with GATE1 still low the short string of cell 1
cannot sink both cell currents, and CASC and VREF overshot by 40 percent. At 1 um it leaks
about 0.5 mV off VREF at ff_hot with DETECT at 35 mV; 4 um halves that but lets tt overshoot 5 percent} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 140 0 0 {name=MPBOOST
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 110 0 1 {name=l505 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 140 0 0 {name=l506 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 170 0 1 {name=l507 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1460 140 0 1 {name=l508 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 280 0 0 {name=MPBOOSTSW
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 250 0 1 {name=l509 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1420 280 0 0 {name=l510 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1460 310 0 1 {name=l511 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 1460 280 0 1 {name=l512 sig_type=std_logic lab=VRAIL}
T {one more mirror unit into GATE1 during the start only: GATE1 carries the largest gate area
and otherwise lags the clamp's release at ss_cold. The switch is long so that it leaks little at ff_hot} 1500 260 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Valid delay
------------------------------------------------------------} 1400 420 0 0 0.3 0.3 {}
T {8 x 350 um rppd (about 1.4 Mohm) into 30 x 30 um cap_cmim (about 1.35 pF): REF_OK follows
STARTB by about 1.2 us, the time the core takes from the clamp's release to within 1 percent} 1400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=RDELAY1
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 570 0 1 {name=l513 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1440 630 0 1 {name=l514 sig_type=std_logic lab=DLY1}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RDELAY2
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1560 570 0 1 {name=l515 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1560 630 0 1 {name=l516 sig_type=std_logic lab=DLY2}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RDELAY3
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1680 570 0 1 {name=l517 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1680 630 0 1 {name=l518 sig_type=std_logic lab=DLY3}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RDELAY4
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l519 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1800 630 0 1 {name=l520 sig_type=std_logic lab=DLY4}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=RDELAY5
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1920 570 0 1 {name=l521 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 1920 630 0 1 {name=l522 sig_type=std_logic lab=DLY5}
C {sg13g2_pr/rppd.sym} 2040 600 0 0 {name=RDELAY6
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2040 570 0 1 {name=l523 sig_type=std_logic lab=DLY5}
C {lab_pin.sym} 2040 630 0 1 {name=l524 sig_type=std_logic lab=DLY6}
C {sg13g2_pr/rppd.sym} 2160 600 0 0 {name=RDELAY7
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2160 570 0 1 {name=l525 sig_type=std_logic lab=DLY6}
C {lab_pin.sym} 2160 630 0 1 {name=l526 sig_type=std_logic lab=DLY7}
C {sg13g2_pr/rppd.sym} 2280 600 0 0 {name=RDELAY8
w=0.5e-6
l=350u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 570 0 1 {name=l527 sig_type=std_logic lab=DLY7}
C {lab_pin.sym} 2280 630 0 1 {name=l528 sig_type=std_logic lab=DLY}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CDELAY
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l531 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2400 630 0 1 {name=l532 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 760 0 0 {name=MPDELAY
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 730 0 1 {name=l533 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1420 760 0 0 {name=l534 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1460 790 0 1 {name=l535 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 1460 760 0 1 {name=l536 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 900 0 0 {name=MNDELAY
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 870 0 1 {name=l537 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 1420 900 0 0 {name=l538 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1460 930 0 1 {name=l539 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 900 0 1 {name=l540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 760 0 0 {name=MPVALID
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1760 730 0 1 {name=l541 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 1720 760 0 0 {name=l542 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 1760 790 0 1 {name=l543 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1760 760 0 1 {name=l544 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 900 0 0 {name=MNVALID
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1760 870 0 1 {name=l545 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1720 900 0 0 {name=l546 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 1760 930 0 1 {name=l547 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 900 0 1 {name=l548 sig_type=std_logic lab=VSS}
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
