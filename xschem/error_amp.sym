v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VFB dir=in}
L 7 -80 -50 -100 -50 {}
T {VFB} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREF dir=in}
L 7 -80 -30 -100 -30 {}
T {VREF} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VOUT dir=out}
L 7 80 -50 100 -50 {}
T {VOUT} 75 -56 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=NBIAS dir=in}
L 7 -80 -10 -100 -10 {}
T {NBIAS} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VRAIL dir=inout}
L 7 -80 10 -100 10 {}
T {VRAIL} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 7 -80 30 -100 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=HOLD dir=in}
L 7 -80 50 -100 50 {}
T {HOLD} -75 44 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
