v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VDDD}
C {opin.sym} -200 40 0 0 {name=p2 lab=HOLD}
C {opin.sym} -200 80 0 0 {name=p3 lab=HOLD_N}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
T {SENSE AND LOAD} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M1 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l1 lab=DET}
C {lab_pin.sym} -20 1500 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 1530 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l4 lab=VSS}
T {sets the trip at Vth plus the overdrive for the load current} -20 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {a tenth of the stack, shorted in hold} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M3 l=45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l9 lab=N2}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=VDD}
T {load stack, 0.15 uA at 3.3 V} -20 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M4 l=45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=N3}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l15 lab=N2}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=VDD}
T {load stack, 0.15 uA at 3.3 V} -20 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M5 l=45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l17 lab=N4}
C {lab_pin.sym} -20 750 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l19 lab=N3}
C {lab_pin.sym} 20 750 0 1 {name=l20 lab=VDD}
T {load stack, 0.15 uA at 3.3 V} -20 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M6 l=45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=DET}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 970 0 1 {name=l23 lab=N4}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {load stack, 0.15 uA at 3.3 V} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=HOLD_N}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=VDD}
T {hysteresis, raises the load 10% in hold} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 400 1030 0 0 {name=l30 lab=DET}
T {keeps DET at VDD during a supply ramp} 420 990 0 0 0.2 0.2 {}
T {OUTPUT} 800 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=HOLD_N}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=DET}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l34 lab=VDD}
T {long to limit crowbar while DET crosses} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l35 lab=HOLD_N}
C {lab_pin.sym} 780 250 0 0 {name=l36 lab=DET}
C {lab_pin.sym} 820 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l38 lab=VSS}
T {long to limit crowbar while DET crosses} 780 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=HOLD}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=HOLD_N}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l42 lab=VDD}
T {drives eight shifters} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l43 lab=HOLD}
C {lab_pin.sym} 1180 250 0 0 {name=l44 lab=HOLD_N}
C {lab_pin.sym} 1220 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l46 lab=VSS}
T {drives eight shifters} 1180 295 0 0 0.2 0.2 {}
T {WIRE LOADS} 1600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l47 lab=DET}
C {lab_pin.sym} 1600 30 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l49 lab=N1}
C {lab_pin.sym} 2000 30 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l51 lab=N2}
C {lab_pin.sym} 2400 30 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l53 lab=N3}
C {lab_pin.sym} 2800 30 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l55 lab=N4}
C {lab_pin.sym} 3200 30 0 0 {name=l56 lab=VSS}
