v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=PBIAS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {mirror reference, 4 uA unit, long for matching and output resistance} 60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=I4D}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {I4 copy, 1:1} 360 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MPS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l9 lab=I4D}
C {lab_pin.sym} 380 150 0 0 {name=l10 lab=I4_N}
C {lab_pin.sym} 420 180 0 1 {name=l11 lab=Z}
C {lab_pin.sym} 420 150 0 1 {name=l12 lab=VDD}
T {gate for I4, open until the start-up releases} 460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 30 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 700 60 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 30 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 0 0 0 {name=l15 lab=I4D}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
T {estimated wire loads} 660 -80 0 0 0.15 0.15 {}
C {iopin.sym} 1000 -60 0 0 {name=p1 lab=PBIAS}
C {iopin.sym} 1000 -30 0 0 {name=p2 lab=Z}
C {iopin.sym} 1000 0 0 0 {name=p3 lab=I4_N}
C {iopin.sym} 1000 30 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1000 60 0 0 {name=p5 lab=VSS}
