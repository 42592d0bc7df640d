CRIVET current returned into VREF by the ADC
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

* RETURNED CURRENT
* 20 uA ramped into VREF in 2 us once the chip has settled, held 30 us and ramped off in 2 us, on top of the
* rated static load.
.param t_load=80u
IRETURN 0 vref pwl(0 0 {t_load} 0 {t_load + 2u} 20u {t_load + 32u} 20u {t_load + 34u} 0)

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref vdd xdut.a xdut.c xdut.xcore.g xdut.xcore.run xdut.xcore.i4_n
tran 0.1u 150u
meas tran v_before avg v(vref) from=70u to=80u
meas tran v_high max v(vref) from=82u to=150u
meas tran v_low min v(vref) from=82u to=150u
meas tran g_low_v min v(xdut.xcore.g) from=80u to=150u
meas tran run_low min v(xdut.xcore.run) from=80u to=150u
meas tran v_end avg v(vref) from=140u to=150u
meas tran a_end avg v(xdut.a) from=140u to=150u
meas tran c_end avg v(xdut.c) from=140u to=150u
meas tran run_end avg v(xdut.xcore.run) from=140u to=150u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=140u to=150u

* Departure from the level before the load, from the end of the ramp on, including the release.
let departure_pct = max(v_high - v_before, v_before - v_low)/v_before*100
let rearm_count = run_low lt @vdds[dc]/2

* WORKING STATE
let target = @vtarget[dc]
let state_error_pct = abs(v_before - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if state_error_pct > 5
  let departure_pct = 100
end
if dvbe_mv < 50
  let departure_pct = 100
end
if released < 1
  let departure_pct = 100
end
print v_before v_high v_low g_low_v state_error_pct dvbe_mv released rearm_count departure_pct
.endc
.end
