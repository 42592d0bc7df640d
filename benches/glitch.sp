CRIVET VREF pulled to VSS for 0.5 us, shorter than the start-up's re-arm delay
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

* DISTURBANCE
* The wide NMOS of the restart bench pulls VREF to VSS for 0.5 us once the chip has settled, far beyond any rated
* load. The start-up must not re-arm, because VREF is low for much less than its delay of 2 to 3 us.
.param t_pull=80u t_held=0.5u
VPULL pull_source 0 pwl(0 0 {t_pull} 0 {t_pull+10n} {vdd} {t_pull+t_held} {vdd} {t_pull+t_held+10n} 0)
RPULL pull_source pull_gate 1k
XMPULL vref pull_gate 0 0 sg13_hv_nmos w=100u l=0.5u ng=10

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref vdd xdut.a xdut.c xdut.xcore.g xdut.xcore.run xdut.xcore.i4_n
tran 0.05u 130u
meas tran v_before avg v(vref) from=70u to=80u
meas tran v_low min v(vref) from=80u to=81u
meas tran run_low min v(xdut.xcore.run) from=80u to=130u
meas tran a_end avg v(xdut.a) from=125u to=130u
meas tran c_end avg v(xdut.c) from=125u to=130u
meas tran run_end avg v(xdut.xcore.run) from=125u to=130u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=125u to=130u

* RECOVERY
* From the end of the pull until VREF stays within 0.1% of its level before. A measure that finds no crossing
* keeps an older value, so it starts from -1.
let outside = abs(v(vref) - v_before) - 0.001*v_before
let t_last = -1
meas tran t_last when outside=0 cross=last from=80u to=130u
meas tran end_out avg outside from=129u to=130u
let recovery_us = (t_last - 80.5e-6)*1e6
if t_last lt 0
  let recovery_us = 1000
end
if end_out > 0
  let recovery_us = 1000
end
let rearm_count = run_low lt @vdds[dc]/2

* WORKING STATE
let target = @vtarget[dc]
let state_error_pct = abs(v_before - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if state_error_pct > 5
  let recovery_us = 1000
end
if dvbe_mv < 50
  let recovery_us = 1000
end
if released < 1
  let recovery_us = 1000
end
print v_before v_low state_error_pct dvbe_mv released rearm_count recovery_us
.endc
.end
