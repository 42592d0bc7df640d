CRIVET 20 uA load steps of either sign on VREF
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

* LOAD STEPS
* Edges of 10 ns, 15 us apart: 20 uA drawn from VREF at 80 us and let go at 95 us, then 20 uA pushed into VREF
* at 110 us and let go at 125 us.
.param t_edge=10n
ISTEP vref 0 pwl(0 0 80u 0 {80u + t_edge} 20u 95u 20u {95u + t_edge} 0
+ 110u 0 {110u + t_edge} -20u 125u -20u {125u + t_edge} 0)

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref vdd xdut.a xdut.c xdut.xcore.g xdut.xcore.run xdut.xcore.i4_n
tran 0.05u 140u
meas tran v_before avg v(vref) from=70u to=80u
meas tran v_high max v(vref) from=80u to=140u
meas tran v_low min v(vref) from=80u to=140u
meas tran run_low min v(xdut.xcore.run) from=80u to=140u
meas tran a_end avg v(xdut.a) from=135u to=140u
meas tran c_end avg v(xdut.c) from=135u to=140u
meas tran run_end avg v(xdut.xcore.run) from=135u to=140u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=135u to=140u
let band = 0.001*v_before
let outside = abs(v(vref) - v_before) - band

* RECOVERY
* For each edge, the last time in its 15 us that VREF is outside 0.1% of its level before the first step. A
* measure that finds no crossing keeps an older value, so each starts from -1 and an edge that never leaves the
* band counts as 0. An edge still outside the band at the end of its window counts as 1000 us.
let recovery_us = 0
foreach edge 80 95 110 125
  let t_start = $edge*1e-6
  let t_stop = t_start + 15e-6
  let t_tail = t_stop - 0.5e-6
  let t_last = -1
  meas tran peak_out max outside from=$&t_start to=$&t_stop
  meas tran end_out avg outside from=$&t_tail to=$&t_stop
  if peak_out > 0
    meas tran t_last when outside=0 cross=last from=$&t_start to=$&t_stop
  end
  let edge_us = 0
  if peak_out > 0
    let edge_us = (t_last - t_start)*1e6
  end
  if t_last lt 0
    if peak_out > 0
      let edge_us = 1000
    end
  end
  if end_out > 0
    let edge_us = 1000
  end
  echo edge at $edge us: recovery $&edge_us us
  if edge_us > recovery_us
    let recovery_us = edge_us
  end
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
meas tran g_low_v min v(xdut.xcore.g) from=80u to=140u
print g_low_v v_before v_high v_low state_error_pct dvbe_mv released rearm_count recovery_us
.endc
.end
