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
B 5 117.5 -2.5 122.5 2.5 {name=RAMP dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VPED dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RST dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PED dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PED_B dir=in}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
L 7 100 0 120 0 {}
T {RAMP} 95 -6 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {VPED} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {RST} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {PED} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {PED_B} -95 54 0 0 0.2 0.2 {}
L 7 100 20 120 20 {}
T {VSSA} 95 14 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
