CRIVET delta-V_BE read twice through ATEST
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.include parts/board.inc
.include parts/pins.inc
.param enable=1 select=0

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref atest xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n
let code_target = @vtarget[dc]
let half_vdd = @vdds[dc]/2

* Node A, then node C, each read into 10 MOhm and 100 pF
tran 0.1u 150u
meas tran atest_a avg v(atest) from=140u to=150u
meas tran node_a avg v(xdut.a) from=140u to=150u
meas tran vref_a avg v(vref) from=140u to=150u
meas tran c_a avg v(xdut.c) from=140u to=150u
meas tran run_a avg v(xdut.xcore.run) from=140u to=150u
meas tran i4_gate_a avg v(xdut.xcore.i4_n) from=140u to=150u
let working = (abs(vref_a - code_target)/code_target lt 0.05) * ((node_a - c_a) gt 0.05)
let working = working * (run_a gt half_vdd) * (i4_gate_a lt half_vdd)
set atest_a_text = "$&atest_a"
set node_a_text = "$&node_a"
set working_a_text = "$&working"
alterparam select=2
reset
save vref atest xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n
tran 0.1u 150u
meas tran atest_c avg v(atest) from=140u to=150u
meas tran node_c avg v(xdut.c) from=140u to=150u
meas tran vref_c avg v(vref) from=140u to=150u
meas tran a_c avg v(xdut.a) from=140u to=150u
meas tran run_c avg v(xdut.xcore.run) from=140u to=150u
meas tran i4_gate_c avg v(xdut.xcore.i4_n) from=140u to=150u
let working = (abs(vref_c - code_target)/code_target lt 0.05) * ((a_c - node_c) gt 0.05)
let working = working * (run_c gt half_vdd) * (i4_gate_c lt half_vdd)
let dvbe_read_mv = ($atest_a_text - atest_c)*1000
let dvbe_mv = ($node_a_text - node_c)*1000
let dvbe_error_mv = abs(dvbe_read_mv - dvbe_mv)

* WORKING STATE IN BOTH RUNS
* A dead core reads near zero on both nodes and the two errors cancel, so each run must show the output
* near its code's value, delta-V_BE flowing and the start-up released with I4 on.
let both_working = $working_a_text * working
if both_working < 1
  let dvbe_error_mv = 1000
end
print dvbe_read_mv dvbe_mv dvbe_error_mv both_working
.endc
.end
