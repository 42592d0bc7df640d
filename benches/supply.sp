CRIVET supply current in normal mode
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
.control
save vdd vref xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n i(VDDS)

* The current is taken from a transient, since an operating point can leave the shifters' latches undecided.
tran 0.1u 200u
meas tran idd avg i(VDDS) from=180u to=200u
meas tran vref_v avg v(vref) from=180u to=200u
meas tran a_end avg v(xdut.a) from=180u to=200u
meas tran c_end avg v(xdut.c) from=180u to=200u
meas tran run_end avg v(xdut.xcore.run) from=180u to=200u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=180u to=200u
let idd_ua = -idd*1e6

* WORKING STATE
* A dead core draws well under a microampere, so the current only counts with the output near its code's
* value, delta-V_BE flowing and the start-up released with I4 on.
let code_target = @vtarget[dc]
let state_error_pct = abs(vref_v - code_target)/code_target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if state_error_pct > 5
  let idd_ua = 1000
end
if dvbe_mv < 50
  let idd_ua = 1000
end
if released < 1
  let idd_ua = 1000
end
print vref_v state_error_pct dvbe_mv released idd_ua
.endc
.end
