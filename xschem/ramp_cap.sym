v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
B 5 117.5 -2.5 122.5 2.5 {name=RAMP dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VPED dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RST dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PED dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PED_B dir=in}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM5 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM4 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM3 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM2 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM1 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM0 dir=in}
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
L 7 -120 80 -100 80 {}
T {TRIM5} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
T {TRIM4} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
T {TRIM3} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
T {TRIM2} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
T {TRIM1} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
T {TRIM0} -95 174 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
