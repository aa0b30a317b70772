v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 100 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=IB_OPA dir=out}
B 5 117.5 77.5 122.5 82.5 {name=IB_CAS dir=out}
L 7 100 0 120 0 {}
T {VDDA} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {VSSA} 95 14 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {IB_OPA} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {IB_CAS} 95 74 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
