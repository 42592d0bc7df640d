CRIVET gain from the amplifier input to VREF, by a 1 mV step in series with the tap
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3 offset=0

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

* CORE WITH AN OFFSET SOURCE
* The leaves of crivet_core are placed here so that a source can stand in series with the amplifier input.
xres vref x top b c z 0 core_res
xstring top t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 a 0 trim_string
xnpn a c z 0 npn_array
xmux a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n 0 trim_mux
VOFFSET tap tap_shifted dc {offset}
xamp tap_shifted b g pbias vdd 0 error_amp
xbuf g vref pbias vdd 0 out_follower
xbias pbias z i4_n vdd 0 bias_mirror
xstart vref g run run_n vdd 0 i4_n startup

* LOADS
xtest a b c vref atest en sel1 sel0 pbias vdd 0 test_path
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
.nodeset v(vref)=1.2 v(g)=2.1 v(x)=1.03 v(b)=0.61 v(tap)=0.61 v(c)=0.52 v(z)=0.63 v(run)={vdd} v(run_n)=0 v(i4_n)=0

.control
op
let vref_zero = v(vref)
set vref_text = "$&vref_zero"
alterparam offset=1m
reset
op
let offset_gain = abs(v(vref) - $vref_text)/1m

* Both operating points must be the working state.
if abs($vref_text - 1.2) gt 0.06
  echo the operating point is not the working state
  let offset_gain = 0
end
print offset_gain
.endc
.end
