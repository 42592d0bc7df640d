v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=D1}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=RUN}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=RUN_N}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=I4_N}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {release detector: QA against QB x8, threshold V_BE + 2 I R2, 1.00 to 1.05 V} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -650 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 -680 0 1 {name=l1 lab=CQA}
C {lab_pin.sym} -20 -650 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 -620 0 1 {name=l3 lab=E}
C {lab_pin.sym} 20 -650 0 1 {name=l4 lab=VSS}
T {QA, four unit instances, 10% area sigma each} -20 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -650 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 270 -680 0 1 {name=l5 lab=CQA}
C {lab_pin.sym} 230 -650 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 270 -620 0 1 {name=l7 lab=E}
C {lab_pin.sym} 270 -650 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -650 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 520 -680 0 1 {name=l9 lab=CQA}
C {lab_pin.sym} 480 -650 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 520 -620 0 1 {name=l11 lab=E}
C {lab_pin.sym} 520 -650 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 -650 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 770 -680 0 1 {name=l13 lab=CQA}
C {lab_pin.sym} 730 -650 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 770 -620 0 1 {name=l15 lab=E}
C {lab_pin.sym} 770 -650 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -950 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 20 -980 0 1 {name=l17 lab=CQB}
C {lab_pin.sym} -20 -950 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 20 -920 0 1 {name=l19 lab=EB}
C {lab_pin.sym} 20 -950 0 1 {name=l20 lab=VSS}
T {QB, four instances of eight emitters, eight times QA} -20 -905 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -950 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 270 -980 0 1 {name=l21 lab=CQB}
C {lab_pin.sym} 230 -950 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 270 -920 0 1 {name=l23 lab=EB}
C {lab_pin.sym} 270 -950 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -950 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 520 -980 0 1 {name=l25 lab=CQB}
C {lab_pin.sym} 480 -950 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 520 -920 0 1 {name=l27 lab=EB}
C {lab_pin.sym} 520 -950 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 -950 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 770 -980 0 1 {name=l29 lab=CQB}
C {lab_pin.sym} 730 -950 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 770 -920 0 1 {name=l31 lab=EB}
C {lab_pin.sym} 770 -950 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=RE w=0.5e-6 l=554e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l33 lab=EB}
C {lab_pin.sym} 600 -270 0 0 {name=l34 lab=E}
T {1.6M, 54 mV over 33 nA} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=R2A w=0.5e-6 l=1754e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l35 lab=E}
C {lab_pin.sym} 900 -270 0 0 {name=l36 lab=E2}
T {5.2M, with R2H sets the release near 1.0 V} 920 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -300 0 0 {name=R2H w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l37 lab=E2}
C {lab_pin.sym} 1200 -270 0 0 {name=l38 lab=VSS}
T {0.44M, shorted after release, about 30 mV of hysteresis} 1220 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=MNH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l39 lab=E2}
C {lab_pin.sym} 1480 -300 0 0 {name=l40 lab=RUN}
C {lab_pin.sym} 1520 -270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l42 lab=VSS}
T {hysteresis switch} 1480 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l43 lab=CA}
C {lab_pin.sym} -20 0 0 0 {name=l44 lab=VCAS}
C {lab_pin.sym} 20 30 0 1 {name=l45 lab=CQA}
C {lab_pin.sym} 20 0 0 1 {name=l46 lab=VSS}
T {cascode, keeps QA under 1.1 V} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l47 lab=GOOD}
C {lab_pin.sym} 280 0 0 0 {name=l48 lab=VCAS}
C {lab_pin.sym} 320 30 0 1 {name=l49 lab=CQB}
C {lab_pin.sym} 320 0 0 1 {name=l50 lab=VSS}
T {cascode for QB} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPF l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 620 -30 0 1 {name=l53 lab=VCAS}
C {lab_pin.sym} 620 0 0 1 {name=l54 lab=VCAS}
T {VCAS = VREF + Vsg, well on its source, so V_CE tracks V_BE and not G} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPFC l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l55 lab=VCAS}
C {lab_pin.sym} 880 0 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l58 lab=VDD}
T {follower bias, about 30 nA} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPA l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=CA}
C {lab_pin.sym} 1180 0 0 0 {name=l60 lab=CA}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l62 lab=VDD}
T {mirror, long for matching at 33 nA} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPB l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=GOOD}
C {lab_pin.sym} 1480 0 0 0 {name=l64 lab=CA}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CG model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l67 lab=GOOD}
C {lab_pin.sym} 1800 30 0 0 {name=l68 lab=VSS}
T {keeps GOOD low while VDD ramps} 1820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNL l=200u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 lab=GOOD}
C {lab_pin.sym} 2080 0 0 0 {name=l70 lab=NBIAS}
C {lab_pin.sym} 2120 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l72 lab=VSS}
T {a few nA, GOOD defaults to held when both npn are off} 2080 45 0 0 0.2 0.2 {}
T {VREF near zero: both npn are off, so GOOD is pulled down here instead} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MPLV l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l73 lab=LOWV}
C {lab_pin.sym} -20 1250 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 20 1220 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l76 lab=VDD}
T {about 30 nA} -20 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1250 0 0 {name=MNLV l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l77 lab=LOWV}
C {lab_pin.sym} 280 1250 0 0 {name=l78 lab=VREF}
C {lab_pin.sym} 320 1280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l80 lab=VSS}
T {wide, trips a little below its threshold, 0.3 to 0.7 V} 280 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=MNG l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l81 lab=GOOD}
C {lab_pin.sym} 580 1250 0 0 {name=l82 lab=LOWV}
C {lab_pin.sym} 620 1280 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l84 lab=VSS}
T {re-arms at once when VREF falls fast} 580 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l85 lab=RN0}
C {lab_pin.sym} -20 300 0 0 {name=l86 lab=GOOD}
C {lab_pin.sym} 20 270 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l88 lab=VDD}
T {minimum inverters} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l89 lab=RN0}
C {lab_pin.sym} -20 550 0 0 {name=l90 lab=GOOD}
C {lab_pin.sym} 20 580 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l93 lab=RUN}
C {lab_pin.sym} 280 300 0 0 {name=l94 lab=RUN_N}
C {lab_pin.sym} 320 270 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l97 lab=RUN}
C {lab_pin.sym} 280 550 0 0 {name=l98 lab=RUN_N}
C {lab_pin.sym} 320 580 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MKS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l101 lab=D1}
C {lab_pin.sym} 580 300 0 0 {name=l102 lab=RUN_N}
C {lab_pin.sym} 620 330 0 1 {name=l103 lab=KS}
C {lab_pin.sym} 620 300 0 1 {name=l104 lab=VSS}
T {steer switch, open after release} 580 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 550 0 0 {name=MKC l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l105 lab=KS}
C {lab_pin.sym} 580 550 0 0 {name=l106 lab=NBIAS}
C {lab_pin.sym} 620 580 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 550 0 1 {name=l108 lab=VSS}
T {0.3 uA from the amplifier's first stage, G rises on its PMOS load} 580 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l109 lab=I4_N}
C {lab_pin.sym} 880 300 0 0 {name=l110 lab=RUN}
C {lab_pin.sym} 920 270 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 920 300 0 1 {name=l112 lab=VDD}
T {I4 off at once while RUN is low} 880 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l113 lab=I4_N}
C {lab_pin.sym} 1180 300 0 0 {name=l114 lab=RUN}
C {lab_pin.sym} 1220 330 0 1 {name=l115 lab=NR}
C {lab_pin.sym} 1220 300 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=MNC l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l117 lab=NR}
C {lab_pin.sym} 1180 550 0 0 {name=l118 lab=NBIAS}
C {lab_pin.sym} 1220 580 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l120 lab=VSS}
T {about 60 nA, discharges CD slowly} 1180 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l121 lab=I4_N}
C {lab_pin.sym} 1500 430 0 0 {name=l122 lab=VSS}
T {0.5 pF, I4 comes on about 10 us after release} 1520 390 0 0 0.2 0.2 {}
T {estimated wire loads} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l123 lab=GOOD}
C {lab_pin.sym} 0 930 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 870 0 0 {name=l125 lab=CA}
C {lab_pin.sym} 150 930 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l127 lab=E}
C {lab_pin.sym} 300 930 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 900 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 870 0 0 {name=l129 lab=RUN}
C {lab_pin.sym} 450 930 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l131 lab=RUN_N}
C {lab_pin.sym} 600 930 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 900 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=l133 lab=EB}
C {lab_pin.sym} 750 930 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l135 lab=CQA}
C {lab_pin.sym} 900 930 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 900 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 870 0 0 {name=l137 lab=CQB}
C {lab_pin.sym} 1050 930 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l139 lab=VCAS}
C {lab_pin.sym} 1200 930 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 900 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 870 0 0 {name=l141 lab=I4_N}
C {lab_pin.sym} 1350 930 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l143 lab=KS}
C {lab_pin.sym} 1500 930 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1650 900 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 870 0 0 {name=l145 lab=NR}
C {lab_pin.sym} 1650 930 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l147 lab=LOWV}
C {lab_pin.sym} 1800 930 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MPQ l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l149 lab=QS}
C {lab_pin.sym} 2080 300 0 0 {name=l150 lab=PBIAS}
C {lab_pin.sym} 2120 270 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2120 300 0 1 {name=l152 lab=VDD}
T {about 120 nA, so RUN_N rises only after GOOD stays low for 2 to 3 us} 2060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CQ model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l153 lab=RUN_N}
C {lab_pin.sym} 2400 330 0 0 {name=l154 lab=VDD}
T {0.3 pF to VDD, the re-arm delay; RUN_N rises with the supply ramp, so the start-up acts from power-up and RUN never starts high} 2420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 300 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l155 lab=QS}
C {lab_pin.sym} 2600 330 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l157 lab=GOOD2}
C {lab_pin.sym} 2080 600 0 0 {name=l158 lab=RN0}
C {lab_pin.sym} 2120 570 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2120 600 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l161 lab=GOOD2}
C {lab_pin.sym} 2080 800 0 0 {name=l162 lab=RN0}
C {lab_pin.sym} 2120 830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l164 lab=VSS}
T {GOOD restored to full swing, so the slow stage below switches at a fixed level} 2060 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MPD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l165 lab=RUN_N}
C {lab_pin.sym} 2380 600 0 0 {name=l166 lab=GOOD2}
C {lab_pin.sym} 2420 570 0 1 {name=l167 lab=QS}
C {lab_pin.sym} 2420 600 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MND1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l169 lab=RUN_N}
C {lab_pin.sym} 2380 800 0 0 {name=l170 lab=GOOD2}
C {lab_pin.sym} 2420 830 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l172 lab=VSS}
T {delay stage: RUN_N rises on MPQ's current, falls at once} 2360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l173 lab=RN0}
C {lab_pin.sym} 2700 330 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l175 lab=GOOD2}
C {lab_pin.sym} 2800 330 0 0 {name=l176 lab=VSS}
