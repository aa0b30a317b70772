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
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TRIM5}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=TRIM0}
T {Ramp capacitor with slope trim, reset switch and bottom-plate pedestal} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=51.844u l=51.844u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
T {16.16 pF fixed part, 101 trim units of 0.16 pF} 70 -60 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CT0 w=10.275u l=10.275u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l500 lab=RAMP}
C {lab_pin.sym} 0 630 0 1 {name=l501 lab=TB0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MT0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l502 lab=TB0}
C {lab_pin.sym} -20 900 0 0 {name=l503 lab=TRIM0}
C {lab_pin.sym} 20 930 0 1 {name=l504 lab=BOT}
C {lab_pin.sym} 20 900 0 1 {name=l505 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1160 0 0 {name=CP0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1130 0 1 {name=l506 lab=TB0}
C {lab_pin.sym} 0 1190 0 1 {name=l507 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CT1 w=10.275u l=10.275u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l508 lab=RAMP}
C {lab_pin.sym} 420 630 0 1 {name=l509 lab=TB1}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l510 lab=TB1}
C {lab_pin.sym} 400 900 0 0 {name=l511 lab=TRIM1}
C {lab_pin.sym} 440 930 0 1 {name=l512 lab=BOT}
C {lab_pin.sym} 440 900 0 1 {name=l513 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 420 1160 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l514 lab=TB1}
C {lab_pin.sym} 420 1190 0 1 {name=l515 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CT2 w=10.275u l=10.275u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l516 lab=RAMP}
C {lab_pin.sym} 840 630 0 1 {name=l517 lab=TB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l518 lab=TB2}
C {lab_pin.sym} 820 900 0 0 {name=l519 lab=TRIM2}
C {lab_pin.sym} 860 930 0 1 {name=l520 lab=BOT}
C {lab_pin.sym} 860 900 0 1 {name=l521 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 1160 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1130 0 1 {name=l522 lab=TB2}
C {lab_pin.sym} 840 1190 0 1 {name=l523 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CT3 w=10.275u l=10.275u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l524 lab=RAMP}
C {lab_pin.sym} 1260 630 0 1 {name=l525 lab=TB3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=MT3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l526 lab=TB3}
C {lab_pin.sym} 1240 900 0 0 {name=l527 lab=TRIM3}
C {lab_pin.sym} 1280 930 0 1 {name=l528 lab=BOT}
C {lab_pin.sym} 1280 900 0 1 {name=l529 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 1160 0 0 {name=CP3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 1 {name=l530 lab=TB3}
C {lab_pin.sym} 1260 1190 0 1 {name=l531 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CT4 w=10.275u l=10.275u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l532 lab=RAMP}
C {lab_pin.sym} 1680 630 0 1 {name=l533 lab=TB4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MT4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l534 lab=TB4}
C {lab_pin.sym} 1660 900 0 0 {name=l535 lab=TRIM4}
C {lab_pin.sym} 1700 930 0 1 {name=l536 lab=BOT}
C {lab_pin.sym} 1700 900 0 1 {name=l537 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 1160 0 0 {name=CP4 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 1680 1130 0 1 {name=l538 lab=TB4}
C {lab_pin.sym} 1680 1190 0 1 {name=l539 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CT5 w=10.275u l=10.275u m=32 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l540 lab=RAMP}
C {lab_pin.sym} 2100 630 0 1 {name=l541 lab=TB5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MT5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l542 lab=TB5}
C {lab_pin.sym} 2080 900 0 0 {name=l543 lab=TRIM5}
C {lab_pin.sym} 2120 930 0 1 {name=l544 lab=BOT}
C {lab_pin.sym} 2120 900 0 1 {name=l545 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2100 1160 0 0 {name=CP5 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 1 {name=l546 lab=TB5}
C {lab_pin.sym} 2100 1190 0 1 {name=l547 lab=VSSA}
T {Trim bit k adds 2^k units of 0.16 pF. An off bit leaves its bottom plate
floating, so it adds only its bottom-plate and switch junction capacitance
to RAMP and no leakage path. Switches carry only the trim caps' share of
the ramp current, so they are small. The 5.12 pF bit gets 4 um to follow
the pedestal step within a few ns} 0 500 0 0 0.15 0.15 {}
T {bottom plates and switch junctions} 70 1100 0 0 0.15 0.15 {}
