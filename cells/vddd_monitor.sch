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
T {SENSE PAIR} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {one unit, 20/4 keeps the pair offset small} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=20u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VDDD}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {eight units, U_T ln 8 across R2 at the trip} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2H l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=DH}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=S2}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {ninth unit in hold, about 22 mV of hysteresis} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPS l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 780 300 0 0 {name=l14 lab=HOLD_N}
C {lab_pin.sym} 820 330 0 1 {name=l15 lab=DH}
C {lab_pin.sym} 820 300 0 1 {name=l16 lab=VDD}
T {closed in hold} 780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R2 w=0.5e-6 l=500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=S2}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=S}
T {about 40 nA a side at the trip} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R1 w=0.5e-6 l=1250e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=S}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=VSS}
T {2.5 times R2, PTAT lift of the trip to about 0.81 V} 420 290 0 0 0.2 0.2 {}
T {CURRENT COMPARISON} 1400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDD}
T {long and narrow, strong inversion for matching} 1380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=D3}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {copy of the M1 current} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MN3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=D3}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=D3}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
T {long and narrow, strong inversion for matching} 1780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN4 l=50u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l33 lab=DET}
C {lab_pin.sym} 2180 300 0 0 {name=l34 lab=D3}
C {lab_pin.sym} 2220 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=l36 lab=VSS}
T {two copies of the M1 current pull DET down} 2180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 2220 30 0 1 {name=l39 lab=D2}
C {lab_pin.sym} 2220 0 0 1 {name=l40 lab=VDD}
T {matches MP1} 2180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MP4 l=40u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 2620 30 0 1 {name=l43 lab=DET}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=VDD}
T {two copies of the M2 current pull DET up} 2580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 350 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1}
C {lab_pin.sym} 2600 320 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2600 380 0 0 {name=l46 lab=DET}
T {holds DET at VDD during a supply ramp} 2620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 650 0 0 {name=CK model=cap_cmim w=6u l=6u m=1}
C {lab_pin.sym} 2600 620 0 0 {name=l47 lab=VDDD}
C {lab_pin.sym} 2600 680 0 0 {name=l48 lab=D2}
T {lowers D2 when VDDD falls fast, so HOLD returns without VDDD} 2620 640 0 0 0.2 0.2 {}
T {HOLD KEEPER} 1400 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MB l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1420 1030 0 1 {name=l79 lab=PB}
C {lab_pin.sym} 1420 1000 0 1 {name=l80 lab=VDD}
T {wide and short, 300 to 600 times the keeper current} 1380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1300 0 0 {name=RB w=0.5e-6 l=5000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l81 lab=PB}
C {lab_pin.sym} 1400 1330 0 0 {name=l82 lab=VSS}
T {0.08 to 0.33 uA, set by VDD alone} 1420 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=MK l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 1820 1030 0 1 {name=l85 lab=DET}
C {lab_pin.sym} 1820 1000 0 1 {name=l86 lab=VDD}
T {0.2 to 0.6 nA toward hold without VDDD, 1.5 to 3 mV on the trip} 1780 1045 0 0 0.2 0.2 {}
T {OUTPUT} 3200 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l50 lab=DET}
C {lab_pin.sym} 3220 30 0 1 {name=l51 lab=HOLD_N}
C {lab_pin.sym} 3220 0 0 1 {name=l52 lab=VDD}
T {long to limit crowbar while DET crosses} 3180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l53 lab=HOLD_N}
C {lab_pin.sym} 3180 300 0 0 {name=l54 lab=DET}
C {lab_pin.sym} 3220 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3220 300 0 1 {name=l56 lab=VSS}
T {long to limit crowbar while DET crosses} 3180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l58 lab=HOLD_N}
C {lab_pin.sym} 3620 30 0 1 {name=l59 lab=HOLD}
C {lab_pin.sym} 3620 0 0 1 {name=l60 lab=VDD}
T {drives eight shifters} 3580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l61 lab=HOLD}
C {lab_pin.sym} 3580 300 0 0 {name=l62 lab=HOLD_N}
C {lab_pin.sym} 3620 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3620 300 0 1 {name=l64 lab=VSS}
T {drives eight shifters} 3580 345 0 0 0.2 0.2 {}
T {WIRE LOADS} 4000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l65 lab=DET}
C {lab_pin.sym} 4000 30 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 4400 30 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 4800 30 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l71 lab=D3}
C {lab_pin.sym} 5200 30 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5600 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 0 {name=l73 lab=S}
C {lab_pin.sym} 5600 30 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6000 0 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 0 {name=l75 lab=DH}
C {lab_pin.sym} 6000 30 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6400 0 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 6400 30 0 0 {name=l88 lab=VSS}
