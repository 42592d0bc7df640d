CRIVET trim span and steps at 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.include parts/board.inc
.include parts/pins_sweep.inc
.control
tran 0.1u 740u
let volts = vector(32)
let code = 0
while code < 32
  let window_end = 100u + (code + 1)*20u
  let window_start = window_end - 5u
  meas tran code_volts avg v(vref) from=$&window_start to=$&window_end
  let volts[code] = code_volts
  let code = code + 1
end
let middle = (volts[15] + volts[16])/2
let low_pct = (volts[0] - middle)/1.2*100
let high_pct = (volts[31] - middle)/1.2*100
let mean_step = (volts[31] - volts[0])/31
let steps = volts[1,31] - volts[0,30]
let step_error = abs(steps - mean_step)/mean_step
let dnl_lsb = vecmax(step_error)
let step_pct = mean_step/1.2*100

* A core in a wrong state gives no steps at all, so the mid-code output is checked.
let state_error_pct = abs(middle - 1.2)/1.2*100
if state_error_pct > 5
  let dnl_lsb = 1000
end
print middle low_pct high_pct step_pct dnl_lsb state_error_pct

* Each code's output goes to its own plot, whose scale is the code.
set sweep_plot = $curplot
setplot new
let trim_code = vector(32)
let vref_v = {$sweep_plot}.volts
wrdata trim_curve.txt vref_v
setplot $sweep_plot
.endc
.end
