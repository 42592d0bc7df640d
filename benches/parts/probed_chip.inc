* SUPPLIES
.param t_ramp=10u
VDDS vdd_source 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
RVDDD vddd_source vddd 10

* CHIP WITH A PROBE
* The leaves of crivet and crivet_core are placed here, so that the loop can be opened between the output
* follower and VREF. The shifters, the VDDD monitor and the test path are the chip's own.
xmon vddd hold hold_n vdd 0 vddd_monitor
xls4 trim4 s4_n s4 hold vdd vddd 0 level_shifter
xls3 trim3 s3 s3_n hold vdd vddd 0 level_shifter
xls2 trim2 s2 s2_n hold vdd vddd 0 level_shifter
xls1 trim1 s1 s1_n hold vdd vddd 0 level_shifter
xls0 trim0 s0 s0_n hold vdd vddd 0 level_shifter
xlsen test_en en en_n hold vdd vddd 0 level_shifter
xlss1 sel1 sel1_h sel1_hn hold vdd vddd 0 level_shifter
xlss0 sel0 sel0_h sel0_hn hold vdd vddd 0 level_shifter
xres vref x top b c z 0 core_res
xstring top t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6
+ t5 t4 t3 t2 t1 a 0 trim_string
xnpn a c z 0 npn_array
xmux a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 tap s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n 0 trim_mux
xamp tap b g d1 pbias vdd 0 error_amp
xbuf g follower irep nbias pbias vdd 0 out_follower
xbias pbias nbias irep z i4_n vdd 0 bias_mirror
xstart vref d1 run run_n i4_n pbias nbias vdd 0 startup
xtest a b c vref atest en sel1_h sel0_h pbias vdd 0 test_path

* PROBE
* A short at DC, so the transient runs the closed loop.
VPROBE follower vref dc 0 ac 1
IPROBE 0 follower dc 0 ac 0

* LOADS
* The load capacitance and a current returned into VREF are parameters of the case.
.param cload=20p ireturn=0
CREF vref 0 {cload}
IRETURN 0 vref dc {ireturn}
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
