v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {opin.sym} -400 -340 0 0 {name=p4 lab=IB_OPA}
C {opin.sym} -400 -320 0 0 {name=p5 lab=IB_CAS}
T {Beta multiplier on rppd with start-up, NMOS current outputs} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {two 2.5 uA units} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN2 w=2u l=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSSA}
T {K = 4 against MN1} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=1u l=88u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=NS}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=VSSA}
T {23 kOhm, 5 uA per branch at tt} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP1 w=2u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VDDA}
T {long channel for supply rejection} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP2 w=2u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VDDA}
T {matches MP1} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MS1 w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l19 lab=ST}
C {lab_pin.sym} 400 260 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 440 230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 440 260 0 1 {name=l22 lab=VDDA}
T {weak pull-up, under 1 uA} 490 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l23 lab=ST}
C {lab_pin.sym} 820 260 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 860 290 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 860 260 0 1 {name=l26 lab=VSSA}
T {holds ST low once running} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 1240 260 0 0 {name=l28 lab=ST}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 1280 260 0 1 {name=l30 lab=VSSA}
T {start-up kick into the PMOS diode} 1330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MO2 w=2u l=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l35 lab=IB_OPA}
C {lab_pin.sym} 400 520 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 440 550 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 440 520 0 1 {name=l38 lab=VSSA}
T {5 uA} 490 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MO3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l39 lab=IB_CAS}
C {lab_pin.sym} 820 520 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 860 550 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 860 520 0 1 {name=l42 lab=VSSA}
T {2.5 uA} 910 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 520 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l43 lab=VBN}
C {lab_pin.sym} 1260 550 0 1 {name=l44 lab=VSSA}
T {wire to the output mirrors} 1330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l45 lab=VBP}
C {lab_pin.sym} 0 810 0 1 {name=l46 lab=VSSA}
T {wire} 70 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 780 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l47 lab=NS}
C {lab_pin.sym} 420 810 0 1 {name=l48 lab=VSSA}
T {resistor to substrate} 490 720 0 0 0.15 0.15 {}
