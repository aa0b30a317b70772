v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=X}
C {opin.sym} -400 -360 0 0 {name=p3 lab=RAMP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VPED}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=RUN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=RUN_B}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TST}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=TST_B}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSSA}
T {Reference branch and 20:1 cascoded PMOS mirror with steered output units} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPASS w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {0.8 V of drain headroom at ss_cold} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RREF w=1u l=486.7u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VPED}
T {125.9 kOhm, 128 kOhm in all} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RPED w=1u l=7.98u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=VPED}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=VSSA}
T {2.13 kOhm tap, VPED 20 mV} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MI w=4u l=8u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 lab=SI}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=VDDA}
T {20 units, long for matching} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MCI w=1u l=1u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=D}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=SI}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VDDA}
T {same density as the unit cascodes} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 400 260 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 440 260 0 1 {name=l20 lab=VDDA}
T {cascode bias, VDDA - 1.35 V at 2.5 uA} 490 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CB w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 840 290 0 1 {name=l22 lab=IBIAS}
T {1 pF, cascode bias follows VDDA} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MU0 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l23 lab=S0}
C {lab_pin.sym} 1240 260 0 0 {name=l24 lab=D}
C {lab_pin.sym} 1280 230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1280 260 0 1 {name=l26 lab=VDDA}
T {normal unit, 0.47 uA} 1330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MC0 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=T0}
C {lab_pin.sym} -20 520 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=S0}
C {lab_pin.sym} 20 520 0 1 {name=l30 lab=VDDA}
T {fixed cascode} 70 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MR0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l31 lab=RAMP}
C {lab_pin.sym} 400 520 0 0 {name=l32 lab=RUN_B}
C {lab_pin.sym} 440 490 0 1 {name=l33 lab=T0}
C {lab_pin.sym} 440 520 0 1 {name=l34 lab=VDDA}
T {steering switch to RAMP} 490 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MD0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 820 520 0 0 {name=l36 lab=RUN}
C {lab_pin.sym} 860 490 0 1 {name=l37 lab=T0}
C {lab_pin.sym} 860 520 0 1 {name=l38 lab=VDDA}
T {steering switch to the dump} 910 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MU1 w=4u l=8u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l39 lab=S1}
C {lab_pin.sym} 1240 520 0 0 {name=l40 lab=D}
C {lab_pin.sym} 1280 490 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1280 520 0 1 {name=l42 lab=VDDA}
T {seven test units} 1330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MC1 w=1u l=1u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=T1}
C {lab_pin.sym} -20 780 0 0 {name=l44 lab=IBIAS}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=S1}
C {lab_pin.sym} 20 780 0 1 {name=l46 lab=VDDA}
T {fixed cascodes} 70 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MR1 w=1u l=0.5u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l47 lab=RAMP}
C {lab_pin.sym} 400 780 0 0 {name=l48 lab=GR1}
C {lab_pin.sym} 440 750 0 1 {name=l49 lab=T1}
C {lab_pin.sym} 440 780 0 1 {name=l50 lab=VDDA}
T {narrow, GIDL loads RAMP when off} 490 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MD1 w=1u l=0.5u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 820 780 0 0 {name=l52 lab=GD1}
C {lab_pin.sym} 860 750 0 1 {name=l53 lab=T1}
C {lab_pin.sym} 860 780 0 1 {name=l54 lab=VDDA}
T {steering switches to the dump} 910 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=ML1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l55 lab=GR1}
C {lab_pin.sym} 1240 780 0 0 {name=l56 lab=RUN}
C {lab_pin.sym} 1280 750 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1280 780 0 1 {name=l58 lab=VDDA}
T {GR1 = NAND(RUN, TST)} 1330 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=ML2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=GR1}
C {lab_pin.sym} -20 1040 0 0 {name=l60 lab=TST}
C {lab_pin.sym} 20 1010 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=ML3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l63 lab=GR1}
C {lab_pin.sym} 400 1040 0 0 {name=l64 lab=RUN}
C {lab_pin.sym} 440 1070 0 1 {name=l65 lab=N3}
C {lab_pin.sym} 440 1040 0 1 {name=l66 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=ML4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l67 lab=N3}
C {lab_pin.sym} 820 1040 0 0 {name=l68 lab=TST}
C {lab_pin.sym} 860 1070 0 1 {name=l69 lab=VSSA}
C {lab_pin.sym} 860 1040 0 1 {name=l70 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=ML5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l71 lab=N5}
C {lab_pin.sym} 1240 1040 0 0 {name=l72 lab=RUN_B}
C {lab_pin.sym} 1280 1010 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1280 1040 0 1 {name=l74 lab=VDDA}
T {GD1 = NOR(RUN_B, TST_B)} 1330 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=ML6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l75 lab=GD1}
C {lab_pin.sym} -20 1300 0 0 {name=l76 lab=TST_B}
C {lab_pin.sym} 20 1270 0 1 {name=l77 lab=N5}
C {lab_pin.sym} 20 1300 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=ML7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l79 lab=GD1}
C {lab_pin.sym} 400 1300 0 0 {name=l80 lab=RUN_B}
C {lab_pin.sym} 440 1330 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 440 1300 0 1 {name=l82 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=ML8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l83 lab=GD1}
C {lab_pin.sym} 820 1300 0 0 {name=l84 lab=TST_B}
C {lab_pin.sym} 860 1330 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 860 1300 0 1 {name=l86 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l87 lab=X}
C {lab_pin.sym} 1260 1330 0 1 {name=l88 lab=VSSA}
T {resistor and feedback wire} 1330 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l89 lab=D}
C {lab_pin.sym} 0 1590 0 1 {name=l90 lab=VSSA}
T {gate line along the units} 70 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l91 lab=RAMP}
C {lab_pin.sym} 420 1590 0 1 {name=l92 lab=VSSA}
T {wire to ramp_cap} 490 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l93 lab=IBIAS}
C {lab_pin.sym} 840 1590 0 1 {name=l94 lab=VSSA}
T {wire} 910 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l95 lab=GATE}
C {lab_pin.sym} 1260 1590 0 1 {name=l96 lab=VSSA}
T {wire from the op-amp} 1330 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l97 lab=VPED}
C {lab_pin.sym} 0 1850 0 1 {name=l98 lab=VSSA}
T {wire to ramp_cap} 70 1760 0 0 0.15 0.15 {}
