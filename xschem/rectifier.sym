v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RF_P dir=inout}
L 7 -100 -10 -80 -10 {}
T {RF_P} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RF_N dir=inout}
L 7 -100 10 -80 10 {}
T {RF_N} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VRAIL dir=inout}
L 7 80 -10 100 -10 {}
T {VRAIL} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
L 7 80 10 100 10 {}
T {VSS} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 35 0 0 0.3 0.3 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
