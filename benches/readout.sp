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
.control
* Node A, then node C, each read into 10 MOhm and 100 pF
tran 0.1u 150u
meas tran atest_a avg v(atest) from=140u to=150u
meas tran node_a avg v(xdut.a) from=140u to=150u
meas tran vref_a avg v(vref) from=140u to=150u
set atest_a_text = "$&atest_a"
set node_a_text = "$&node_a"
set vref_a_text = "$&vref_a"
alterparam select=2
reset
tran 0.1u 150u
meas tran atest_c avg v(atest) from=140u to=150u
meas tran node_c avg v(xdut.c) from=140u to=150u
let dvbe_read_mv = ($atest_a_text - atest_c)*1000
let dvbe_mv = ($node_a_text - node_c)*1000
let dvbe_error_mv = abs(dvbe_read_mv - dvbe_mv)

* A dead core reads zero on both nodes, so the working state is checked first.
let state_error_pct = abs($vref_a_text - 1.2)/1.2*100
if state_error_pct > 5
  let dvbe_error_mv = 1000
end
if dvbe_mv < 50
  let dvbe_error_mv = 1000
end
print dvbe_read_mv dvbe_mv dvbe_error_mv state_error_pct
.endc
.end
