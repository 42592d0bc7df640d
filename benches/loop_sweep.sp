CRIVET loop broken at the follower gate, sign of B minus the tap over VREF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3 i4_off=0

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

* CORE WITH THE LOOP OPEN
* The follower gate is driven from outside, and the amplifier only loads B and the tap.
xres vref x top b c z 0 core_res
xstring top t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 a 0 trim_string
xnpn a c z 0 npn_array
xmux a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n 0 trim_mux
xamp tap b amp_out pbias vdd 0 error_amp
CAMP amp_out 0 1p
xbuf g vref pbias vdd 0 out_follower
VG g_source 0 0
RG g_source g 1k
xbias pbias z i4_n vdd 0 bias_mirror
VI4 i4_n 0 {i4_off*vdd}

* LOADS
xtest a b c vref atest en sel1 sel0 pbias vdd 0 test_path
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
.control
* With I4 on, B rises above the tap at low VREF: the highest such VREF is the false rest point the start-up must clear.
dc VG 0 3.3 0.005
let difference_mv = (v(b) - v(tap))*1000
let trapped = (difference_mv gt 0) * (v(vref) lt 1.1)
let trap_top_v = vecmax(trapped * v(vref))
set trap_text = "$&trap_top_v"

* With I4 off, B must sit below the tap between 0.6 V and 1.1 V, so the loop rises by itself.
alterparam i4_off=1
reset
dc VG 0 3.3 0.005
let difference_mv = (v(b) - v(tap))*1000
let window = (v(vref) gt 0.6) * (v(vref) lt 1.1)
let rise_margin_mv = -vecmax(window * difference_mv - (1 - window)*1000)
let trap_top_v = $trap_text
print trap_top_v rise_margin_mv
.endc
.end
