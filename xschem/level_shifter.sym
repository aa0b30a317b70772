v {xschem version=3.4.8RC file_version=1.3}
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
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=in pinnumber=1}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out pinnumber=2}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT_B dir=out pinnumber=3}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDDA dir=inout pinnumber=4}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDD dir=inout pinnumber=5}
B 5 -102.5 27.5 -97.5 32.5 {name=VSSA dir=inout pinnumber=6}
L 4 -100 -30 -80 -30 {}
T {IN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {VDDA} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {VDDD} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {VSSA} -75 24 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {OUT} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {OUT_B} 75 -16 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
