v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=GATE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=X dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=RAMP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VPED dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IBIAS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=RUN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=RUN_B dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TST dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TST_B dir=in}
B 5 117.5 77.5 122.5 82.5 {name=VDDA dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VSSA dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=IB_CMP dir=out}
B 5 117.5 117.5 122.5 122.5 {name=IB_CMP dir=out}
L 7 -120 0 -100 0 {}
T {GATE} -95 -6 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
T {X} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {RAMP} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {VPED} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {IBIAS} 95 54 0 1 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {RUN} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {RUN_B} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {TST} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
T {TST_B} -95 74 0 0 0.2 0.2 {}
L 7 100 80 120 80 {}
T {VDDA} 95 74 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
T {VSSA} 95 94 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
T {IB_CMP} 95 114 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
