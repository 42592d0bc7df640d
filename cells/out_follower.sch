v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MO l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {source half of the output, 24 uA at tt, wide for weak inversion} 60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MZ l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IREP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=H}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=REPL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {replica of MA at the same density, its source follows VREF} 360 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=RZ w=1e-6 l=1165e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=REPL}
C {lab_pin.sym} 600 60 0 0 {name=l10 lab=VSS}
T {300k sets the 4 uA I4 reference as VREF/RZ} 560 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MB l=1u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 80 300 0 0 {name=l16 lab=G}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 120 300 0 1 {name=l18 lab=VSS}
T {level shift, copies MO's VGS at 1 uA} 60 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPD l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=P}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=P}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=N1}
T {diode of the translinear loop, own well} 360 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MIB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l23 lab=P}
C {lab_pin.sym} 680 300 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 720 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l26 lab=VSS}
T {1 uA from the bias cell} 660 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MP l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l28 lab=P}
C {lab_pin.sym} 1020 270 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 1020 300 0 1 {name=l30 lab=VREF}
T {sink half, follows G through MB and MPD} 960 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MCL l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 1280 300 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 1320 330 0 1 {name=l33 lab=G}
C {lab_pin.sym} 1320 300 0 1 {name=l34 lab=VSS}
T {keeps G above VREF less one threshold} 1260 220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 30 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 0 0 0 {name=l11 lab=REPL}
C {lab_pin.sym} 800 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 30 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l13 lab=G}
C {lab_pin.sym} 900 60 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 30 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 1000 60 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 30 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l37 lab=P}
C {lab_pin.sym} 1100 60 0 0 {name=l38 lab=VSS}
T {estimated wire loads} 760 -80 0 0 0.15 0.15 {}
C {iopin.sym} 1500 -60 0 0 {name=p1 lab=G}
C {iopin.sym} 1500 -30 0 0 {name=p2 lab=VREF}
C {iopin.sym} 1500 0 0 0 {name=p3 lab=IREP}
C {iopin.sym} 1500 30 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} 1500 120 0 0 {name=p7 lab=PBIAS}
C {iopin.sym} 1500 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1500 90 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MA l=1u w=3.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l39 lab=H}
C {lab_pin.sym} 380 -300 0 0 {name=l40 lab=H}
C {lab_pin.sym} 420 -270 0 1 {name=l41 lab=VREF}
C {lab_pin.sym} 420 -300 0 1 {name=l42 lab=VSS}
T {diode on VREF, H sits one VGS above VREF whatever the load} 360 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MIH l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l43 lab=H}
C {lab_pin.sym} 680 -300 0 0 {name=l44 lab=PBIAS}
C {lab_pin.sym} 720 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l46 lab=VDD}
T {0.5 uA from the bias cell} 660 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 30 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 0 0 0 {name=l47 lab=H}
C {lab_pin.sym} 1200 60 0 0 {name=l48 lab=VSS}
