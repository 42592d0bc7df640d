v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -800 0 0 {name=p1 lab=IN}
C {opin.sym} -800 -760 0 0 {name=p2 lab=OUT}
C {ipin.sym} -800 -720 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 -680 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -800 -640 0 0 {name=p8 lab=REST}
C {ipin.sym} -800 -600 0 0 {name=p9 lab=REST_EN}
C {opin.sym} -800 -560 0 0 {name=p4 lab=READY}
C {iopin.sym} -800 -520 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -1100 0 0 {name=MBC l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -1070 0 1 {name=l70 lab=NBL}
C {lab_pin.sym} -620 -1100 0 0 {name=l71 lab=PBIAS}
C {lab_pin.sym} -580 -1130 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -580 -1100 0 1 {name=l73 lab=VDD}
T {always on, 0.25 uA, so PBIAS sees a constant load whatever EN does} -620 -1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -1100 0 0 {name=MND l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -1130 0 1 {name=l74 lab=NBL}
C {lab_pin.sym} -320 -1100 0 0 {name=l75 lab=NBL}
C {lab_pin.sym} -280 -1070 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -280 -1100 0 1 {name=l77 lab=VSS}
T {local NMOS diode} -320 -1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1100 0 0 {name=MNM l=8u w=13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l78 lab=NM}
C {lab_pin.sym} -20 -1100 0 0 {name=l79 lab=NBL}
C {lab_pin.sym} 20 -1070 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 20 -1100 0 1 {name=l81 lab=VSS}
T {4 uA into PG when on} -20 -1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -1100 0 0 {name=MES l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 1 {name=l82 lab=PG}
C {lab_pin.sym} 280 -1100 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 320 -1070 0 1 {name=l84 lab=NM}
C {lab_pin.sym} 320 -1100 0 1 {name=l85 lab=VSS}
T {bias switch, local nodes only} 280 -1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=PG}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {local PMOS diode, same size as the shared bias reference} -20 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MPU l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -770 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 280 -800 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -830 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -800 0 1 {name=l8 lab=VDD}
T {pulls PG to VDD when EN low} 280 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=MT l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 -800 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 620 -830 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -800 0 1 {name=l12 lab=VDD}
T {tail, 2 uA, long for CMRR} 580 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MA1 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -220 -500 0 0 {name=l14 lab=IN}
C {lab_pin.sym} -180 -530 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -180 -500 0 1 {name=l16 lab=VDD}
T {IN unit, 800 um2 per side, body at VDD for the 0.35 V end} -220 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MB1 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 220 -530 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 220 -500 0 1 {name=l20 lab=VDD}
T {feedback unit, OUT is the inverting input} 180 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MA2 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l21 lab=D1}
C {lab_pin.sym} -20 -500 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 20 -530 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 -500 0 1 {name=l24 lab=VDD}
T {IN unit, 800 um2 per side, body at VDD for the 0.35 V end} -20 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MB2 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 380 -500 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 420 -530 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 420 -500 0 1 {name=l28 lab=VDD}
T {feedback unit, OUT is the inverting input} 380 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=ML1 l=40u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l29 lab=D1}
C {lab_pin.sym} -220 -200 0 0 {name=l30 lab=D2}
C {lab_pin.sym} -180 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l32 lab=VSS}
T {mirror out, long L for mismatch} -220 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=ML2 l=40u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 220 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=VSS}
T {mirror diode} 180 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MS l=2u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=VSS}
T {output, gm for 100 pF, off when D1 low} 580 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1020 -230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
T {output load, 20 uA, off when PG high} 980 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MOFF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l45 lab=D1}
C {lab_pin.sym} 1380 -200 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1420 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l48 lab=VSS}
T {holds D1 low when disabled} 1380 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MIN l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=IN}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=REST_EN}
C {lab_pin.sym} 1420 130 0 1 {name=l51 lab=RM}
C {lab_pin.sym} 1420 100 0 1 {name=l52 lab=VSS}
T {holds IN at REST from EN until a gate closes, about 600 kOhm so IN settles there slowly} 1380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MINE l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l92 lab=RM}
C {lab_pin.sym} 1780 100 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 1820 130 0 1 {name=l94 lab=REST}
C {lab_pin.sym} 1820 100 0 1 {name=l95 lab=VSS}
T {opens the rest path outside test mode, so node A never sees the pair} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MPK l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l96 lab=IN}
C {lab_pin.sym} 2180 100 0 0 {name=l97 lab=ENB}
C {lab_pin.sym} 2220 130 0 1 {name=l98 lab=NBL}
C {lab_pin.sym} 2220 100 0 1 {name=l99 lab=VSS}
T {parks IN on NBL outside test mode, so the supply current through the pair's gates stays off the core} 2180 145 0 0 0.2 0.2 {}
T {NBL is near node A, which keeps the step at EN small; long for low leakage during a read} 2180 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RZ w=1u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l53 lab=D1}
C {lab_pin.sym} 1700 -170 0 0 {name=l54 lab=NZ}
T {nulling, about 26k} 1720 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=CC model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l55 lab=NZ}
C {lab_pin.sym} 2000 -170 0 0 {name=l56 lab=OUT}
T {Miller, about 15 pF, UGF below gm2/100 pF} 2020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 2300 -170 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2450 -200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2450 -230 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 2450 -170 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 2600 -170 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2750 -200 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2750 -230 0 0 {name=l63 lab=D2}
C {lab_pin.sym} 2750 -170 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 -200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l65 lab=NZ}
C {lab_pin.sym} 2900 -170 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3050 -200 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3200 -200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 -230 0 0 {name=l86 lab=NM}
C {lab_pin.sym} 3200 -170 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3050 -230 0 0 {name=l67 lab=NBL}
C {lab_pin.sym} 3050 -170 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 400 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 430 0 1 {name=lMIPd lab=ENB}
C {lab_pin.sym} -620 400 0 0 {name=lMIPg lab=EN}
C {lab_pin.sym} -580 370 0 1 {name=lMIPs lab=VDD}
C {lab_pin.sym} -580 400 0 1 {name=lMIPb lab=VDD}
T {enable, complement} -620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 650 0 0 {name=MIE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 620 0 1 {name=lMIEd lab=ENB}
C {lab_pin.sym} -620 650 0 0 {name=lMIEg lab=EN}
C {lab_pin.sym} -580 680 0 1 {name=lMIEs lab=VSS}
C {lab_pin.sym} -580 650 0 1 {name=lMIEb lab=VSS}
T {enable, complement} -620 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MDP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lMDPd lab=DLY}
C {lab_pin.sym} -20 400 0 0 {name=lMDPg lab=PG}
C {lab_pin.sym} 20 370 0 1 {name=lMDPs lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=lMDPb lab=VDD}
T {wake ramp, 0.25 uA from the follower bias once it runs} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MDR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=lMDRd lab=DLY}
C {lab_pin.sym} -20 650 0 0 {name=lMDRg lab=ENB}
C {lab_pin.sym} 20 680 0 1 {name=lMDRs lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=lMDRb lab=VSS}
T {clears the ramp at once when EN falls} -20 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MRP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=lMRPd lab=READY_N}
C {lab_pin.sym} 380 400 0 0 {name=lMRPg lab=DLY}
C {lab_pin.sym} 420 370 0 1 {name=lMRPs lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=lMRPb lab=VDD}
T {long, limits the current while DLY ramps} 380 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 650 0 0 {name=MRN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=lMRNd lab=READY_N}
C {lab_pin.sym} 380 650 0 0 {name=lMRNg lab=DLY}
C {lab_pin.sym} 420 680 0 1 {name=lMRNs lab=VSS}
C {lab_pin.sym} 420 650 0 1 {name=lMRNb lab=VSS}
T {long, limits the current while DLY ramps} 380 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MQP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=lMQPd lab=READY}
C {lab_pin.sym} 780 400 0 0 {name=lMQPg lab=READY_N}
C {lab_pin.sym} 820 370 0 1 {name=lMQPs lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=lMQPb lab=VDD}
T {gates may close} 780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 650 0 0 {name=MQN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=lMQNd lab=READY}
C {lab_pin.sym} 780 650 0 0 {name=lMQNg lab=READY_N}
C {lab_pin.sym} 820 680 0 1 {name=lMQNs lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=lMQNb lab=VSS}
T {gates may close} 780 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CD model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=lCD1 lab=DLY}
C {lab_pin.sym} 1200 530 0 0 {name=lCD2 lab=VSS}
T {about 1.5 pF, so READY rises about 10 us after EN, once the follower has settled on the input rest level} 1220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3350 -200 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3350 -230 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 3350 -170 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -200 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 -230 0 0 {name=l90 lab=READY_N}
C {lab_pin.sym} 3500 -170 0 0 {name=l91 lab=VSS}
