v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSSA}
T {Two-stage Miller op-amp, PMOS input pair} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {takes 5 uA from bias_gen} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
T {5 uA tail} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=O1B}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=TAIL}
T {well tied to TAIL for headroom at 1.2 V} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=O1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=TAIL}
T {matches M1} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=O1B}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=O1B}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSSA}
T {mirror load} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l21 lab=O1}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=O1B}
C {lab_pin.sym} 440 290 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 440 260 0 1 {name=l24 lab=VSSA}
T {mirror load} 490 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=M5 w=2u l=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=O1}
C {lab_pin.sym} 860 290 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=VSSA}
T {four times M4, no systematic offset} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M6 w=4u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1280 260 0 1 {name=l32 lab=VDDA}
T {10 uA second stage} 1330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RZ w=1u l=46u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=CZ}
T {12 kOhm, near 1/gm of M5} 70 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CC w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l35 lab=CZ}
C {lab_pin.sym} 420 550 0 1 {name=l36 lab=O1}
T {1 pF Miller cap} 490 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 520 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 840 550 0 1 {name=l38 lab=VSSA}
T {wire to the pass device} 910 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 520 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l39 lab=O1}
C {lab_pin.sym} 1260 550 0 1 {name=l40 lab=VSSA}
T {wire} 1330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l41 lab=INN}
C {lab_pin.sym} 0 810 0 1 {name=l42 lab=VSSA}
T {feedback wire from X} 70 720 0 0 0.15 0.15 {}
