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
C {opin.sym} -400 -180 0 0 {name=p12 lab=IB_CMP}
T {Reference branch and 20:1 cascoded PMOS mirror with steered output units} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPASS w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {0.76 V of drain headroom at ss_cold} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RREF w=1u l=448.15u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=XTC}
T {115.2 kOhm, +170 ppm/K} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 -400 0 0 {name=RTC w=2u l=13.86u b=0 model=rhigh body=VSSA spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l459 lab=XTC}
C {lab_pin.sym} 420 -370 0 1 {name=l460 lab=VPED}
T {9.9 kOhm at -2300 ppm/K, 7.8% of the
127.2 kOhm string. Its curvature leaves
the slope about 0.2% low at both ends
of -20 to 110 C, the least reachable.
2 um wide for matching} 490 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RPED w=1u l=7.98u b=0 model=rppd body=VSSA spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=VPED}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=VSSA}
T {2.13 kOhm tap, VPED 20 mV} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=VDDA}
T {cascode bias, VDDA - 1.35 V at 2.5 uA} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CB w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1680 30 0 1 {name=l14 lab=IBIAS}
T {1 pF, cascode bias follows VDDA} 1750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MI1A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=QI1}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=D}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=VDDA}
T {20 units, each two 7u/10u in series
Two devices give L of 20 um, since the kit stops at 10 um.
The long channel holds a unit's mismatch near 0.25%, and W of 7 um
leaves 90 mV above the 1% compression point at ss_cold.} 70 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MI1B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=SI}
C {lab_pin.sym} -20 600 0 0 {name=l20 lab=D}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=QI1}
C {lab_pin.sym} 20 600 0 1 {name=l22 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MCI1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=SI}
C {lab_pin.sym} 20 800 0 1 {name=l26 lab=VDDA}
T {same density as the unit cascodes} 70 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MI2A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l27 lab=QI2}
C {lab_pin.sym} 400 400 0 0 {name=l28 lab=D}
C {lab_pin.sym} 440 370 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 440 400 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MI2B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l31 lab=SI}
C {lab_pin.sym} 400 600 0 0 {name=l32 lab=D}
C {lab_pin.sym} 440 570 0 1 {name=l33 lab=QI2}
C {lab_pin.sym} 440 600 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MCI2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l35 lab=D}
C {lab_pin.sym} 400 800 0 0 {name=l36 lab=IBIAS}
C {lab_pin.sym} 440 770 0 1 {name=l37 lab=SI}
C {lab_pin.sym} 440 800 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MI3A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l39 lab=QI3}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=D}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 860 400 0 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MI3B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l43 lab=SI}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=D}
C {lab_pin.sym} 860 570 0 1 {name=l45 lab=QI3}
C {lab_pin.sym} 860 600 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MCI3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l47 lab=D}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=IBIAS}
C {lab_pin.sym} 860 770 0 1 {name=l49 lab=SI}
C {lab_pin.sym} 860 800 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MI4A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l51 lab=QI4}
C {lab_pin.sym} 1240 400 0 0 {name=l52 lab=D}
C {lab_pin.sym} 1280 370 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1280 400 0 1 {name=l54 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MI4B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l55 lab=SI}
C {lab_pin.sym} 1240 600 0 0 {name=l56 lab=D}
C {lab_pin.sym} 1280 570 0 1 {name=l57 lab=QI4}
C {lab_pin.sym} 1280 600 0 1 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MCI4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l59 lab=D}
C {lab_pin.sym} 1240 800 0 0 {name=l60 lab=IBIAS}
C {lab_pin.sym} 1280 770 0 1 {name=l61 lab=SI}
C {lab_pin.sym} 1280 800 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MI5A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l63 lab=QI5}
C {lab_pin.sym} 1660 400 0 0 {name=l64 lab=D}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1700 400 0 1 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MI5B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l67 lab=SI}
C {lab_pin.sym} 1660 600 0 0 {name=l68 lab=D}
C {lab_pin.sym} 1700 570 0 1 {name=l69 lab=QI5}
C {lab_pin.sym} 1700 600 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MCI5 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l71 lab=D}
C {lab_pin.sym} 1660 800 0 0 {name=l72 lab=IBIAS}
C {lab_pin.sym} 1700 770 0 1 {name=l73 lab=SI}
C {lab_pin.sym} 1700 800 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MI6A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l75 lab=QI6}
C {lab_pin.sym} 2080 400 0 0 {name=l76 lab=D}
C {lab_pin.sym} 2120 370 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2120 400 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MI6B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=SI}
C {lab_pin.sym} 2080 600 0 0 {name=l80 lab=D}
C {lab_pin.sym} 2120 570 0 1 {name=l81 lab=QI6}
C {lab_pin.sym} 2120 600 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MCI6 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l83 lab=D}
C {lab_pin.sym} 2080 800 0 0 {name=l84 lab=IBIAS}
C {lab_pin.sym} 2120 770 0 1 {name=l85 lab=SI}
C {lab_pin.sym} 2120 800 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 400 0 0 {name=MI7A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l87 lab=QI7}
C {lab_pin.sym} 2500 400 0 0 {name=l88 lab=D}
C {lab_pin.sym} 2540 370 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 2540 400 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 600 0 0 {name=MI7B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l91 lab=SI}
C {lab_pin.sym} 2500 600 0 0 {name=l92 lab=D}
C {lab_pin.sym} 2540 570 0 1 {name=l93 lab=QI7}
C {lab_pin.sym} 2540 600 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 800 0 0 {name=MCI7 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l95 lab=D}
C {lab_pin.sym} 2500 800 0 0 {name=l96 lab=IBIAS}
C {lab_pin.sym} 2540 770 0 1 {name=l97 lab=SI}
C {lab_pin.sym} 2540 800 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 400 0 0 {name=MI8A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 430 0 1 {name=l99 lab=QI8}
C {lab_pin.sym} 2920 400 0 0 {name=l100 lab=D}
C {lab_pin.sym} 2960 370 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 2960 400 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 600 0 0 {name=MI8B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 630 0 1 {name=l103 lab=SI}
C {lab_pin.sym} 2920 600 0 0 {name=l104 lab=D}
C {lab_pin.sym} 2960 570 0 1 {name=l105 lab=QI8}
C {lab_pin.sym} 2960 600 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 800 0 0 {name=MCI8 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 830 0 1 {name=l107 lab=D}
C {lab_pin.sym} 2920 800 0 0 {name=l108 lab=IBIAS}
C {lab_pin.sym} 2960 770 0 1 {name=l109 lab=SI}
C {lab_pin.sym} 2960 800 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 400 0 0 {name=MI9A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 430 0 1 {name=l111 lab=QI9}
C {lab_pin.sym} 3340 400 0 0 {name=l112 lab=D}
C {lab_pin.sym} 3380 370 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 3380 400 0 1 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 600 0 0 {name=MI9B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 630 0 1 {name=l115 lab=SI}
C {lab_pin.sym} 3340 600 0 0 {name=l116 lab=D}
C {lab_pin.sym} 3380 570 0 1 {name=l117 lab=QI9}
C {lab_pin.sym} 3380 600 0 1 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 800 0 0 {name=MCI9 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 830 0 1 {name=l119 lab=D}
C {lab_pin.sym} 3340 800 0 0 {name=l120 lab=IBIAS}
C {lab_pin.sym} 3380 770 0 1 {name=l121 lab=SI}
C {lab_pin.sym} 3380 800 0 1 {name=l122 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 400 0 0 {name=MI10A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 430 0 1 {name=l123 lab=QI10}
C {lab_pin.sym} 3760 400 0 0 {name=l124 lab=D}
C {lab_pin.sym} 3800 370 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 3800 400 0 1 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 600 0 0 {name=MI10B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 630 0 1 {name=l127 lab=SI}
C {lab_pin.sym} 3760 600 0 0 {name=l128 lab=D}
C {lab_pin.sym} 3800 570 0 1 {name=l129 lab=QI10}
C {lab_pin.sym} 3800 600 0 1 {name=l130 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 800 0 0 {name=MCI10 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 830 0 1 {name=l131 lab=D}
C {lab_pin.sym} 3760 800 0 0 {name=l132 lab=IBIAS}
C {lab_pin.sym} 3800 770 0 1 {name=l133 lab=SI}
C {lab_pin.sym} 3800 800 0 1 {name=l134 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=MI11A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l135 lab=QI11}
C {lab_pin.sym} 4180 400 0 0 {name=l136 lab=D}
C {lab_pin.sym} 4220 370 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 4220 400 0 1 {name=l138 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 600 0 0 {name=MI11B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l139 lab=SI}
C {lab_pin.sym} 4180 600 0 0 {name=l140 lab=D}
C {lab_pin.sym} 4220 570 0 1 {name=l141 lab=QI11}
C {lab_pin.sym} 4220 600 0 1 {name=l142 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 800 0 0 {name=MCI11 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 830 0 1 {name=l143 lab=D}
C {lab_pin.sym} 4180 800 0 0 {name=l144 lab=IBIAS}
C {lab_pin.sym} 4220 770 0 1 {name=l145 lab=SI}
C {lab_pin.sym} 4220 800 0 1 {name=l146 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 400 0 0 {name=MI12A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 430 0 1 {name=l147 lab=QI12}
C {lab_pin.sym} 4600 400 0 0 {name=l148 lab=D}
C {lab_pin.sym} 4640 370 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 4640 400 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 600 0 0 {name=MI12B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 630 0 1 {name=l151 lab=SI}
C {lab_pin.sym} 4600 600 0 0 {name=l152 lab=D}
C {lab_pin.sym} 4640 570 0 1 {name=l153 lab=QI12}
C {lab_pin.sym} 4640 600 0 1 {name=l154 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 800 0 0 {name=MCI12 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 830 0 1 {name=l155 lab=D}
C {lab_pin.sym} 4600 800 0 0 {name=l156 lab=IBIAS}
C {lab_pin.sym} 4640 770 0 1 {name=l157 lab=SI}
C {lab_pin.sym} 4640 800 0 1 {name=l158 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 400 0 0 {name=MI13A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 430 0 1 {name=l159 lab=QI13}
C {lab_pin.sym} 5020 400 0 0 {name=l160 lab=D}
C {lab_pin.sym} 5060 370 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 5060 400 0 1 {name=l162 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 600 0 0 {name=MI13B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 630 0 1 {name=l163 lab=SI}
C {lab_pin.sym} 5020 600 0 0 {name=l164 lab=D}
C {lab_pin.sym} 5060 570 0 1 {name=l165 lab=QI13}
C {lab_pin.sym} 5060 600 0 1 {name=l166 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 800 0 0 {name=MCI13 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 830 0 1 {name=l167 lab=D}
C {lab_pin.sym} 5020 800 0 0 {name=l168 lab=IBIAS}
C {lab_pin.sym} 5060 770 0 1 {name=l169 lab=SI}
C {lab_pin.sym} 5060 800 0 1 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 400 0 0 {name=MI14A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 430 0 1 {name=l171 lab=QI14}
C {lab_pin.sym} 5440 400 0 0 {name=l172 lab=D}
C {lab_pin.sym} 5480 370 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 5480 400 0 1 {name=l174 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 600 0 0 {name=MI14B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 630 0 1 {name=l175 lab=SI}
C {lab_pin.sym} 5440 600 0 0 {name=l176 lab=D}
C {lab_pin.sym} 5480 570 0 1 {name=l177 lab=QI14}
C {lab_pin.sym} 5480 600 0 1 {name=l178 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 800 0 0 {name=MCI14 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 830 0 1 {name=l179 lab=D}
C {lab_pin.sym} 5440 800 0 0 {name=l180 lab=IBIAS}
C {lab_pin.sym} 5480 770 0 1 {name=l181 lab=SI}
C {lab_pin.sym} 5480 800 0 1 {name=l182 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 400 0 0 {name=MI15A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 430 0 1 {name=l183 lab=QI15}
C {lab_pin.sym} 5860 400 0 0 {name=l184 lab=D}
C {lab_pin.sym} 5900 370 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 5900 400 0 1 {name=l186 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 600 0 0 {name=MI15B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 630 0 1 {name=l187 lab=SI}
C {lab_pin.sym} 5860 600 0 0 {name=l188 lab=D}
C {lab_pin.sym} 5900 570 0 1 {name=l189 lab=QI15}
C {lab_pin.sym} 5900 600 0 1 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 800 0 0 {name=MCI15 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 830 0 1 {name=l191 lab=D}
C {lab_pin.sym} 5860 800 0 0 {name=l192 lab=IBIAS}
C {lab_pin.sym} 5900 770 0 1 {name=l193 lab=SI}
C {lab_pin.sym} 5900 800 0 1 {name=l194 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 400 0 0 {name=MI16A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 430 0 1 {name=l195 lab=QI16}
C {lab_pin.sym} 6280 400 0 0 {name=l196 lab=D}
C {lab_pin.sym} 6320 370 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 6320 400 0 1 {name=l198 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 600 0 0 {name=MI16B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 630 0 1 {name=l199 lab=SI}
C {lab_pin.sym} 6280 600 0 0 {name=l200 lab=D}
C {lab_pin.sym} 6320 570 0 1 {name=l201 lab=QI16}
C {lab_pin.sym} 6320 600 0 1 {name=l202 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 800 0 0 {name=MCI16 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 830 0 1 {name=l203 lab=D}
C {lab_pin.sym} 6280 800 0 0 {name=l204 lab=IBIAS}
C {lab_pin.sym} 6320 770 0 1 {name=l205 lab=SI}
C {lab_pin.sym} 6320 800 0 1 {name=l206 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 400 0 0 {name=MI17A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 430 0 1 {name=l207 lab=QI17}
C {lab_pin.sym} 6700 400 0 0 {name=l208 lab=D}
C {lab_pin.sym} 6740 370 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 6740 400 0 1 {name=l210 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 600 0 0 {name=MI17B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 630 0 1 {name=l211 lab=SI}
C {lab_pin.sym} 6700 600 0 0 {name=l212 lab=D}
C {lab_pin.sym} 6740 570 0 1 {name=l213 lab=QI17}
C {lab_pin.sym} 6740 600 0 1 {name=l214 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 800 0 0 {name=MCI17 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 830 0 1 {name=l215 lab=D}
C {lab_pin.sym} 6700 800 0 0 {name=l216 lab=IBIAS}
C {lab_pin.sym} 6740 770 0 1 {name=l217 lab=SI}
C {lab_pin.sym} 6740 800 0 1 {name=l218 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7140 400 0 0 {name=MI18A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7160 430 0 1 {name=l219 lab=QI18}
C {lab_pin.sym} 7120 400 0 0 {name=l220 lab=D}
C {lab_pin.sym} 7160 370 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 7160 400 0 1 {name=l222 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7140 600 0 0 {name=MI18B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7160 630 0 1 {name=l223 lab=SI}
C {lab_pin.sym} 7120 600 0 0 {name=l224 lab=D}
C {lab_pin.sym} 7160 570 0 1 {name=l225 lab=QI18}
C {lab_pin.sym} 7160 600 0 1 {name=l226 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7140 800 0 0 {name=MCI18 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7160 830 0 1 {name=l227 lab=D}
C {lab_pin.sym} 7120 800 0 0 {name=l228 lab=IBIAS}
C {lab_pin.sym} 7160 770 0 1 {name=l229 lab=SI}
C {lab_pin.sym} 7160 800 0 1 {name=l230 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7560 400 0 0 {name=MI19A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 430 0 1 {name=l231 lab=QI19}
C {lab_pin.sym} 7540 400 0 0 {name=l232 lab=D}
C {lab_pin.sym} 7580 370 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 7580 400 0 1 {name=l234 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7560 600 0 0 {name=MI19B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 630 0 1 {name=l235 lab=SI}
C {lab_pin.sym} 7540 600 0 0 {name=l236 lab=D}
C {lab_pin.sym} 7580 570 0 1 {name=l237 lab=QI19}
C {lab_pin.sym} 7580 600 0 1 {name=l238 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7560 800 0 0 {name=MCI19 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 830 0 1 {name=l239 lab=D}
C {lab_pin.sym} 7540 800 0 0 {name=l240 lab=IBIAS}
C {lab_pin.sym} 7580 770 0 1 {name=l241 lab=SI}
C {lab_pin.sym} 7580 800 0 1 {name=l242 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7980 400 0 0 {name=MI20A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8000 430 0 1 {name=l243 lab=QI20}
C {lab_pin.sym} 7960 400 0 0 {name=l244 lab=D}
C {lab_pin.sym} 8000 370 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 8000 400 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7980 600 0 0 {name=MI20B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8000 630 0 1 {name=l247 lab=SI}
C {lab_pin.sym} 7960 600 0 0 {name=l248 lab=D}
C {lab_pin.sym} 8000 570 0 1 {name=l249 lab=QI20}
C {lab_pin.sym} 8000 600 0 1 {name=l250 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7980 800 0 0 {name=MCI20 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8000 830 0 1 {name=l251 lab=D}
C {lab_pin.sym} 7960 800 0 0 {name=l252 lab=IBIAS}
C {lab_pin.sym} 8000 770 0 1 {name=l253 lab=SI}
C {lab_pin.sym} 8000 800 0 1 {name=l254 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MU0A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l255 lab=Q0}
C {lab_pin.sym} -20 1200 0 0 {name=l256 lab=D}
C {lab_pin.sym} 20 1170 0 1 {name=l257 lab=VDDA}
C {lab_pin.sym} 20 1200 0 1 {name=l258 lab=VDDA}
T {normal unit, 0.47 uA, same stack as an input unit} 70 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MU0B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l259 lab=S0}
C {lab_pin.sym} -20 1400 0 0 {name=l260 lab=D}
C {lab_pin.sym} 20 1370 0 1 {name=l261 lab=Q0}
C {lab_pin.sym} 20 1400 0 1 {name=l262 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MC0 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l263 lab=T0}
C {lab_pin.sym} -20 1600 0 0 {name=l264 lab=IBIAS}
C {lab_pin.sym} 20 1570 0 1 {name=l265 lab=S0}
C {lab_pin.sym} 20 1600 0 1 {name=l266 lab=VDDA}
T {fixed cascode
1u/1u is enough, its mismatch moves the test ratio by under 0.01%} 70 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MR0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l267 lab=RAMP}
C {lab_pin.sym} -20 1800 0 0 {name=l268 lab=RUN_B}
C {lab_pin.sym} 20 1770 0 1 {name=l269 lab=T0}
C {lab_pin.sym} 20 1800 0 1 {name=l270 lab=VDDA}
T {steering switch to RAMP} 70 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MD0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l271 lab=VSSA}
C {lab_pin.sym} -20 2000 0 0 {name=l272 lab=RUN}
C {lab_pin.sym} 20 1970 0 1 {name=l273 lab=T0}
C {lab_pin.sym} 20 2000 0 1 {name=l274 lab=VDDA}
T {steering switch to the dump} 70 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MU1A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l275 lab=Q1}
C {lab_pin.sym} 400 1200 0 0 {name=l276 lab=D}
C {lab_pin.sym} 440 1170 0 1 {name=l277 lab=VDDA}
C {lab_pin.sym} 440 1200 0 1 {name=l278 lab=VDDA}
T {seven test units, each with its own cascode and switches} 490 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MU1B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 1 {name=l279 lab=S1}
C {lab_pin.sym} 400 1400 0 0 {name=l280 lab=D}
C {lab_pin.sym} 440 1370 0 1 {name=l281 lab=Q1}
C {lab_pin.sym} 440 1400 0 1 {name=l282 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MC1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l283 lab=T1}
C {lab_pin.sym} 400 1600 0 0 {name=l284 lab=IBIAS}
C {lab_pin.sym} 440 1570 0 1 {name=l285 lab=S1}
C {lab_pin.sym} 440 1600 0 1 {name=l286 lab=VDDA}
T {fixed cascodes} 490 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=MR1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 1 {name=l287 lab=RAMP}
C {lab_pin.sym} 400 1800 0 0 {name=l288 lab=GR1}
C {lab_pin.sym} 440 1770 0 1 {name=l289 lab=T1}
C {lab_pin.sym} 440 1800 0 1 {name=l290 lab=VDDA}
T {narrow, GIDL loads RAMP when off} 490 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=MD1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2030 0 1 {name=l291 lab=VSSA}
C {lab_pin.sym} 400 2000 0 0 {name=l292 lab=GD1}
C {lab_pin.sym} 440 1970 0 1 {name=l293 lab=T1}
C {lab_pin.sym} 440 2000 0 1 {name=l294 lab=VDDA}
T {steering switches to the dump} 490 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=MU2A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l295 lab=Q2}
C {lab_pin.sym} 820 1200 0 0 {name=l296 lab=D}
C {lab_pin.sym} 860 1170 0 1 {name=l297 lab=VDDA}
C {lab_pin.sym} 860 1200 0 1 {name=l298 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=MU2B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 1 {name=l299 lab=S2}
C {lab_pin.sym} 820 1400 0 0 {name=l300 lab=D}
C {lab_pin.sym} 860 1370 0 1 {name=l301 lab=Q2}
C {lab_pin.sym} 860 1400 0 1 {name=l302 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MC2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 1 {name=l303 lab=T2}
C {lab_pin.sym} 820 1600 0 0 {name=l304 lab=IBIAS}
C {lab_pin.sym} 860 1570 0 1 {name=l305 lab=S2}
C {lab_pin.sym} 860 1600 0 1 {name=l306 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=MR2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 1 {name=l307 lab=RAMP}
C {lab_pin.sym} 820 1800 0 0 {name=l308 lab=GR1}
C {lab_pin.sym} 860 1770 0 1 {name=l309 lab=T2}
C {lab_pin.sym} 860 1800 0 1 {name=l310 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=MD2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2030 0 1 {name=l311 lab=VSSA}
C {lab_pin.sym} 820 2000 0 0 {name=l312 lab=GD1}
C {lab_pin.sym} 860 1970 0 1 {name=l313 lab=T2}
C {lab_pin.sym} 860 2000 0 1 {name=l314 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MU3A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l315 lab=Q3}
C {lab_pin.sym} 1240 1200 0 0 {name=l316 lab=D}
C {lab_pin.sym} 1280 1170 0 1 {name=l317 lab=VDDA}
C {lab_pin.sym} 1280 1200 0 1 {name=l318 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=MU3B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 1 {name=l319 lab=S3}
C {lab_pin.sym} 1240 1400 0 0 {name=l320 lab=D}
C {lab_pin.sym} 1280 1370 0 1 {name=l321 lab=Q3}
C {lab_pin.sym} 1280 1400 0 1 {name=l322 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MC3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 1 {name=l323 lab=T3}
C {lab_pin.sym} 1240 1600 0 0 {name=l324 lab=IBIAS}
C {lab_pin.sym} 1280 1570 0 1 {name=l325 lab=S3}
C {lab_pin.sym} 1280 1600 0 1 {name=l326 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1800 0 0 {name=MR3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 1 {name=l327 lab=RAMP}
C {lab_pin.sym} 1240 1800 0 0 {name=l328 lab=GR1}
C {lab_pin.sym} 1280 1770 0 1 {name=l329 lab=T3}
C {lab_pin.sym} 1280 1800 0 1 {name=l330 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2000 0 0 {name=MD3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2030 0 1 {name=l331 lab=VSSA}
C {lab_pin.sym} 1240 2000 0 0 {name=l332 lab=GD1}
C {lab_pin.sym} 1280 1970 0 1 {name=l333 lab=T3}
C {lab_pin.sym} 1280 2000 0 1 {name=l334 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MU4A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l335 lab=Q4}
C {lab_pin.sym} 1660 1200 0 0 {name=l336 lab=D}
C {lab_pin.sym} 1700 1170 0 1 {name=l337 lab=VDDA}
C {lab_pin.sym} 1700 1200 0 1 {name=l338 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=MU4B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l339 lab=S4}
C {lab_pin.sym} 1660 1400 0 0 {name=l340 lab=D}
C {lab_pin.sym} 1700 1370 0 1 {name=l341 lab=Q4}
C {lab_pin.sym} 1700 1400 0 1 {name=l342 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=MC4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l343 lab=T4}
C {lab_pin.sym} 1660 1600 0 0 {name=l344 lab=IBIAS}
C {lab_pin.sym} 1700 1570 0 1 {name=l345 lab=S4}
C {lab_pin.sym} 1700 1600 0 1 {name=l346 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=MR4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 1 {name=l347 lab=RAMP}
C {lab_pin.sym} 1660 1800 0 0 {name=l348 lab=GR1}
C {lab_pin.sym} 1700 1770 0 1 {name=l349 lab=T4}
C {lab_pin.sym} 1700 1800 0 1 {name=l350 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=MD4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2030 0 1 {name=l351 lab=VSSA}
C {lab_pin.sym} 1660 2000 0 0 {name=l352 lab=GD1}
C {lab_pin.sym} 1700 1970 0 1 {name=l353 lab=T4}
C {lab_pin.sym} 1700 2000 0 1 {name=l354 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MU5A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l355 lab=Q5}
C {lab_pin.sym} 2080 1200 0 0 {name=l356 lab=D}
C {lab_pin.sym} 2120 1170 0 1 {name=l357 lab=VDDA}
C {lab_pin.sym} 2120 1200 0 1 {name=l358 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=MU5B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 1 {name=l359 lab=S5}
C {lab_pin.sym} 2080 1400 0 0 {name=l360 lab=D}
C {lab_pin.sym} 2120 1370 0 1 {name=l361 lab=Q5}
C {lab_pin.sym} 2120 1400 0 1 {name=l362 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MC5 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l363 lab=T5}
C {lab_pin.sym} 2080 1600 0 0 {name=l364 lab=IBIAS}
C {lab_pin.sym} 2120 1570 0 1 {name=l365 lab=S5}
C {lab_pin.sym} 2120 1600 0 1 {name=l366 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MR5 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l367 lab=RAMP}
C {lab_pin.sym} 2080 1800 0 0 {name=l368 lab=GR1}
C {lab_pin.sym} 2120 1770 0 1 {name=l369 lab=T5}
C {lab_pin.sym} 2120 1800 0 1 {name=l370 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MD5 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2030 0 1 {name=l371 lab=VSSA}
C {lab_pin.sym} 2080 2000 0 0 {name=l372 lab=GD1}
C {lab_pin.sym} 2120 1970 0 1 {name=l373 lab=T5}
C {lab_pin.sym} 2120 2000 0 1 {name=l374 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1200 0 0 {name=MU6A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l375 lab=Q6}
C {lab_pin.sym} 2500 1200 0 0 {name=l376 lab=D}
C {lab_pin.sym} 2540 1170 0 1 {name=l377 lab=VDDA}
C {lab_pin.sym} 2540 1200 0 1 {name=l378 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1400 0 0 {name=MU6B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1430 0 1 {name=l379 lab=S6}
C {lab_pin.sym} 2500 1400 0 0 {name=l380 lab=D}
C {lab_pin.sym} 2540 1370 0 1 {name=l381 lab=Q6}
C {lab_pin.sym} 2540 1400 0 1 {name=l382 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1600 0 0 {name=MC6 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1630 0 1 {name=l383 lab=T6}
C {lab_pin.sym} 2500 1600 0 0 {name=l384 lab=IBIAS}
C {lab_pin.sym} 2540 1570 0 1 {name=l385 lab=S6}
C {lab_pin.sym} 2540 1600 0 1 {name=l386 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1800 0 0 {name=MR6 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 1 {name=l387 lab=RAMP}
C {lab_pin.sym} 2500 1800 0 0 {name=l388 lab=GR1}
C {lab_pin.sym} 2540 1770 0 1 {name=l389 lab=T6}
C {lab_pin.sym} 2540 1800 0 1 {name=l390 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2000 0 0 {name=MD6 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2030 0 1 {name=l391 lab=VSSA}
C {lab_pin.sym} 2500 2000 0 0 {name=l392 lab=GD1}
C {lab_pin.sym} 2540 1970 0 1 {name=l393 lab=T6}
C {lab_pin.sym} 2540 2000 0 1 {name=l394 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1200 0 0 {name=MU7A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 1 {name=l395 lab=Q7}
C {lab_pin.sym} 2920 1200 0 0 {name=l396 lab=D}
C {lab_pin.sym} 2960 1170 0 1 {name=l397 lab=VDDA}
C {lab_pin.sym} 2960 1200 0 1 {name=l398 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1400 0 0 {name=MU7B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1430 0 1 {name=l399 lab=S7}
C {lab_pin.sym} 2920 1400 0 0 {name=l400 lab=D}
C {lab_pin.sym} 2960 1370 0 1 {name=l401 lab=Q7}
C {lab_pin.sym} 2960 1400 0 1 {name=l402 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1600 0 0 {name=MC7 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1630 0 1 {name=l403 lab=T7}
C {lab_pin.sym} 2920 1600 0 0 {name=l404 lab=IBIAS}
C {lab_pin.sym} 2960 1570 0 1 {name=l405 lab=S7}
C {lab_pin.sym} 2960 1600 0 1 {name=l406 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1800 0 0 {name=MR7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1830 0 1 {name=l407 lab=RAMP}
C {lab_pin.sym} 2920 1800 0 0 {name=l408 lab=GR1}
C {lab_pin.sym} 2960 1770 0 1 {name=l409 lab=T7}
C {lab_pin.sym} 2960 1800 0 1 {name=l410 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2000 0 0 {name=MD7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2030 0 1 {name=l411 lab=VSSA}
C {lab_pin.sym} 2920 2000 0 0 {name=l412 lab=GD1}
C {lab_pin.sym} 2960 1970 0 1 {name=l413 lab=T7}
C {lab_pin.sym} 2960 2000 0 1 {name=l414 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=ML1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l415 lab=GR1}
C {lab_pin.sym} -20 2400 0 0 {name=l416 lab=RUN}
C {lab_pin.sym} 20 2370 0 1 {name=l417 lab=VDDA}
C {lab_pin.sym} 20 2400 0 1 {name=l418 lab=VDDA}
T {GR1 = NAND(RUN, TST)} 70 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2400 0 0 {name=ML2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 1 {name=l419 lab=GR1}
C {lab_pin.sym} 400 2400 0 0 {name=l420 lab=TST}
C {lab_pin.sym} 440 2370 0 1 {name=l421 lab=VDDA}
C {lab_pin.sym} 440 2400 0 1 {name=l422 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=ML3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l423 lab=GR1}
C {lab_pin.sym} 820 2400 0 0 {name=l424 lab=RUN}
C {lab_pin.sym} 860 2430 0 1 {name=l425 lab=N3}
C {lab_pin.sym} 860 2400 0 1 {name=l426 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2400 0 0 {name=ML4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l427 lab=N3}
C {lab_pin.sym} 1240 2400 0 0 {name=l428 lab=TST}
C {lab_pin.sym} 1280 2430 0 1 {name=l429 lab=VSSA}
C {lab_pin.sym} 1280 2400 0 1 {name=l430 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2660 0 0 {name=ML5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l431 lab=N5}
C {lab_pin.sym} -20 2660 0 0 {name=l432 lab=RUN_B}
C {lab_pin.sym} 20 2630 0 1 {name=l433 lab=VDDA}
C {lab_pin.sym} 20 2660 0 1 {name=l434 lab=VDDA}
T {GD1 = NOR(RUN_B, TST_B)} 70 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2660 0 0 {name=ML6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2690 0 1 {name=l435 lab=GD1}
C {lab_pin.sym} 400 2660 0 0 {name=l436 lab=TST_B}
C {lab_pin.sym} 440 2630 0 1 {name=l437 lab=N5}
C {lab_pin.sym} 440 2660 0 1 {name=l438 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2660 0 0 {name=ML7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 1 {name=l439 lab=GD1}
C {lab_pin.sym} 820 2660 0 0 {name=l440 lab=RUN_B}
C {lab_pin.sym} 860 2690 0 1 {name=l441 lab=VSSA}
C {lab_pin.sym} 860 2660 0 1 {name=l442 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2660 0 0 {name=ML8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 1 {name=l443 lab=GD1}
C {lab_pin.sym} 1240 2660 0 0 {name=l444 lab=TST_B}
C {lab_pin.sym} 1280 2690 0 1 {name=l445 lab=VSSA}
C {lab_pin.sym} 1280 2660 0 1 {name=l446 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 2920 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 2890 0 1 {name=l447 lab=X}
C {lab_pin.sym} 0 2950 0 1 {name=l448 lab=VSSA}
T {resistor and feedback wire} 70 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 2920 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 420 2890 0 1 {name=l449 lab=D}
C {lab_pin.sym} 420 2950 0 1 {name=l450 lab=VSSA}
T {gate line along the units} 490 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 2920 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 840 2890 0 1 {name=l451 lab=RAMP}
C {lab_pin.sym} 840 2950 0 1 {name=l452 lab=VSSA}
T {wire to ramp_cap} 910 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2920 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 2890 0 1 {name=l453 lab=IBIAS}
C {lab_pin.sym} 1260 2950 0 1 {name=l454 lab=VSSA}
T {wire} 1330 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2920 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 2890 0 1 {name=l455 lab=GATE}
C {lab_pin.sym} 1680 2950 0 1 {name=l456 lab=VSSA}
T {wire from the op-amp} 1750 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2920 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2890 0 1 {name=l457 lab=VPED}
C {lab_pin.sym} 2100 2950 0 1 {name=l458 lab=VSSA}
T {wire to ramp_cap} 2170 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MK1A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l461 lab=QK1}
C {lab_pin.sym} -20 3300 0 0 {name=l462 lab=D}
C {lab_pin.sym} 20 3270 0 1 {name=l463 lab=VDDA}
C {lab_pin.sym} 20 3300 0 1 {name=l464 lab=VDDA}
T {comparator bias: two units copy
I_ref / 10, which follows VREF / RREF} 70 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=MK1B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l465 lab=SK}
C {lab_pin.sym} -20 3500 0 0 {name=l466 lab=D}
C {lab_pin.sym} 20 3470 0 1 {name=l467 lab=QK1}
C {lab_pin.sym} 20 3500 0 1 {name=l468 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3300 0 0 {name=MK2A w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3330 0 1 {name=l469 lab=QK2}
C {lab_pin.sym} 400 3300 0 0 {name=l470 lab=D}
C {lab_pin.sym} 440 3270 0 1 {name=l471 lab=VDDA}
C {lab_pin.sym} 440 3300 0 1 {name=l472 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3500 0 0 {name=MK2B w=7u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3530 0 1 {name=l473 lab=SK}
C {lab_pin.sym} 400 3500 0 0 {name=l474 lab=D}
C {lab_pin.sym} 440 3470 0 1 {name=l475 lab=QK2}
C {lab_pin.sym} 440 3500 0 1 {name=l476 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3500 0 0 {name=MCK w=1u l=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3530 0 1 {name=l477 lab=KC}
C {lab_pin.sym} 820 3500 0 0 {name=l478 lab=IBIAS}
C {lab_pin.sym} 860 3470 0 1 {name=l479 lab=SK}
C {lab_pin.sym} 860 3500 0 1 {name=l480 lab=VDDA}
T {cascode, as on the units} 910 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3500 0 0 {name=MKD w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3470 0 1 {name=l481 lab=KC}
C {lab_pin.sym} 1240 3500 0 0 {name=l482 lab=KC}
C {lab_pin.sym} 1280 3530 0 1 {name=l483 lab=VSSA}
C {lab_pin.sym} 1280 3500 0 1 {name=l484 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3500 0 0 {name=MKO w=2u l=4u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3470 0 1 {name=l485 lab=IB_CMP}
C {lab_pin.sym} 1660 3500 0 0 {name=l486 lab=KC}
C {lab_pin.sym} 1700 3530 0 1 {name=l487 lab=VSSA}
C {lab_pin.sym} 1700 3500 0 1 {name=l488 lab=VSSA}
T {x6, sinks 5.6 uA from the comparator} 1750 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2920 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 2890 0 1 {name=l489 lab=IB_CMP}
C {lab_pin.sym} 2520 2950 0 1 {name=l490 lab=VSSA}
T {wire to the comparator} 2590 2860 0 0 0.15 0.15 {}
