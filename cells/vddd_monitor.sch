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
T {REFERENCE CURRENT} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode, about 0.3 uA through RREF} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RREF w=0.5e-6 l=3000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=VSS}
T {8.9M, so the load falls with VDD - |Vtp| only} 20 290 0 0 0.2 0.2 {}
T {SENSE AND LOAD} 800 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPL l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=PB}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=DET}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VDD}
T {load, a 1:1 copy of the reference} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPH l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=H}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VDD}
T {hysteresis, 5% more load in hold} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPS l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l15 lab=H}
C {lab_pin.sym} 1180 300 0 0 {name=l16 lab=HOLD_N}
C {lab_pin.sym} 1220 330 0 1 {name=l17 lab=DET}
C {lab_pin.sym} 1220 300 0 1 {name=l18 lab=VDD}
T {closed in hold} 1180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M1 l=6u w=0.55u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l19 lab=DET}
C {lab_pin.sym} 780 600 0 0 {name=l20 lab=VDDD}
C {lab_pin.sym} 820 630 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l22 lab=VSS}
T {sets the trip, weak ratio keeps it in moderate inversion} 780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 650 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1200 680 0 0 {name=l24 lab=DET}
T {keeps DET at VDD during a supply ramp} 1220 640 0 0 0.2 0.2 {}
T {OUTPUT} 1800 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=DET}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=HOLD_N}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {long to limit crowbar while DET crosses} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=HOLD_N}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=DET}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
T {long to limit crowbar while DET crosses} 1780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l34 lab=HOLD_N}
C {lab_pin.sym} 2220 30 0 1 {name=l35 lab=HOLD}
C {lab_pin.sym} 2220 0 0 1 {name=l36 lab=VDD}
T {drives eight shifters} 2180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l37 lab=HOLD}
C {lab_pin.sym} 2180 300 0 0 {name=l38 lab=HOLD_N}
C {lab_pin.sym} 2220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=l40 lab=VSS}
T {drives eight shifters} 2180 345 0 0 0.2 0.2 {}
T {WIRE LOADS} 2600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l41 lab=DET}
C {lab_pin.sym} 2600 30 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 3000 30 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l45 lab=H}
C {lab_pin.sym} 3400 30 0 0 {name=l46 lab=VSS}
