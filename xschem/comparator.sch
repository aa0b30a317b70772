v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -230 0 0 {name=p2 lab=INN}
C {opin.sym} 1700 -260 0 0 {name=p3 lab=COMP}
C {iopin.sym} -600 -200 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -600 -110 0 0 {name=p6 lab=VSSA}
C {iopin.sym} -600 -80 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -600 -50 0 0 {name=p8 lab=VSSD}
T {bias and tail} -540 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 100 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 100 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -480 70 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} -480 130 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} -480 100 0 1 {name=l4 lab=VDDA}
T {a copy of VREF / RREF sinks 5.6 uA here} -430 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 220 0 0 {name=M2 l=2u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 220 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} -480 190 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} -480 250 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -480 220 0 1 {name=l8 lab=VDDA}
T {tail three times IBIAS, 17 uA at tt and
15 uA at ss_cold. It sets the lag} -430 200 0 0 0 0.2 0.2 {}
T {input pair} -60 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VDDA}
T {area for offset and flicker, W/L
for gm near weak inversion} 70 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=P1}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VDDA}
T {bulk on VDDA raises Vsg, so the
pair stays saturated with its
gates at -20 mV} 70 200 0 0 0 0.2 0.2 {}
T {load with positive feedback} -60 310 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M5 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=N1}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSSA}
T {low gm against the pair for noise,
still headroom at ss, -20 C,
common mode 0 V} 70 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M6 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l21 lab=P1}
C {lab_pin.sym} 20 490 0 1 {name=l22 lab=P1}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M7 l=3u w=1.34u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 20 610 0 1 {name=l26 lab=N1}
C {lab_pin.sym} 20 670 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 640 0 1 {name=l28 lab=VSSA}
T {cross pair at 0.67 of the diodes,
loop gain under 1, so no
hysteresis} 70 620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=M8 l=3u w=1.34u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 20 730 0 1 {name=l30 lab=P1}
C {lab_pin.sym} 20 790 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 760 0 1 {name=l32 lab=VSSA}
T {second stage} 440 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M9 l=0.7u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 520 70 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 520 130 0 1 {name=l35 lab=D2}
C {lab_pin.sym} 520 100 0 1 {name=l36 lab=VDDA}
T {short mirror keeps OUT2 light, its
offset is divided by the first
stage gain} 570 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 0 0 {name=M10 l=0.7u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 520 190 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 520 250 0 1 {name=l39 lab=OUT2}
C {lab_pin.sym} 520 220 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l41 lab=P1}
C {lab_pin.sym} 520 370 0 1 {name=l42 lab=D2}
C {lab_pin.sym} 520 430 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 520 400 0 1 {name=l44 lab=VSSA}
T {3 times the diode current, small
drains on OUT2 for speed} 570 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 520 0 0 {name=l45 lab=N1}
C {lab_pin.sym} 520 490 0 1 {name=l46 lab=OUT2}
C {lab_pin.sym} 520 550 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 520 520 0 1 {name=l48 lab=VSSA}
T {output on VDDD} 940 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l49 lab=OUT2}
C {lab_pin.sym} 1020 70 0 1 {name=l50 lab=VDDD}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=OUT3}
C {lab_pin.sym} 1020 100 0 1 {name=l52 lab=VDDD}
T {thick oxide, its gate sees VDDA.
At 6 um it lifts OUT3 faster, which cuts
the ss_cold lag from 46.7 to 43.8 ns} 1070 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l53 lab=OUT2}
C {lab_pin.sym} 1020 190 0 1 {name=l54 lab=OUT3}
C {lab_pin.sym} 1020 250 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 1020 220 0 1 {name=l56 lab=VSSA}
T {threshold near 0.5 V, where OUT2
swings fastest from ground} 1070 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=OUT3}
C {lab_pin.sym} 1020 370 0 1 {name=l58 lab=VDDD}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=COMP}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=VDDD}
T {sharp edge for the synchroniser} 1070 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 520 0 0 {name=l61 lab=OUT3}
C {lab_pin.sym} 1020 490 0 1 {name=l62 lab=COMP}
C {lab_pin.sym} 1020 550 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 1020 520 0 1 {name=l64 lab=VSSA}
T {both NMOS bulks are the common
substrate, VSSA} 1070 500 0 0 0 0.2 0.2 {}
