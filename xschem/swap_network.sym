v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=RAMP dir=inout pinnumber=1}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VIN dir=inout pinnumber=2}
B 5 97.5 -52.5 102.5 -47.5 {name=INP dir=inout pinnumber=3}
B 5 97.5 -32.5 102.5 -27.5 {name=INN dir=inout pinnumber=4}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SW dir=in pinnumber=5}
B 5 -102.5 7.5 -97.5 12.5 {name=SW_B dir=in pinnumber=6}
B 5 -102.5 27.5 -97.5 32.5 {name=VDDA dir=inout pinnumber=7}
B 5 -102.5 47.5 -97.5 52.5 {name=VSSA dir=inout pinnumber=8}
L 4 -100 -50 -80 -50 {}
T {RAMP} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {VIN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {SW} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {SW_B} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {VDDA} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {VSSA} -75 44 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {INP} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {INN} 75 -36 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
