CRIVET VREF disturbance as each test gate closes and opens
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2 trim=0

* SUPPLIES
.param t_ramp=10u
VDDS vdd_source 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 pwl(0 0 {t_ramp} {vddd})
RVDDD vddd_source vddd 10

* LOADS
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg

* PINS
* The select moves 2 us before TEST_EN rises and 2 us after it falls, as the logic breaks before it makes.
* Node A, B, C and VREF are selected in turn for 30 us each, from 100 us, with 10 us of test off between.
.include parts/trim_pins.inc
VEN en_source 0 pulse(0 {vddd} 100u 100n 100n {30u - 100n} 40u 4)
VS0 sel0_source 0 pwl(0 0 {132u} 0 {132.1u} {vddd} {172u} {vddd} {172.1u} 0 {212u} 0 {212.1u} {vddd})
VS1 sel1_source 0 pwl(0 0 {172u} 0 {172.1u} {vddd})
REN en_source test_en 1k
RS1 sel1_source sel1 1k
RS0 sel0_source sel0 1k

* CHIP
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg

.control
let stop = 262e-6
save vdd vref atest xdut.a xdut.b xdut.c xdut.xtest.sense xdut.xcore.run xdut.xcore.i4_n xdut.xtest.fen
tran 10n $&stop 0 100n

* RUN COMPLETE
let departure_mv = 1000
let recovery_us = 1000
let rearm_count = 1000
let reached = time[length(time) - 1] ge stop*0.999
if reached = 0
  echo the transient stopped early
  print departure_mv recovery_us rearm_count
  quit 0
end

* WORKING STATE BEFORE THE FIRST GATE
meas tran v_ready avg v(vref) from=90u to=99u
meas tran a_ready avg v(xdut.a) from=90u to=99u
meas tran c_ready avg v(xdut.c) from=90u to=99u
meas tran run_ready avg v(xdut.xcore.run) from=90u to=99u
meas tran i4_gate_ready avg v(xdut.xcore.i4_n) from=90u to=99u
let code_target = @vtarget[dc]
let state_error_pct = abs(v_ready - code_target)/code_target*100
let dvbe_mv = (a_ready - c_ready)*1000
let released = (run_ready gt @vdds[dc]/2) * (i4_gate_ready lt @vdds[dc]/2)
let working = (state_error_pct lt 5) * (dvbe_mv gt 50) * released
print state_error_pct dvbe_mv released

* EACH GATE
* The departure is the largest distance of VREF from its level just before TEST_EN rises, over the 30 us
* read and the 10 us after it falls. The recovery is the time from VREF first leaving 1 mV of that level
* until it stays within 1 mV, while the gate is closed.
let worst_departure = 0
let worst_recovery = 0
let gate = 0
while gate < 4
  let t_close = 100e-6 + 40e-6*gate
  let t_open = t_close + 30e-6
  let t_next = t_close + 40e-6
  let t_before = t_close - 1.5e-6
  let t_last = t_close - 0.1e-6
  meas tran v_before avg v(vref) from=$&t_before to=$&t_last
  let error = abs(v(vref) - v_before)
  meas tran closed_max max error from=$&t_close to=$&t_open
  meas tran opened_max max error from=$&t_open to=$&t_next
  meas tran v_low min v(vref) from=$&t_close to=$&t_next
  let departure = max(closed_max, opened_max)*1000
  let recovery = 0
  if closed_max gt 1e-3
    let t_left = -1
    let t_recovered = -1
    meas tran t_left when error=1e-3 rise=1 from=$&t_close to=$&t_open
    meas tran t_recovered when error=1e-3 cross=last from=$&t_close to=$&t_open
    let recovery = (t_recovered - t_left)*1e6
    if t_left lt t_close
      let recovery = 1000
    end
    if t_recovered lt t_left
      let recovery = 1000
    end
    if t_recovered gt t_open - 1e-6
      let recovery = 1000
    end
  end
  if gate = 0
    let departure_a_mv = departure
    let recovery_a_us = recovery
    let low_a_v = v_low
  end
  if gate = 1
    let departure_b_mv = departure
    let recovery_b_us = recovery
    let low_b_v = v_low
  end
  if gate = 2
    let departure_c_mv = departure
    let recovery_c_us = recovery
    let low_c_v = v_low
  end
  if gate = 3
    let departure_vref_mv = departure
    let recovery_vref_us = recovery
    let low_vref_v = v_low
  end
  if departure gt worst_departure
    let worst_departure = departure
  end
  if recovery gt worst_recovery
    let worst_recovery = recovery
  end
  let gate = gate + 1
end
print departure_a_mv departure_b_mv departure_c_mv departure_vref_mv
print recovery_a_us recovery_b_us recovery_c_us recovery_vref_us
print low_a_v low_b_v low_c_v low_vref_v

* START-UP STAYS RELEASED
* RUN falling below half of VDD at any time in the test window counts as one re-arm.
meas tran run_low min v(xdut.xcore.run) from=100u to=$&stop
let rearm = run_low lt @vdds[dc]/2

if working
  let departure_mv = worst_departure
  let recovery_us = worst_recovery
  let rearm_count = rearm
else
  echo the core was not in its working state before the first gate closed
end
print departure_mv recovery_us rearm_count
.endc
.end
