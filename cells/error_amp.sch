v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=INN}
C {opin.sym} -800 -520 0 0 {name=p3 lab=OUT}
C {iopin.sym} -800 -480 0 0 {name=p4 lab=D1}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -800 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {tail, 4 uA, one reference unit} -20 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=MA1 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -420 -400 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -380 -430 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -380 -400 0 1 {name=l8 lab=TAIL}
T {INP unit, 1600 um2 per side in weak inversion, body on TAIL} -420 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MB1 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=D2}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=TAIL}
T {INN unit, body on TAIL so the well follows the inputs, not VDD} 380 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MA2 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -220 -400 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -180 -430 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -180 -400 0 1 {name=l16 lab=TAIL}
T {INP unit, 1600 um2 per side in weak inversion, body on TAIL} -220 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MB2 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 620 -430 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=TAIL}
T {INN unit, body on TAIL so the well follows the inputs, not VDD} 580 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MA3 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=D1}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 20 -430 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=TAIL}
T {INP unit, 1600 um2 per side in weak inversion, body on TAIL} -20 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MB3 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 820 -430 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=TAIL}
T {INN unit, body on TAIL so the well follows the inputs, not VDD} 780 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MA4 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 180 -400 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 220 -430 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 -400 0 1 {name=l32 lab=TAIL}
T {INP unit, 1600 um2 per side in weak inversion, body on TAIL} 180 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MB4 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1020 -430 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=TAIL}
T {INN unit, body on TAIL so the well follows the inputs, not VDD} 980 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=ML1 l=40u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l37 lab=D1}
C {lab_pin.sym} -220 -100 0 0 {name=l38 lab=D2}
C {lab_pin.sym} -180 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l40 lab=VSS}
T {mirror out, long L for low load mismatch, wide so D1 sits low enough for the pair with its body on TAIL} -220 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=ML2 l=40u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l41 lab=D2}
C {lab_pin.sym} 180 -100 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 220 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l44 lab=VSS}
T {mirror diode, matched to ML1} 180 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MS l=8u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 620 -70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l48 lab=VSS}
T {second stage, short L keeps D1 light, W set for V(D1) = V(D2)} 580 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=PBIAS}
C {lab_pin.sym} 1020 -130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=VDD}
T {second stage load, 8 uA} 980 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RZ w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l53 lab=D1}
C {lab_pin.sym} 1400 -70 0 0 {name=l54 lab=NZ}
T {nulling, about 39k, zero left of p2} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -100 0 0 {name=CC1 model=cap_cmim w=30u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l55 lab=NZ}
C {lab_pin.sym} 1700 -70 0 0 {name=l56 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1850 -100 0 0 {name=CC2 model=cap_cmim w=30u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1850 -130 0 0 {name=l57 lab=NZ}
C {lab_pin.sym} 1850 -70 0 0 {name=l58 lab=OUT}
T {Miller, about 2 pF for 3 MHz GBW, two halves of 30 x 21.6 um, the largest Magic draws} 1720 -160 0 0 0.2 0.2 {}
T {Drawn in layout/error_amp.tcl, so its wiring comes from extraction, not a wire load.} 2000 -110 0 0 0.2 0.2 {}
