v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -200 40 0 0 {name=p2 lab=SEL1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=SEL0}
C {opin.sym} -200 120 0 0 {name=p4 lab=G0}
C {opin.sym} -200 160 0 0 {name=p5 lab=G0_N}
C {opin.sym} -200 200 0 0 {name=p6 lab=G1}
C {opin.sym} -200 240 0 0 {name=p7 lab=G1_N}
C {opin.sym} -200 280 0 0 {name=p8 lab=G2}
C {opin.sym} -200 320 0 0 {name=p9 lab=G2_N}
C {opin.sym} -200 360 0 0 {name=p10 lab=G3}
C {opin.sym} -200 400 0 0 {name=p11 lab=G3_N}
C {opin.sym} -200 440 0 0 {name=p12 lab=FEN}
C {opin.sym} -200 480 0 0 {name=p13 lab=FEN_N}
C {iopin.sym} -200 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -200 560 0 0 {name=p15 lab=VSS}
T {INPUT COMPLEMENTS AND FOLLOWER ENABLE} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=SEL1_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {inverter} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=SEL1_N}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=SEL1}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=VSS}
T {inverter} -20 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=SEL0_N}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SEL0}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {inverter} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 lab=SEL0_N}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=SEL0}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=VSS}
T {inverter} 380 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=FEN_N}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {follower enable, complement} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l21 lab=FEN_N}
C {lab_pin.sym} 780 250 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 820 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=VSS}
T {follower enable, complement} 780 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=FEN}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=FEN_N}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {follower enable} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l29 lab=FEN}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=FEN_N}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
T {follower enable} 1180 295 0 0 0.2 0.2 {}
T {GATE 0} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l33 lab=G0_N}
C {lab_pin.sym} -20 750 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 20 720 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l36 lab=VDD}
T {NAND3 pull-up} -20 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 1 {name=l37 lab=G0_N}
C {lab_pin.sym} 380 750 0 0 {name=l38 lab=SEL1_N}
C {lab_pin.sym} 420 720 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l40 lab=VDD}
T {NAND3 pull-up} 380 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l41 lab=G0_N}
C {lab_pin.sym} 780 750 0 0 {name=l42 lab=SEL0_N}
C {lab_pin.sym} 820 720 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l44 lab=VDD}
T {NAND3 pull-up} 780 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=G0_N}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=S0A}
C {lab_pin.sym} 20 1000 0 1 {name=l48 lab=VSS}
T {NAND3 stack, three in series} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l49 lab=S0A}
C {lab_pin.sym} 380 1000 0 0 {name=l50 lab=SEL1_N}
C {lab_pin.sym} 420 1030 0 1 {name=l51 lab=S0B}
C {lab_pin.sym} 420 1000 0 1 {name=l52 lab=VSS}
T {NAND3 stack, three in series} 380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=M14 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l53 lab=S0B}
C {lab_pin.sym} 780 1000 0 0 {name=l54 lab=SEL0_N}
C {lab_pin.sym} 820 1030 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l56 lab=VSS}
T {NAND3 stack, three in series} 780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l57 lab=G0}
C {lab_pin.sym} 1180 750 0 0 {name=l58 lab=G0_N}
C {lab_pin.sym} 1220 720 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l60 lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l61 lab=G0}
C {lab_pin.sym} 1180 1000 0 0 {name=l62 lab=G0_N}
C {lab_pin.sym} 1220 1030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l64 lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 1045 0 0 0.2 0.2 {}
T {GATE 1} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l65 lab=G1_N}
C {lab_pin.sym} -20 1750 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 20 1720 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l68 lab=VDD}
T {NAND3 pull-up} -20 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1750 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1780 0 1 {name=l69 lab=G1_N}
C {lab_pin.sym} 380 1750 0 0 {name=l70 lab=SEL1_N}
C {lab_pin.sym} 420 1720 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 420 1750 0 1 {name=l72 lab=VDD}
T {NAND3 pull-up} 380 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1780 0 1 {name=l73 lab=G1_N}
C {lab_pin.sym} 780 1750 0 0 {name=l74 lab=SEL0}
C {lab_pin.sym} 820 1720 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 1750 0 1 {name=l76 lab=VDD}
T {NAND3 pull-up} 780 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=M20 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l77 lab=G1_N}
C {lab_pin.sym} -20 2000 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 20 2030 0 1 {name=l79 lab=S1A}
C {lab_pin.sym} 20 2000 0 1 {name=l80 lab=VSS}
T {NAND3 stack, three in series} -20 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=M21 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l81 lab=S1A}
C {lab_pin.sym} 380 2000 0 0 {name=l82 lab=SEL1_N}
C {lab_pin.sym} 420 2030 0 1 {name=l83 lab=S1B}
C {lab_pin.sym} 420 2000 0 1 {name=l84 lab=VSS}
T {NAND3 stack, three in series} 380 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=M22 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l85 lab=S1B}
C {lab_pin.sym} 780 2000 0 0 {name=l86 lab=SEL0}
C {lab_pin.sym} 820 2030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l88 lab=VSS}
T {NAND3 stack, three in series} 780 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l89 lab=G1}
C {lab_pin.sym} 1180 1750 0 0 {name=l90 lab=G1_N}
C {lab_pin.sym} 1220 1720 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l92 lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l93 lab=G1}
C {lab_pin.sym} 1180 2000 0 0 {name=l94 lab=G1_N}
C {lab_pin.sym} 1220 2030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l96 lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 2045 0 0 0.2 0.2 {}
T {GATE 2} 0 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2750 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2780 0 1 {name=l97 lab=G2_N}
C {lab_pin.sym} -20 2750 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 20 2720 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 2750 0 1 {name=l100 lab=VDD}
T {NAND3 pull-up} -20 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2750 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2780 0 1 {name=l101 lab=G2_N}
C {lab_pin.sym} 380 2750 0 0 {name=l102 lab=SEL1}
C {lab_pin.sym} 420 2720 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 420 2750 0 1 {name=l104 lab=VDD}
T {NAND3 pull-up} 380 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2750 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2780 0 1 {name=l105 lab=G2_N}
C {lab_pin.sym} 780 2750 0 0 {name=l106 lab=SEL0_N}
C {lab_pin.sym} 820 2720 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 820 2750 0 1 {name=l108 lab=VDD}
T {NAND3 pull-up} 780 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=M28 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l109 lab=G2_N}
C {lab_pin.sym} -20 3000 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 20 3030 0 1 {name=l111 lab=S2A}
C {lab_pin.sym} 20 3000 0 1 {name=l112 lab=VSS}
T {NAND3 stack, three in series} -20 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=M29 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l113 lab=S2A}
C {lab_pin.sym} 380 3000 0 0 {name=l114 lab=SEL1}
C {lab_pin.sym} 420 3030 0 1 {name=l115 lab=S2B}
C {lab_pin.sym} 420 3000 0 1 {name=l116 lab=VSS}
T {NAND3 stack, three in series} 380 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=M30 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l117 lab=S2B}
C {lab_pin.sym} 780 3000 0 0 {name=l118 lab=SEL0_N}
C {lab_pin.sym} 820 3030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l120 lab=VSS}
T {NAND3 stack, three in series} 780 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2750 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2780 0 1 {name=l121 lab=G2}
C {lab_pin.sym} 1180 2750 0 0 {name=l122 lab=G2_N}
C {lab_pin.sym} 1220 2720 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1220 2750 0 1 {name=l124 lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l125 lab=G2}
C {lab_pin.sym} 1180 3000 0 0 {name=l126 lab=G2_N}
C {lab_pin.sym} 1220 3030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 3000 0 1 {name=l128 lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 3045 0 0 0.2 0.2 {}
T {GATE 3} 0 3600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3750 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3780 0 1 {name=l129 lab=G3_N}
C {lab_pin.sym} -20 3750 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 20 3720 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 3750 0 1 {name=l132 lab=VDD}
T {NAND3 pull-up} -20 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3750 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3780 0 1 {name=l133 lab=G3_N}
C {lab_pin.sym} 380 3750 0 0 {name=l134 lab=SEL1}
C {lab_pin.sym} 420 3720 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 420 3750 0 1 {name=l136 lab=VDD}
T {NAND3 pull-up} 380 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3750 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3780 0 1 {name=l137 lab=G3_N}
C {lab_pin.sym} 780 3750 0 0 {name=l138 lab=SEL0}
C {lab_pin.sym} 820 3720 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 820 3750 0 1 {name=l140 lab=VDD}
T {NAND3 pull-up} 780 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=M36 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l141 lab=G3_N}
C {lab_pin.sym} -20 4000 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 20 4030 0 1 {name=l143 lab=S3A}
C {lab_pin.sym} 20 4000 0 1 {name=l144 lab=VSS}
T {NAND3 stack, three in series} -20 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4000 0 0 {name=M37 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l145 lab=S3A}
C {lab_pin.sym} 380 4000 0 0 {name=l146 lab=SEL1}
C {lab_pin.sym} 420 4030 0 1 {name=l147 lab=S3B}
C {lab_pin.sym} 420 4000 0 1 {name=l148 lab=VSS}
T {NAND3 stack, three in series} 380 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4000 0 0 {name=M38 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l149 lab=S3B}
C {lab_pin.sym} 780 4000 0 0 {name=l150 lab=SEL0}
C {lab_pin.sym} 820 4030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 820 4000 0 1 {name=l152 lab=VSS}
T {NAND3 stack, three in series} 780 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3750 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3780 0 1 {name=l153 lab=G3}
C {lab_pin.sym} 1180 3750 0 0 {name=l154 lab=G3_N}
C {lab_pin.sym} 1220 3720 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 3750 0 1 {name=l156 lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4000 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l157 lab=G3}
C {lab_pin.sym} 1180 4000 0 0 {name=l158 lab=G3_N}
C {lab_pin.sym} 1220 4030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 4000 0 1 {name=l160 lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1180 4045 0 0 0.2 0.2 {}
T {WIRE LOADS} 2000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l161 lab=SEL1_N}
C {lab_pin.sym} 2000 30 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l163 lab=SEL0_N}
C {lab_pin.sym} 2000 280 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l165 lab=S0A}
C {lab_pin.sym} 2000 530 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 750 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 720 0 0 {name=l167 lab=S0B}
C {lab_pin.sym} 2000 780 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l169 lab=S1A}
C {lab_pin.sym} 2000 1030 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1250 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=l171 lab=S1B}
C {lab_pin.sym} 2000 1280 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l173 lab=S2A}
C {lab_pin.sym} 2000 1530 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1750 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 0 {name=l175 lab=S2B}
C {lab_pin.sym} 2000 1780 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l177 lab=S3A}
C {lab_pin.sym} 2000 2030 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2250 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 2220 0 0 {name=l179 lab=S3B}
C {lab_pin.sym} 2000 2280 0 0 {name=l180 lab=VSS}
