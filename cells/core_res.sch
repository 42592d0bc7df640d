v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF to X, scales the core voltage to 1.200 V} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -120 0 0 {name=RTOP w=2e-6 l=149.725e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -150 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 100 -90 0 0 {name=l2 lab=X}
T {19.4k, carries both legs, so it adds PTAT} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 -120 0 0 {name=RBOT w=2e-6 l=919.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -150 0 0 {name=l3 lab=X}
C {lab_pin.sym} 300 -90 0 0 {name=l4 lab=VSS}
T {119k, about 7.5 uA} 260 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=RA w=2e-6 l=266.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 0 0 {name=l5 lab=X}
C {lab_pin.sym} 500 -90 0 0 {name=l6 lab=TOP}
T {leg A above the trim string, 7.1 uA} 460 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -120 0 0 {name=RB w=2e-6 l=1089.740e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -150 0 0 {name=l7 lab=X}
C {lab_pin.sym} 700 -90 0 0 {name=l8 lab=B}
T {leg B, 1.8 uA, four times the resistance of leg A} 660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -120 0 0 {name=R1 w=2e-6 l=426.495e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -150 0 0 {name=l9 lab=B}
C {lab_pin.sym} 900 -90 0 0 {name=l10 lab=C}
T {delta-V_BE over 1.8 uA, 7 nA in each Q2 unit keeps its collector leakage small at 125 C} 860 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 -120 0 0 {name=RC w=1e-6 l=3066.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -150 0 0 {name=l11 lab=B}
C {lab_pin.sym} 1100 -90 0 0 {name=l12 lab=Z}
T {793k, curvature term, set from a temperature sweep} 1060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -120 0 0 {name=CFF1 model=cap_cmim w=30e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1300 -90 0 0 {name=l14 lab=B}
C {sg13g2_pr/cap_cmim.sym} 1400 -120 0 0 {name=CFF2 model=cap_cmim w=30e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -150 0 0 {name=l15 lab=X}
C {lab_pin.sym} 1400 -90 0 0 {name=l16 lab=B}
T {2 pF across RB lifts the pole of the pair's gate load on B, as two halves of 30 x 21.6 um, the largest Magic draws} 1260 -240 0 0 0.15 0.15 {}
T {Drawn in layout/core_res.tcl, so its wiring comes from extraction, not a wire load.} 60 40 0 0 0.15 0.15 {}
C {iopin.sym} 1500 -150 0 0 {name=p1 lab=VREF}
C {iopin.sym} 1500 -120 0 0 {name=p2 lab=X}
C {iopin.sym} 1500 -90 0 0 {name=p3 lab=TOP}
C {iopin.sym} 1500 -60 0 0 {name=p4 lab=B}
C {iopin.sym} 1500 -30 0 0 {name=p5 lab=C}
C {iopin.sym} 1500 0 0 0 {name=p6 lab=Z}
C {iopin.sym} 1500 30 0 0 {name=p7 lab=VSS}
