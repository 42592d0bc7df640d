CRIVET VDDD removed while test mode reads VREF
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2

* SUPPLIES
* Both supplies ramp together. VDDD falls in 1 us at t_remove, and so does every pin, since the tester and
* the logic's buffers are fed from it.
.param t_ramp=10u t_test=80u t_remove=120u
VDDS vdd_source 0 pwl(0 0 {t_ramp} {vdd})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 pwl(0 0 {t_ramp} {vddd} {t_remove} {vddd} {t_remove + 1u} 0)
RVDDD vddd_source vddd 10

* LOADS
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg

* PINS
* Pins 00000 (tap 16) with test mode off until t_test, then pins 11111 (tap 15) with VREF selected, so that every
* trim bit has to move when the hold takes over. TEST_EN follows the select by 1 us, as the logic breaks before
* it makes.
VTAP15 tap15_source 0 pwl(0 0 {t_test} 0 {t_test + 100n} {vddd} {t_remove} {vddd} {t_remove + 1u} 0)
VEN en_source 0 pwl(0 0 {t_test + 1u} 0 {t_test + 1.1u} {vddd} {t_remove} {vddd} {t_remove + 1u} 0)
RT4 tap15_source trim4 1k
RT3 tap15_source trim3 1k
RT2 tap15_source trim2 1k
RT1 tap15_source trim1 1k
RT0 tap15_source trim0 1k
REN en_source test_en 1k
RS1 tap15_source sel1 1k
RS0 tap15_source sel0 1k

* CHIP
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet

.control
let stop = 145e-6
let reference_at = 80e-6
let test_at = 119.5e-6
save vdd vref atest xdut.a xdut.b xdut.c xdut.xtest.sense
+ xdut.s4 xdut.s3 xdut.s2 xdut.s1 xdut.s0 xdut.en xdut.sel1_h xdut.sel0_h xdut.xtest.fen
+ xdut.xtest.g0 xdut.xtest.g0_n xdut.xtest.g1 xdut.xtest.g1_n
+ xdut.xtest.g2 xdut.xtest.g2_n xdut.xtest.g3 xdut.xtest.g3_n @rtest[i] @ctest[i]
tran 10n $&stop 0 250n

* RUN COMPLETE
* A transient that stops early leaves the windows empty, so every figure fails at once.
let wrong_states = 1000
let vref_error_pct = 100
let reached = time[length(time) - 1] ge stop * 0.999
if reached

* WORKING STATE
* A dead core holds every switch off and every shifter at rest, so it would pass the state checks below.
* Window means are taken from the samples, since a meas result keeps only seven digits.
let reference_last = floor(mean(time le reference_at) * length(time) + 0.5) - 1
let reference_first = floor(mean(time lt reference_at - 2e-6) * length(time) + 0.5)
let end_last = length(time) - 1
let end_first = floor(mean(time lt stop - 2e-6) * length(time) + 0.5)
let vref_reference = mean(v(vref)[reference_first, reference_last])
let dvbe_reference_mv = mean(v(xdut.a)[reference_first, reference_last] - v(xdut.c)[reference_first, reference_last]) * 1e3
let vref_end = mean(v(vref)[end_first, end_last])
let dvbe_end_mv = mean(v(xdut.a)[end_first, end_last] - v(xdut.c)[end_first, end_last]) * 1e3
let dead_reference = (abs(vref_reference - 1.2) / 1.2 gt 0.05) + (dvbe_reference_mv lt 50)
let dead_end = (abs(vref_end - 1.2) / 1.2 gt 0.05) + (dvbe_end_mv lt 50)
let core_faults = (dead_reference gt 0) + (dead_end gt 0)
print vref_reference dvbe_reference_mv vref_end dvbe_end_mv core_faults

* TEST MODE, THEN REMOVED
* Just before the removal the VREF switch alone conducts, the follower drives ATEST onto VREF within 1 mV,
* and the tap code is 15. At the end the monitor holds test off, select 0 and tap 16.
let state_faults = vector(2)
let atest_drive_pct = vector(2)
let read_error_mv = 0
let point = 0
while point < 2
  let at = test_at
  if point eq 1
    let at = stop
  end
  let from = at - 5e-6
  let i = floor(mean(time le at) * length(time) + 0.5) - 1
  let rail = v(vdd)[i]
  let want = point eq 0

  * shifters within a tenth of VDD of their rails
  let outputs = vector(8)
  let outputs[0] = v(xdut.s4)[i]
  let outputs[1] = v(xdut.s3)[i]
  let outputs[2] = v(xdut.s2)[i]
  let outputs[3] = v(xdut.s1)[i]
  let outputs[4] = v(xdut.s0)[i]
  let outputs[5] = v(xdut.en)[i]
  let outputs[6] = v(xdut.sel1_h)[i]
  let outputs[7] = v(xdut.sel0_h)[i]
  let wanted = vector(8) * 0 + want
  let wanted[0] = 1 - want
  let faults = 0
  let k = 0
  while k < 8
    let faults = faults + (abs(outputs[k] - rail * wanted[k]) gt rail * 0.1)
    let k = k + 1
  end

  * switches, conducting once either device has 0.35 V of gate drive towards either side
  let sense = v(xdut.xtest.sense)[i]
  let nodes = vector(4)
  let nodes[0] = v(xdut.a)[i]
  let nodes[1] = v(xdut.b)[i]
  let nodes[2] = v(xdut.c)[i]
  let nodes[3] = v(vref)[i]
  let gates = vector(4)
  let gates[0] = v(xdut.xtest.g0)[i]
  let gates[1] = v(xdut.xtest.g1)[i]
  let gates[2] = v(xdut.xtest.g2)[i]
  let gates[3] = v(xdut.xtest.g3)[i]
  let gates_n = vector(4)
  let gates_n[0] = v(xdut.xtest.g0_n)[i]
  let gates_n[1] = v(xdut.xtest.g1_n)[i]
  let gates_n[2] = v(xdut.xtest.g2_n)[i]
  let gates_n[3] = v(xdut.xtest.g3_n)[i]
  let k = 0
  while k < 4
    let low = nodes[k]
    let high = sense
    if sense lt nodes[k]
      let low = sense
      let high = nodes[k]
    end
    let on = (((gates[k] - low) gt 0.35) + ((high - gates_n[k]) gt 0.35)) gt 0
    let faults = faults + (on ne (want * (k eq 3)))
    let k = k + 1
  end
  let faults = faults + ((v(xdut.xtest.fen)[i] gt rail / 2) ne want)

  * ATEST, by the chip's share of the probe current. A pin below 10 mV has nothing to hold.
  meas tran probe_r avg @rtest[i] from=$&from to=$&at
  meas tran probe_c avg @ctest[i] from=$&from to=$&at
  let drive_pct = 0
  if abs(probe_r) gt 1e-9
    let drive_pct = (probe_r + probe_c) / probe_r * 100
  end
  let atest_drive_pct[point] = drive_pct
  let faults = faults + ((drive_pct gt 50) ne want)
  if want
    let read_from = at - 1e-6
    meas tran atest_read avg v(atest) from=$&read_from to=$&at
    meas tran vref_read avg v(vref) from=$&read_from to=$&at
    let read_error_mv = abs(atest_read - vref_read) * 1e3
    let faults = faults + (read_error_mv gt 1)
  end
  let state_faults[point] = faults
  let point = point + 1
end
let test_mode_faults = state_faults[0]
let removed_faults = state_faults[1]
let atest_test_pct = atest_drive_pct[0]
let atest_removed_pct = atest_drive_pct[1]
print test_mode_faults read_error_mv atest_test_pct removed_faults atest_removed_pct

* FIGURES
let vref_error_pct = abs(vref_end - vref_reference) / vref_reference * 100
if core_faults gt 0
  let vref_error_pct = 100
end
let wrong_states = core_faults + test_mode_faults + removed_faults + (vref_error_pct gt 1)
end
print reached wrong_states vref_error_pct
.endc

.end
