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

* SUPPLY
* The board's supply source is replaced by the brown-out: up in 10 us to 3.3 V, down from 100 us at 1 V/ms to
* 1.5 V, and back at the same rate. The corner's own supply does not apply.
.control
alter @vdds[pwl] = [ 0 0 10u 3.3 100u 3.3 1.9m 1.5 3.7m 3.3 ]
save vref vdd xdut.xcore.g xdut.xcore.run
tran 0.5u 4m
meas tran v_before avg v(vref) from=80u to=100u
let outside = abs(v(vref) - v_before) - 0.001*v_before
meas tran t_leave when outside=0 cross=1 from=100u to=1.9m
meas tran vdd_leave_v find v(vdd) at=t_leave
meas tran v_peak max v(vref) from=1.9m to=4m
meas tran v_end avg v(vref) from=3.9m to=4m
let overshoot_pct = (v_peak - v_before)/v_before*100

* The chip must be back in its working state at the end, or the figures describe a dead core.
if abs(v_end - v_before) > 0.01*v_before
  let overshoot_pct = 100
end
print v_before t_leave vdd_leave_v v_peak v_end overshoot_pct
.endc
.end
