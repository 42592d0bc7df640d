v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {opin.sym} -200 80 0 0 {name=p3 lab=OUT_N}
C {ipin.sym} -200 120 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {INPUT INVERTER ON VDDD} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {core device, sees VDDD only} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=VSS}
T {core device, sees VDDD only} -20 295 0 0 0.2 0.2 {}
T {LATCH} 400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {long and narrow so a 1.08 V input wins at ss, -40 C, 3.6 V} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
T {matches M3} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l17 lab=X}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 420 280 0 1 {name=l19 lab=SRC}
C {lab_pin.sym} 420 250 0 1 {name=l20 lab=VSS}
T {pull-down with 0.4 V overdrive at 1.08 V, ss, -40 C} 380 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 780 250 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 820 280 0 1 {name=l23 lab=SRC}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=VSS}
T {matches M5} 780 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l25 lab=SRC}
C {lab_pin.sym} 580 500 0 0 {name=l26 lab=HOLD_N}
C {lab_pin.sym} 620 530 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l28 lab=VSS}
T {shared foot, cut in hold so the latch draws nothing} 580 545 0 0 0.2 0.2 {}
T {HOLD} 1200 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
T {forces OUT low and OUT_N high, only fights M4} 1180 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l33 lab=HOLD_N}
C {lab_pin.sym} 1180 500 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 1220 470 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l36 lab=VDD}
T {hold inverter} 1180 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l37 lab=HOLD_N}
C {lab_pin.sym} 1180 750 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 1220 780 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l40 lab=VSS}
T {hold inverter} 1180 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 800 530 0 0 {name=l42 lab=X}
T {pulls X up with a VDD ramp, so OUT starts low before HOLD can act} 820 490 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 1600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M11 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l46 lab=VDD}
T {drives the decoder and trim gates} 1580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=M12 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 1580 250 0 0 {name=l48 lab=X}
C {lab_pin.sym} 1620 280 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l50 lab=VSS}
T {drives the decoder and trim gates} 1580 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M13 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=OUT_N}
C {lab_pin.sym} 1980 0 0 0 {name=l52 lab=Y}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l54 lab=VDD}
T {drives the decoder and trim gates} 1980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M14 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l55 lab=OUT_N}
C {lab_pin.sym} 1980 250 0 0 {name=l56 lab=Y}
C {lab_pin.sym} 2020 280 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l58 lab=VSS}
T {drives the decoder and trim gates} 1980 295 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l59 lab=INB}
C {lab_pin.sym} 0 1280 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1250 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1220 0 0 {name=l61 lab=X}
C {lab_pin.sym} 400 1280 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1250 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 800 1280 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l65 lab=SRC}
C {lab_pin.sym} 1200 1280 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1250 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1220 0 0 {name=l67 lab=HOLD_N}
C {lab_pin.sym} 1600 1280 0 0 {name=l68 lab=VSS}
