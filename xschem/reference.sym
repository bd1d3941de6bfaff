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
B 5 -102.5 -32.5 -97.5 -27.5 {name=VRAIL dir=inout}
L 7 -80 -30 -100 -30 {}
T {VRAIL} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout}
L 7 -80 -10 -100 -10 {}
T {VSS} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VREF dir=out}
L 7 80 -30 100 -30 {}
T {VREF} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=NBIAS dir=out}
L 7 80 -10 100 -10 {}
T {NBIAS} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=REF_OK dir=out}
L 7 80 10 100 10 {}
T {REF_OK} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
