v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IBIAS dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VDDA dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSSA dir=inout}
L 7 -120 0 -100 0 {}
T {INP} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {IBIAS} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {VDDA} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {VSSA} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
