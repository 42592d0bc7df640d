v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=PBIAS}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=NBIAS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IREP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=Z}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=I4_N}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
T {self-biased reference for the amplifier, test follower and start-up, independent of G} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=PBIAS}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {PBIAS diode, 2 uA, half a 4 uA unit} -20 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=NBIAS}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
T {1:1 copy into MN1} 280 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {NBIAS diode} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {K = 4, repeated} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 0 0 0 {name=MN2B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} 830 0 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 870 30 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 870 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MN2C l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=PBIAS}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=S2}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 0 0 0 {name=MN2D l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l25 lab=PBIAS}
C {lab_pin.sym} 1330 0 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 1370 30 0 1 {name=l27 lab=S2}
C {lab_pin.sym} 1370 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RS w=1e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 lab=S2}
C {lab_pin.sym} 1600 30 0 0 {name=l30 lab=VSS}
T {68k, sets 2 uA a branch at tt, 27 C} 1620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=ML l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=SU}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=VDD}
T {leaker, 0.2 to 0.3 uA, charges SU while the cell is off} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l35 lab=SU}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 320 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l38 lab=VSS}
T {holds SU low once the cell runs} 280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=PBIAS}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=SU}
C {lab_pin.sym} 620 330 0 1 {name=l41 lab=NBIAS}
C {lab_pin.sym} 620 300 0 1 {name=l42 lab=VSS}
T {kick from PBIAS into NBIAS, off in operation} 580 345 0 0 0.2 0.2 {}
T {I4 reference from the replica Mz only} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MPR l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l43 lab=IREP}
C {lab_pin.sym} -20 650 0 0 {name=l44 lab=IREP}
C {lab_pin.sym} 20 620 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 650 0 1 {name=l46 lab=VDD}
T {replica diode, VREF/RZ, 4 uA} -20 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 650 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 680 0 1 {name=l47 lab=I4D}
C {lab_pin.sym} 280 650 0 0 {name=l48 lab=IREP}
C {lab_pin.sym} 320 620 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 320 650 0 1 {name=l50 lab=VDD}
T {I4 copy, 1:1} 280 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 650 0 0 {name=MPS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 680 0 1 {name=l51 lab=Z}
C {lab_pin.sym} 580 650 0 0 {name=l52 lab=I4_N}
C {lab_pin.sym} 620 620 0 1 {name=l53 lab=I4D}
C {lab_pin.sym} 620 650 0 1 {name=l54 lab=VDD}
T {I4 gate, open after release} 580 695 0 0 0.2 0.2 {}
T {estimated wire loads} 1100 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 700 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l55 lab=PBIAS}
C {lab_pin.sym} 1100 730 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 700 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1250 670 0 0 {name=l57 lab=I4D}
C {lab_pin.sym} 1250 730 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 1400 730 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1550 700 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1550 670 0 0 {name=l61 lab=IREP}
C {lab_pin.sym} 1550 730 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 700 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l63 lab=SU}
C {lab_pin.sym} 1700 730 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1850 700 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1850 670 0 0 {name=l65 lab=S2}
C {lab_pin.sym} 1850 730 0 0 {name=l66 lab=VSS}
T {B pulled down through Rc while I4 is held off, so the loop rises with margin} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MZS l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l67 lab=Z}
C {lab_pin.sym} -20 1000 0 0 {name=l68 lab=I4_N}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=ZS}
C {lab_pin.sym} 20 1000 0 1 {name=l70 lab=VSS}
T {open once I4 flows} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MZC l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l71 lab=ZS}
C {lab_pin.sym} 280 1000 0 0 {name=l72 lab=NBIAS}
C {lab_pin.sym} 320 1030 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l74 lab=VSS}
T {about 60 nA} 280 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l75 lab=ZS}
C {lab_pin.sym} 2000 730 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 -300 0 0 {name=CPB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2200 -270 0 0 {name=l78 lab=PBIAS}
T {3.8 pF, holds PBIAS to VDD above the loop's crossover, so the PMOS sources stop injecting supply ripple} 2220 -310 0 0 0.2 0.2 {}
