CRIVET VDDD monitor release and hold levels

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/level_shifter.spice
.include ../build/cells/vddd_monitor.spice

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* SUPPLIES
* VDD ramps in 10 us and stays. VDDD stays at 0 until 50 us, then rises to 1.32 V and falls back at 1 mV/us,
* slowly enough that the sense node follows the ramp.
vdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 2
vddd vddd_source 0 pwl(0 0 50u 0 1370u 1.32 2690u 0)
rvddd vddd_source vddd 10

* MONITOR AND ITS LOAD
* HOLD drives the eight shifters of the chip, half of them with a high input.
xmonitor vddd hold hold_n vdd 0 vddd_monitor
xls4 vddd s4_n s4 hold vdd vddd 0 level_shifter
xls3 vddd s3 s3_n hold vdd vddd 0 level_shifter
xls2 0 s2 s2_n hold vdd vddd 0 level_shifter
xls1 vddd s1 s1_n hold vdd vddd 0 level_shifter
xls0 0 s0 s0_n hold vdd vddd 0 level_shifter
xlsen 0 en en_n hold vdd vddd 0 level_shifter
xlss1 vddd sel1_h sel1_hn hold vdd vddd 0 level_shifter
xlss0 0 sel0_h sel0_hn hold vdd vddd 0 level_shifter

* MONITOR ALONE, VDDD ABSENT AND LOW
* Two further copies on fixed supplies give a DC operating point with VDDD at 0 and 0.6 V, with no nodeset.
vdd_fixed vdd_fixed 0 {vdd}
vddd_off vddd_off 0 0
vddd_low vddd_low 0 0.6
xmonitor_off vddd_off hold_off hold_n_off vdd_fixed 0 vddd_monitor
xmonitor_low vddd_low hold_low hold_n_low vdd_fixed 0 vddd_monitor

.control
op
let supply_dc = v(vdd_fixed)
let hold_faults_dc = (v(hold_off) lt 0.9 * supply_dc) + (v(hold_n_off) gt 0.1 * supply_dc)
let hold_faults_dc = hold_faults_dc + (v(hold_low) lt 0.9 * supply_dc) + (v(hold_n_low) gt 0.1 * supply_dc)
print hold_faults_dc

save vdd vddd hold s3 sel1_h
tran 0.5u 2700u 0 1u
let end_time = time[length(time) - 1]
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* A measure that finds nothing leaves its failing default in place.
let release_v = 9.99
let hold_v = -9.99
meas tran release_v find v(vddd) when v(hold)=$&half fall=1
meas tran hold_v find v(vddd) when v(hold)=$&half rise=1 td=1370u

* HOLD must be high from the VDD ramp until VDDD arrives, and the shifters must follow their inputs between the
* two crossings and return to their default once VDDD is gone.
meas tran hold_before min v(hold) from=10u to=50u
meas tran s3_held find v(s3) at=45u
meas tran s3_released find v(s3) at=1370u
meas tran sel1_released find v(sel1_h) at=1370u
meas tran s3_end find v(s3) at=2699u
let hold_faults = (hold_before lt 0.9 * supply) + (s3_held gt 0.1 * supply) + (s3_released lt 0.9 * supply)
let hold_faults = hold_faults + (sel1_released lt 0.9 * supply) + (s3_end gt 0.1 * supply)
if end_time lt 2699e-6
  let hold_faults = 1000
  let release_v = 9.99
  let hold_v = -9.99
end
let hysteresis_mv = (release_v - hold_v) * 1000
print release_v hold_v hysteresis_mv hold_faults
.endc
.end
