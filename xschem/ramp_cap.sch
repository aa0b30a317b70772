v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RAMP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VPED}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PED}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PED_B}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSSA}
T {Ramp capacitor, reset switch and bottom-plate pedestal} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=57.7u l=57.7u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
T {20 pF, top plate on RAMP} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MRST w=1.6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=RAMP}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=VSSA}
T {2 kOhm, long channel for low leakage} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MPED w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=BOT}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=PED}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=VPED}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=VSSA}
T {bottom plate to VPED} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MGND w=20u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=BOT}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=PED_B}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VSSA}
T {carries the ramp and the discharge current, 100 Ohm} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l15 lab=BOT}
C {lab_pin.sym} 0 290 0 1 {name=l16 lab=VSSA}
T {bottom plate to substrate} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 260 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=RAMP}
C {lab_pin.sym} 420 290 0 1 {name=l18 lab=VSSA}
T {wire to the swap network} 490 200 0 0 0.15 0.15 {}
