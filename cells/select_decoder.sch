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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {inverter} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {inverter} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 380 250 0 0 {name=l14 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 420 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {inverter} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=FEN_N}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {follower enable, complement} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l21 sig_type=std_logic lab=FEN_N}
C {lab_pin.sym} 780 250 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {follower enable, complement} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=FEN_N}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {follower enable} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l29 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 1180 250 0 0 {name=l30 sig_type=std_logic lab=FEN_N}
C {lab_pin.sym} 1220 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {follower enable} 1260 230 0 0 0.2 0.2 {}
T {GATE 0} 0 600.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l33 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} -20 750 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 720 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 1 {name=l37 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} 380 750 0 0 {name=l38 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 420 720 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l41 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} 780 750 0 0 {name=l42 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 820 720 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l47 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 20 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l49 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 380 1000 0 0 {name=l50 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 420 1030 0 1 {name=l51 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 420 1000 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=M14 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l53 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 780 1000 0 0 {name=l54 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 820 1030 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l57 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1180 750 0 0 {name=l58 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} 1220 720 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l61 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1180 1000 0 0 {name=l62 sig_type=std_logic lab=G0_N}
C {lab_pin.sym} 1220 1030 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 980 0 0 0.2 0.2 {}
T {GATE 1} 0 1600.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l65 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} -20 1750 0 0 {name=l66 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1720 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1750 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1780 0 1 {name=l69 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} 380 1750 0 0 {name=l70 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 420 1720 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1750 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1780 0 1 {name=l73 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} 780 1750 0 0 {name=l74 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 820 1720 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1750 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 860 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=M20 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l77 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} -20 2000 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2030 0 1 {name=l79 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 20 2000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=M21 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l81 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 380 2000 0 0 {name=l82 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 420 2030 0 1 {name=l83 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 420 2000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=M22 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l85 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 780 2000 0 0 {name=l86 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 820 2030 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 860 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l89 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1180 1750 0 0 {name=l90 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} 1220 1720 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l93 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1180 2000 0 0 {name=l94 sig_type=std_logic lab=G1_N}
C {lab_pin.sym} 1220 2030 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 1980 0 0 0.2 0.2 {}
T {GATE 2} 0 2600.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2750 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2780 0 1 {name=l97 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} -20 2750 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2720 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2750 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 60 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2750 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2780 0 1 {name=l101 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} 380 2750 0 0 {name=l102 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 420 2720 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2750 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 460 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2750 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2780 0 1 {name=l105 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} 780 2750 0 0 {name=l106 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 820 2720 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2750 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 860 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=M28 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l109 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} -20 3000 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 3030 0 1 {name=l111 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 20 3000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=M29 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l113 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 380 3000 0 0 {name=l114 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 420 3030 0 1 {name=l115 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 420 3000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 460 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=M30 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l117 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 780 3000 0 0 {name=l118 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 820 3030 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 860 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2750 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2780 0 1 {name=l121 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1180 2750 0 0 {name=l122 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} 1220 2720 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2750 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l125 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1180 3000 0 0 {name=l126 sig_type=std_logic lab=G2_N}
C {lab_pin.sym} 1220 3030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 2980 0 0 0.2 0.2 {}
T {GATE 3} 0 3600.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3750 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3780 0 1 {name=l129 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} -20 3750 0 0 {name=l130 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 3720 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3750 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 60 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3750 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3780 0 1 {name=l133 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} 380 3750 0 0 {name=l134 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 420 3720 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3750 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 460 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3750 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3780 0 1 {name=l137 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} 780 3750 0 0 {name=l138 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 820 3720 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3750 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 860 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=M36 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l141 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} -20 4000 0 0 {name=l142 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 4030 0 1 {name=l143 sig_type=std_logic lab=S3A}
C {lab_pin.sym} 20 4000 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 60 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4000 0 0 {name=M37 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l145 sig_type=std_logic lab=S3A}
C {lab_pin.sym} 380 4000 0 0 {name=l146 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 420 4030 0 1 {name=l147 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 420 4000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 460 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4000 0 0 {name=M38 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l149 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 780 4000 0 0 {name=l150 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 820 4030 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4000 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {NAND3 stack, three in series} 860 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3750 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3780 0 1 {name=l153 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1180 3750 0 0 {name=l154 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} 1220 3720 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3750 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4000 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l157 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1180 4000 0 0 {name=l158 sig_type=std_logic lab=G3_N}
C {lab_pin.sym} 1220 4030 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 4000 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {skewed low so the switch stays open while a VDD ramp is too low to set the inputs} 1260 3980 0 0 0.2 0.2 {}
T {WIRE LOADS} 2000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l161 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 2000 30 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l163 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 2000 280 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l165 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 2000 530 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 750 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 720 0 0 {name=l167 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 2000 780 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l169 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 2000 1030 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1250 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=l171 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 2000 1280 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l173 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 2000 1530 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1750 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 0 {name=l175 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2000 1780 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l177 sig_type=std_logic lab=S3A}
C {lab_pin.sym} 2000 2030 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2250 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 2220 0 0 {name=l179 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 2000 2280 0 0 {name=l180 sig_type=std_logic lab=VSS}
