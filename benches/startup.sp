CRIVET start-up from a 10 us supply ramp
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
.include parts/nodeset.inc

* CODE TARGET
* The working state is judged against the output that the code should give, -4% at code 0 and +4% at code 31.
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
tran 0.1u 200u
wrdata startup_wave.txt v(vref) v(vdd)
meas tran v_end avg v(vref) from=190u to=200u
meas tran peak_v max v(vref) from=0 to=200u
meas tran a_end avg v(xdut.a) from=190u to=200u
meas tran c_end avg v(xdut.c) from=190u to=200u
meas tran run_end avg v(xdut.xcore.run) from=190u to=200u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=190u to=200u
let error = abs(v(vref) - v_end) - 0.01*v_end
meas tran t_settle when error=0 cross=last
let settle_us = t_settle*1e6

* A part that rests in a wrong state (zero, or the low point with I4 on) can settle well within 1% of itself.
* The final state must therefore be the working one: output near its code's value and delta-V_BE flowing.
let target = @vtarget[dc]
let state_error_pct = abs(v_end - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
if state_error_pct > 5
  let settle_us = 1000
end
if dvbe_mv < 50
  let settle_us = 1000
end

* The start-up must have released, with I4 flowing, or the curvature branch is missing.
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if released < 1
  let settle_us = 1000
end
print peak_v state_error_pct dvbe_mv released settle_us
.endc
.end
