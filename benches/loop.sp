CRIVET reference loop gain, broken at the follower output
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3

* SUPPLY AND CODE 16
* The shifters are replaced by their settled levels, since they only hold the code.
VDDS vdd_source 0 {vdd}
RVDD vdd_source vdd 2
RS4 vdd s4 1k
RS4N s4_n 0 1k
RS3 s3 0 1k
RS3N vdd s3_n 1k
RS2 s2 0 1k
RS2N vdd s2_n 1k
RS1 s1 0 1k
RS1N vdd s1_n 1k
RS0 s0 0 1k
RS0N vdd s0_n 1k
REN en 0 1k
RSEL1 sel1 0 1k
RSEL0 sel0 0 1k

* CORE WITH A PROBE
* The leaves of crivet_core are placed here so that the loop can be opened between the follower and VREF.
xres vref x top b c z 0 core_res
xstring top t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 a 0 trim_string
xnpn a c z 0 npn_array
xmux a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n 0 trim_mux
xamp tap b g pbias vdd 0 error_amp
xbuf g follower pbias vdd 0 out_follower
xbias pbias z i4_n vdd 0 bias_mirror
xstart vref g run run_n vdd 0 i4_n startup
VPROBE follower vref dc 0 ac 1
IPROBE 0 follower dc 0 ac 0

* LOADS
xtest a b c vref atest en sel1 sel0 pbias vdd 0 test_path
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
.nodeset v(vref)=1.2 v(g)=2.1 v(x)=1.03 v(b)=0.61 v(tap)=0.61 v(c)=0.52 v(z)=0.63 v(run)={vdd} v(run_n)=0 v(i4_n)=0

.control
* Tian's method: one run with the voltage probe, one with the current probe.
ac dec 20 10 100meg
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 10 100meg
let product = ac1.i(vprobe)*ac2.v(follower) - ac1.v(follower)*ac2.i(vprobe)
let loop = -1/(1 - 1/(2*product + ac1.v(follower) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
meas ac gain_1k_db find loop_db at=1k
meas ac gain_dc_db find loop_db at=10
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
.endc
.end
