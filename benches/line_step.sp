CRIVET output through 1 us supply steps between 2.7 V and 3.6 V
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2

* SUPPLIES
* VDD ramps to the low end of its range in 10 us, then steps to the high end and back in 1 us each, so that
* every corner sees the whole range. The board's 2 ohm stays in series.
.param t_ramp=10u v_low=2.7 v_high=3.6 t_up=150u t_down=250u t_edge=1u t_stop=350u
VDDS vdd_source 0 dc {v_low} pwl(0 0 {t_ramp} {v_low} {t_up} {v_low} {t_up + t_edge} {v_high}
+ {t_down} {v_high} {t_down + t_edge} {v_low})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
RVDDD vddd_source vddd 10

* LOADS
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg

* CHIP
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet
.include parts/pins.inc

.control
save vref vdd xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n xdut.xcore.g xdut.xcore.d1 xdut.pbias
tran 0.1u 350u

* WORKING STATE BEFORE EACH STEP AND AT THE END
* A dead core, or one resting with the start-up held or I4 off, would sit still through every step.
let t_up = 150u
let t_down = 250u
let t_stop = 350u
meas tran v_low1 avg v(vref) from=140u to=150u
meas tran v_high avg v(vref) from=240u to=250u
meas tran v_low2 avg v(vref) from=340u to=350u
meas tran a_end avg v(xdut.a) from=340u to=350u
meas tran c_end avg v(xdut.c) from=340u to=350u
meas tran run_low min v(xdut.xcore.run) from=140u to=150u
meas tran run_end min v(xdut.xcore.run) from=340u to=350u
meas tran i4_gate_low max v(xdut.xcore.i4_n) from=140u to=150u
meas tran i4_gate_end max v(xdut.xcore.i4_n) from=340u to=350u
let state_error_pct = max(abs(v_low1 - 1.2015), abs(v_low2 - 1.2015))/1.2015*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_low gt 2.7/2) * (run_end gt 2.7/2) * (i4_gate_low lt 2.7/2) * (i4_gate_end lt 2.7/2)

* DEPARTURE AND RECOVERY
* Each step is judged against the level before it, and recovers once VREF stays within 0.1% of the level
* that it settles to, taken over the last 10 us before the next step.
let in_up = (time ge t_up) * (time lt t_down)
let in_down = (time ge t_down) * (time le t_stop)
let departure_up_pct = vecmax(in_up*abs(v(vref) - v_low1))/v_low1*100
let departure_down_pct = vecmax(in_down*abs(v(vref) - v_high))/v_high*100
let outside_up = in_up * (abs(v(vref) - v_high) gt 0.001*v_high)
let outside_down = in_down * (abs(v(vref) - v_low2) gt 0.001*v_low2)
let last_up = vecmax(outside_up*time)
let last_down = vecmax(outside_down*time)
let recovery_up_us = 0
let recovery_down_us = 0
if last_up gt t_up
  let recovery_up_us = (last_up - t_up)*1e6
end
if last_down gt t_down
  let recovery_down_us = (last_down - t_down)*1e6
end
let departure_pct = max(departure_up_pct, departure_down_pct)
let recovery_us = max(recovery_up_us, recovery_down_us)
if state_error_pct > 5
  let departure_pct = 100
  let recovery_us = 1000
end
if dvbe_mv < 50
  let departure_pct = 100
  let recovery_us = 1000
end
if released < 1
  let departure_pct = 100
  let recovery_us = 1000
end
print v_low1 v_high v_low2 state_error_pct dvbe_mv released departure_up_pct departure_down_pct
print recovery_up_us recovery_down_us departure_pct recovery_us
.endc
.end
