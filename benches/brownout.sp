CRIVET brown-out, VDD from 3.3 V down to 1.5 V and back at 1 V/ms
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

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg

* SUPPLY
* The board's supply source is replaced by the brown-out: up in 10 us to 3.3 V, down from 100 us at 1 V/ms to
* 1.5 V, and back at the same rate. The corner's own supply does not apply.
.control
alter @vdds[pwl] = [ 0 0 10u 3.3 100u 3.3 1.9m 1.5 3.7m 3.3 ]
save vref vdd xdut.a xdut.c xdut.xcore.g xdut.xcore.run xdut.xcore.i4_n
tran 0.5u 4m
meas tran v_before avg v(vref) from=80u to=100u
let outside = abs(v(vref) - v_before) - 0.001*v_before
meas tran t_leave when outside=0 cross=1 from=100u to=1.9m
meas tran vdd_leave_v find v(vdd) at=t_leave
meas tran v_peak max v(vref) from=1.9m to=4m
meas tran v_end avg v(vref) from=3.9m to=4m
meas tran a_end avg v(xdut.a) from=3.9m to=4m
meas tran c_end avg v(xdut.c) from=3.9m to=4m
meas tran run_end avg v(xdut.xcore.run) from=3.9m to=4m
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=3.9m to=4m
let overshoot_pct = (v_peak - v_before)/v_before*100

* WORKING STATE
* The chip must start in its working state and be back in it at the end, or the figures describe a dead or
* trapped core: output near its code's value, delta-V_BE flowing, the start-up released with I4 on.
let target = @vtarget[dc]
let state_error_pct = abs(v_before - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt 3.3/2) * (i4_gate_end lt 3.3/2)
if state_error_pct > 5
  let overshoot_pct = 100
end
if abs(v_end - v_before) > 0.01*v_before
  let overshoot_pct = 100
end
if dvbe_mv < 50
  let overshoot_pct = 100
end
if released < 1
  let overshoot_pct = 100
end
print v_before t_leave vdd_leave_v v_peak v_end state_error_pct dvbe_mv released overshoot_pct
.endc
.end
