v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RF_P dir=inout}
L 7 -100 -30 -80 -30 {}
T {RF_P} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RF_N dir=inout}
L 7 -100 -10 -80 -10 {}
T {RF_N} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VG_REG dir=in}
L 7 -100 10 -80 10 {}
T {VG_REG} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VG_OV dir=in}
L 7 -100 30 -80 30 {}
T {VG_OV} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
L 7 80 -30 100 -30 {}
T {VSS} 75 -36 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
