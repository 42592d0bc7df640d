CRIVET restart after VREF is pulled low with VDD up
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
* A wide NMOS on the board pulls VREF towards VSS for 10 us once the chip has settled, as a short on the
* reference line would. Its gate is driven through 1 kOhm with 100 ns edges.
.param t_pull=100u t_held=10u
VPULL pull_source 0 pwl(0 0 {t_pull} 0 {t_pull+100n} {vdd} {t_pull+t_held} {vdd} {t_pull+t_held+100n} 0)
RPULL pull_source pull_gate 1k
XMPULL vref pull_gate 0 0 sg13_hv_nmos w=100u l=0.5u ng=10

.control
tran 0.1u 300u
let t_free = 100u + 10u + 100n
meas tran v_before avg v(vref) from=90u to=100u
meas tran v_low min v(vref) from=100u to=$&t_free
meas tran run_low min v(xdut.xcore.run) from=100u to=$&t_free
meas tran v_end avg v(vref) from=290u to=300u
meas tran a_end avg v(xdut.a) from=290u to=300u
meas tran c_end avg v(xdut.c) from=290u to=300u
meas tran run_end avg v(xdut.xcore.run) from=290u to=300u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=290u to=300u
let error = abs(v(vref) - v_end) - 0.01*v_end
meas tran t_settle when error=0 cross=last
let restart_us = (t_settle - t_free)*1e6
let rearmed = run_low lt @vdds[dc]/2

* Time from the start of the pull until RUN falls, the start-up's qualification delay.
let half = @vdds[dc]/2
let t_rearm = -1
meas tran t_rearm when v(xdut.xcore.run)=half fall=1 from=100u to=$&t_free
let rearm_delay_us = (t_rearm - 100e-6)*1e6

* The pull must have taken VREF below the re-arm level, and the chip must come back to the working state.
let state_error_pct = abs(v_end - 1.2)/1.2*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if state_error_pct > 5
  let restart_us = 1000
end
if dvbe_mv < 50
  let restart_us = 1000
end
if released < 1
  let restart_us = 1000
end
if rearmed < 1
  let restart_us = 1000
end
print v_before v_low rearmed rearm_delay_us released state_error_pct restart_us
.endc
.end
