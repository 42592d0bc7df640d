CRIVET supply dip of 10 us, then recovery of the core
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2 dip=1.2
.include parts/board.inc
.include parts/pins.inc

* DIP LEVEL
VDIP dip_level 0 {dip}
RDIP dip_level 0 1meg

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg

* SUPPLY
* VDD falls to the dip level in 1 us at 80 us, stays 10 us and returns in 1 us, with VDDD up. The bias cell and
* the start-up must come back by themselves, since the re-arm delay runs on the bias cell's current.
.control
let v_nominal = @vdds[dc]
let v_dip = @vdip[dc]
alter @vdds[pwl] = [ 0 0 10u $&v_nominal 80u $&v_nominal 81u $&v_dip 91u $&v_dip 92u $&v_nominal ]
save vref vdd xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n xdut.pbias
tran 0.1u 250u
meas tran v_before avg v(vref) from=70u to=80u
meas tran v_low min v(vref) from=80u to=92u
meas tran v_end avg v(vref) from=240u to=250u
meas tran a_end avg v(xdut.a) from=240u to=250u
meas tran c_end avg v(xdut.c) from=240u to=250u
meas tran run_end avg v(xdut.xcore.run) from=240u to=250u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=240u to=250u
let error = abs(v(vref) - v_end) - 0.01*v_end
let t_settle = -1
meas tran t_settle when error=0 cross=last from=92u to=250u
let recovery_us = (t_settle - 92e-6)*1e6
if t_settle lt 0
  let recovery_us = 0
end

* WORKING STATE
let target = @vtarget[dc]
let state_error_pct = abs(v_end - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt v_nominal/2) * (i4_gate_end lt v_nominal/2)
if state_error_pct > 5
  let recovery_us = 1000
end
if dvbe_mv < 50
  let recovery_us = 1000
end
if released < 1
  let recovery_us = 1000
end
print v_dip v_before v_low v_end state_error_pct dvbe_mv released recovery_us
.endc
.end
