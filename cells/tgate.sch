v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 40 0 0 {name=p2 lab=B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=G}
C {ipin.sym} -200 120 0 0 {name=p4 lab=G_N}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=3u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {carries the low end, node A at 0.4 V, same area as M2 so their channel charges cancel on node B} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=G_N}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {carries the high end, VREF at 1.2 V} 380 45 0 0 0.2 0.2 {}
