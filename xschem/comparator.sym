v {xschem version=3.4.8RC file_version=1.3}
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
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in pinnumber=2}
B 5 97.5 -62.5 102.5 -57.5 {name=COMP dir=out pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=inout pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=VSSA dir=inout pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDD dir=inout pinnumber=7}
B 5 -102.5 57.5 -97.5 62.5 {name=VSSD dir=inout pinnumber=8}
L 4 -100 -60 -80 -60 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VSSA} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {VDDD} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {VSSD} -75 54 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {COMP} 75 -66 0 1 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
