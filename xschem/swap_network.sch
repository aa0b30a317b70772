v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VIN}
C {iopin.sym} 800 -200 0 0 {name=p3 lab=INP}
C {iopin.sym} 800 -170 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -110 0 0 {name=p5 lab=SW}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=SW_B}
C {iopin.sym} -300 -50 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSSA}
T {RAMP to INP, SW low} -60 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=SW_B}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=RAMP}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSSA}
T {smallest gates that keep switch
noise well under the comparator's
own; junctions on RAMP stay under
5 fF} 70 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=SW}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=RAMP}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VDDA}
T {carries RAMP above 1.2 V near the
end of the window} 70 200 0 0 0 0.2 0.2 {}
T {VIN to INN, SW low} -60 310 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=SW_B}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l13 lab=SW}
C {lab_pin.sym} 20 490 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=VDDA}
T {VIN to INP, SW high} 440 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l17 lab=SW}
C {lab_pin.sym} 520 70 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 0 0 {name=M6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l21 lab=SW_B}
C {lab_pin.sym} 520 190 0 1 {name=l22 lab=INP}
C {lab_pin.sym} 520 250 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 520 220 0 1 {name=l24 lab=VDDA}
T {RAMP to INN, SW high} 440 310 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l25 lab=SW}
C {lab_pin.sym} 520 370 0 1 {name=l26 lab=INN}
C {lab_pin.sym} 520 430 0 1 {name=l27 lab=RAMP}
C {lab_pin.sym} 520 400 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 520 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 520 0 0 {name=l29 lab=SW_B}
C {lab_pin.sym} 520 490 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 520 550 0 1 {name=l31 lab=RAMP}
C {lab_pin.sym} 520 520 0 1 {name=l32 lab=VDDA}
