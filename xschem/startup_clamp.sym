v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VRAIL dir=inout}
L 7 80 -40 100 -40 {}
T {VRAIL} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
L 7 80 -20 100 -20 {}
T {VSS} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=REF_OK dir=in}
L 7 -100 -40 -80 -40 {}
T {REF_OK} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VG_REG dir=out}
L 7 80 0 100 0 {}
T {VG_REG} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VG_OV dir=out}
L 7 80 20 100 20 {}
T {VG_OV} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=HOLD dir=out}
L 7 80 40 100 40 {}
T {HOLD} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
