v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {release comparator: QA against QB x8, threshold V_BE + 2 I R2, about 1.0 V} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=CQA}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=E}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {unit emitter, 50 nA at the threshold, selft=0 as in the array} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=CQB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=EB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {eight emitters, matching is not critical here} 260 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 120 0 0 {name=RE w=0.5e-6 l=369e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l9 lab=EB}
C {lab_pin.sym} 300 150 0 0 {name=l10 lab=E}
T {1.09M, 54 mV over 50 nA} 320 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 220 0 0 {name=R2A w=0.5e-6 l=1262e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 190 0 0 {name=l11 lab=E}
C {lab_pin.sym} 100 250 0 0 {name=l12 lab=E2}
T {3.73M, with R2H sets the threshold near 1.0 V} 120 220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 340 0 0 {name=R2H w=0.5e-6 l=139e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 310 0 0 {name=l13 lab=E2}
C {lab_pin.sym} 100 370 0 0 {name=l14 lab=VSS}
T {0.41M, shorted after release for 40 mV of hysteresis} 120 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 340 0 0 {name=MNH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l15 lab=E2}
C {lab_pin.sym} 280 340 0 0 {name=l16 lab=RUN}
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 320 340 0 1 {name=l18 lab=VSS}
T {hysteresis switch} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=CA}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=CA}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=VDD}
T {mirror, long and narrow for 50 nA} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=CA}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=GOOD}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=CG model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l31 lab=GOOD}
C {lab_pin.sym} 1000 180 0 0 {name=l32 lab=VSS}
T {keeps GOOD low while VDD ramps} 1020 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=GOOD}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=RUN_N}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l37 lab=RUN_N}
C {lab_pin.sym} 1180 150 0 0 {name=l38 lab=GOOD}
C {lab_pin.sym} 1220 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l40 lab=VSS}
T {minimum inverters} 1160 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=RUN_N}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=RUN}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l45 lab=RUN}
C {lab_pin.sym} 1380 150 0 0 {name=l46 lab=RUN_N}
C {lab_pin.sym} 1420 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 1620 30 0 1 {name=l51 lab=G}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=VDD}
T {pulls the follower gate up until release, outruns the amplifier's sink} 1560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l53 lab=GOOD}
C {lab_pin.sym} 100 530 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l55 lab=CA}
C {lab_pin.sym} 200 530 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l57 lab=E}
C {lab_pin.sym} 300 530 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l59 lab=RUN}
C {lab_pin.sym} 400 530 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l61 lab=RUN_N}
C {lab_pin.sym} 500 530 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l63 lab=EB}
C {lab_pin.sym} 600 530 0 0 {name=l64 lab=VSS}
T {estimated wire loads} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l65 lab=CA}
C {lab_pin.sym} 580 150 0 0 {name=l66 lab=G}
C {lab_pin.sym} 620 180 0 1 {name=l67 lab=CQA}
C {lab_pin.sym} 620 150 0 1 {name=l68 lab=VSS}
T {cascodes on G keep both npn under 1.5 V collector-emitter, and blind the comparator while G is low} 560 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l69 lab=GOOD}
C {lab_pin.sym} 780 150 0 0 {name=l70 lab=G}
C {lab_pin.sym} 820 180 0 1 {name=l71 lab=CQB}
C {lab_pin.sym} 820 150 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l73 lab=CQA}
C {lab_pin.sym} 700 530 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l75 lab=CQB}
C {lab_pin.sym} 800 530 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPL l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1020 -270 0 1 {name=l79 lab=N1}
C {lab_pin.sym} 1020 -300 0 1 {name=l80 lab=VDD}
T {about 50 nA from VDD alone, times the I4 release} 1060 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MND3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l89 lab=N1}
C {lab_pin.sym} 1580 -300 0 0 {name=l90 lab=N1}
C {lab_pin.sym} 1620 -270 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l92 lab=VSS}
T {diode for the 50 nA bias, mirrored 1:1 by MNC} 1660 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l100 lab=RUN}
C {lab_pin.sym} 2020 -270 0 1 {name=l101 lab=I4_N}
C {lab_pin.sym} 2020 -300 0 1 {name=l102 lab=VDD}
T {I4 off at once while RUN is low} 2060 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -150 0 0 {name=MNR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l103 lab=I4_N}
C {lab_pin.sym} 1980 -150 0 0 {name=l104 lab=RUN}
C {lab_pin.sym} 2020 -120 0 1 {name=l105 lab=NR}
C {lab_pin.sym} 2020 -150 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l107 lab=NR}
C {lab_pin.sym} 1980 0 0 0 {name=l108 lab=N1}
C {lab_pin.sym} 2020 30 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l110 lab=VSS}
T {copy of the 50 nA bias, discharges CD slowly} 2060 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -150 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -180 0 0 {name=l111 lab=I4_N}
C {lab_pin.sym} 2200 -120 0 0 {name=l112 lab=VSS}
T {0.5 pF, I4 comes on about 10 us after release, once the loop has settled} 2220 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l113 lab=I4_N}
C {lab_pin.sym} 1000 530 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l115 lab=N1}
C {lab_pin.sym} 1100 530 0 0 {name=l116 lab=VSS}
C {iopin.sym} 1800 -60 0 0 {name=p1 lab=VREF}
C {iopin.sym} 1800 -30 0 0 {name=p2 lab=G}
C {iopin.sym} 1800 0 0 0 {name=p3 lab=RUN}
C {iopin.sym} 1800 30 0 0 {name=p4 lab=RUN_N}
C {iopin.sym} 1800 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1800 90 0 0 {name=p6 lab=VSS}
C {iopin.sym} 1800 120 0 0 {name=p7 lab=I4_N}
