v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 700 -200 0 0 {name=p2 lab=OUT}
C {opin.sym} 700 -170 0 0 {name=p3 lab=OUT_B}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -110 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=VSSA}
T {input inverter on VDDD} -300 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -180 50 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} -180 110 0 1 {name=l3 lab=IN_B}
C {lab_pin.sym} -180 80 0 1 {name=l4 lab=VDDD}
T {thin oxide, sees VDDD only} -130 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=l5 lab=IN}
C {lab_pin.sym} -180 170 0 1 {name=l6 lab=IN_B}
C {lab_pin.sym} -180 230 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -180 200 0 1 {name=l8 lab=VSSA}
T {latch} 40 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 80 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l9 lab=X_B}
C {lab_pin.sym} 120 50 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 120 110 0 1 {name=l11 lab=X}
C {lab_pin.sym} 120 80 0 1 {name=l12 lab=VDDA}
T {long and narrow so the pull-downs
win at ss, -20 C, VDDA 3.6 V, VDDD
1.08 V} 170 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l13 lab=X}
C {lab_pin.sym} 120 290 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 120 350 0 1 {name=l15 lab=X_B}
C {lab_pin.sym} 120 320 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=X}
C {lab_pin.sym} 120 230 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 120 200 0 1 {name=l20 lab=VSSA}
T {only 0.35 to 0.45 V of overdrive
at VDDD 1.08 V, ss, -20 C} 170 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 440 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 440 0 0 {name=l21 lab=IN_B}
C {lab_pin.sym} 120 410 0 1 {name=l22 lab=X_B}
C {lab_pin.sym} 120 470 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 120 440 0 1 {name=l24 lab=VSSA}
T {output inverters} 440 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=M7 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l25 lab=X}
C {lab_pin.sym} 520 50 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 520 110 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 520 80 0 1 {name=l28 lab=VDDA}
T {keep the latch nodes free of the
load} 570 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l29 lab=X}
C {lab_pin.sym} 520 170 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=M9 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l33 lab=X_B}
C {lab_pin.sym} 520 290 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 520 350 0 1 {name=l35 lab=OUT_B}
C {lab_pin.sym} 520 320 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 440 0 0 {name=M10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 440 0 0 {name=l37 lab=X_B}
C {lab_pin.sym} 520 410 0 1 {name=l38 lab=OUT_B}
C {lab_pin.sym} 520 470 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 520 440 0 1 {name=l40 lab=VSSA}
T {wire load} 760 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l41 lab=X}
C {lab_pin.sym} 800 130 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 880 100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 70 0 1 {name=l43 lab=X_B}
C {lab_pin.sym} 880 130 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 800 270 0 1 {name=l46 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 880 240 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 210 0 1 {name=l47 lab=OUT_B}
C {lab_pin.sym} 880 270 0 1 {name=l48 lab=VSSA}
