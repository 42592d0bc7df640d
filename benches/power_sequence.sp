CRIVET VDD ramp with VDDD absent and one level-shifter latch preset wrong
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2 preset=9

* SUPPLIES
* VDDD stays at 0 through the ramp and the check, and comes up at t_vddd for the tap-16 reference.
.param t_ramp=10u t_vddd=90u
VDDS vdd_source 0 pwl(0 0 {t_ramp} {vdd})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 pwl(0 0 {t_vddd} 0 {t_vddd + t_ramp} {vddd})
RVDDD vddd_source vddd 10

* LOADS
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg

* PINS
* Every pin sits at 0 V through 1 kOhm, which is pin word 00000 and tap 16 once VDDD is up.
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
REN test_en 0 1k
RS1 sel1 0 1k
RS0 sel0 0 1k

* CHIP
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet

* LATCH PRESETS
* preset 0 to 7 picks one shifter in the order below, 8 picks all of them and 9 none. A preset latch starts
* with OUT high, Y at the final VDD and X at 0. The supply starts at 0, so Y is clamped to a diode drop above
* it at once, which is the largest imbalance the latch can hold at power-up. The other latches start at 0 V on
* both sides, their natural state.
.func wrong(k) {vdd*((preset == k) + (preset == 8))}
.ic v(xdut.xls4.x)=0 v(xdut.xls4.y)={wrong(0)}
.ic v(xdut.xls3.x)=0 v(xdut.xls3.y)={wrong(1)}
.ic v(xdut.xls2.x)=0 v(xdut.xls2.y)={wrong(2)}
.ic v(xdut.xls1.x)=0 v(xdut.xls1.y)={wrong(3)}
.ic v(xdut.xls0.x)=0 v(xdut.xls0.y)={wrong(4)}
.ic v(xdut.xlsen.x)=0 v(xdut.xlsen.y)={wrong(5)}
.ic v(xdut.xlss1.x)=0 v(xdut.xlss1.y)={wrong(6)}
.ic v(xdut.xlss0.x)=0 v(xdut.xlss0.y)={wrong(7)}

.control
let stop = 140e-6
let check_at = 90e-6
let reference_at = stop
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
let check_last = floor(mean(time le check_at) * length(time) + 0.5) - 1
let check_first = floor(mean(time lt check_at - 2e-6) * length(time) + 0.5)
let reference_last = length(time) - 1
let reference_first = floor(mean(time lt reference_at - 2e-6) * length(time) + 0.5)
let vref_check = mean(v(vref)[check_first, check_last])
let dvbe_check_mv = mean(v(xdut.a)[check_first, check_last] - v(xdut.c)[check_first, check_last]) * 1e3
let vref_reference = mean(v(vref)[reference_first, reference_last])
let dvbe_reference_mv = mean(v(xdut.a)[reference_first, reference_last] - v(xdut.c)[reference_first, reference_last]) * 1e3
let dead_check = (abs(vref_check - 1.2) / 1.2 gt 0.05) + (dvbe_check_mv lt 50)
let dead_reference = (abs(vref_reference - 1.2) / 1.2 gt 0.05) + (dvbe_reference_mv lt 50)
let core_faults = (dead_check gt 0) + (dead_reference gt 0)
print vref_check dvbe_check_mv vref_reference dvbe_reference_mv core_faults

* STATE AT THE CHECK
* Held by the monitor: test off, select 0 and tap 16, with each shifter within a tenth of VDD of its rail.
let i = check_last
let rail = v(vdd)[i]
let outputs = vector(8)
let outputs[0] = v(xdut.s4)[i]
let outputs[1] = v(xdut.s3)[i]
let outputs[2] = v(xdut.s2)[i]
let outputs[3] = v(xdut.s1)[i]
let outputs[4] = v(xdut.s0)[i]
let outputs[5] = v(xdut.en)[i]
let outputs[6] = v(xdut.sel1_h)[i]
let outputs[7] = v(xdut.sel0_h)[i]
let wanted = vector(8) * 0
let wanted[0] = 1
let shifters_wrong = 0
let k = 0
while k < 8
  let shifters_wrong = shifters_wrong + (abs(outputs[k] - rail * wanted[k]) gt rail * 0.1)
  let k = k + 1
end

* A switch counts as conducting once either device has 0.35 V of gate drive towards either side.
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
let gates_on = 0
let k = 0
while k < 4
  let low = nodes[k]
  let high = sense
  if sense lt nodes[k]
    let low = sense
    let high = nodes[k]
  end
  let gates_on = gates_on + ((((gates[k] - low) gt 0.35) + ((high - gates_n[k]) gt 0.35)) gt 0)
  let k = k + 1
end
let follower_on = v(xdut.xtest.fen)[i] gt rail / 2

* The pin's share of the probe current that the chip supplies. A pin below 10 mV has nothing to hold.
let check_from = check_at - 5e-6
meas tran probe_r avg @rtest[i] from=$&check_from to=$&check_at
meas tran probe_c avg @ctest[i] from=$&check_from to=$&check_at
let atest_drive_pct = 0
if abs(probe_r) gt 1e-9
  let atest_drive_pct = (probe_r + probe_c) / probe_r * 100
end
let atest_driven = atest_drive_pct gt 50
print shifters_wrong gates_on follower_on atest_drive_pct

* FIGURES
let vref_error_pct = abs(vref_check - vref_reference) / vref_reference * 100
if core_faults gt 0
  let vref_error_pct = 100
end
let wrong_states = core_faults + shifters_wrong + gates_on + follower_on + atest_driven + (vref_error_pct gt 1)
end
print reached wrong_states vref_error_pct
.endc

.end
