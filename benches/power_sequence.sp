CRIVET supply sequences with VDDD absent or removed
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* REFERENCE
* A normal ramp at code 16 with test mode off gives the code-16 output of this corner.
.include parts/board.inc
.include parts/pins.inc

* VDD RAMP WITHOUT VDDD
* Every pin and VDDD sit at 0 V through their usual impedances.
.subckt board_without_vddd vdd_source
RVDD vdd_source vdd 2
RVDDD vddd 0 10
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
REN test_en 0 1k
RS1 sel1 0 1k
RS0 sel0 0 1k
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet
.ends board_without_vddd

xls4 vdd_source board_without_vddd
xls3 vdd_source board_without_vddd
xls2 vdd_source board_without_vddd
xls1 vdd_source board_without_vddd
xls0 vdd_source board_without_vddd
xlsen vdd_source board_without_vddd
xlss1 vdd_source board_without_vddd
xlss0 vdd_source board_without_vddd
xall vdd_source board_without_vddd

* WRONG PRESETS
* At the start of the ramp each latch holds its wrong state (OUT high). Y is held at VDD for the first operating
* point and released with the ramp, so it is clamped to a
* diode drop above the rising supply at once, which is the largest imbalance the latch can hold at power-up.
.ic v(xls4.xdut.xls4.x)=0 v(xls4.xdut.xls4.y)={vdd}
.ic v(xls3.xdut.xls3.x)=0 v(xls3.xdut.xls3.y)={vdd}
.ic v(xls2.xdut.xls2.x)=0 v(xls2.xdut.xls2.y)={vdd}
.ic v(xls1.xdut.xls1.x)=0 v(xls1.xdut.xls1.y)={vdd}
.ic v(xls0.xdut.xls0.x)=0 v(xls0.xdut.xls0.y)={vdd}
.ic v(xlsen.xdut.xlsen.x)=0 v(xlsen.xdut.xlsen.y)={vdd}
.ic v(xlss1.xdut.xlss1.x)=0 v(xlss1.xdut.xlss1.y)={vdd}
.ic v(xlss0.xdut.xlss0.x)=0 v(xlss0.xdut.xlss0.y)={vdd}
.ic v(xall.xdut.xls4.x)=0 v(xall.xdut.xls4.y)={vdd} v(xall.xdut.xls3.x)=0 v(xall.xdut.xls3.y)={vdd}
+ v(xall.xdut.xls2.x)=0 v(xall.xdut.xls2.y)={vdd} v(xall.xdut.xls1.x)=0 v(xall.xdut.xls1.y)={vdd}
+ v(xall.xdut.xls0.x)=0 v(xall.xdut.xls0.y)={vdd} v(xall.xdut.xlsen.x)=0 v(xall.xdut.xlsen.y)={vdd}
+ v(xall.xdut.xlss1.x)=0 v(xall.xdut.xlss1.y)={vdd} v(xall.xdut.xlss0.x)=0 v(xall.xdut.xlss0.y)={vdd}

* VDDD REMOVED WITH VREF SELECTED
* Test mode reads VREF at code 15, so every trim bit has to move when the hold takes over. The logic's
* buffers and the pins fall with VDDD.
.param t_remove=100u
VDDDR vddd_removed_source 0 pwl(0 0 {t_ramp} {vddd} {t_remove} {vddd} {t_remove+1u} 0)
VPINR pins_removed_source 0 pwl(0 0 {t_ramp} {vddd} {t_remove} {vddd} {t_remove+1u} 0)
.subckt board_vddd_removed vdd_source vddd_source pins_source
RVDD vdd_source vdd 2
RVDDD vddd_source vddd 10
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
RT4 trim4 0 1k
RT3 pins_source trim3 1k
RT2 pins_source trim2 1k
RT1 pins_source trim1 1k
RT0 pins_source trim0 1k
REN pins_source test_en 1k
RS1 pins_source sel1 1k
RS0 pins_source sel0 1k
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet
.ends board_vddd_removed

xremoved vdd_source vddd_removed_source pins_removed_source board_vddd_removed

.control
let vdd_level = @vdds[dc]
let half = vdd_level / 2
let stop = 150e-6
let removed_check = 95e-6

save vref xdut.s4
+ xls4.vref xls3.vref xls2.vref xls1.vref xls0.vref xlsen.vref xlss1.vref xlss0.vref xall.vref xremoved.vref
+ xls4.atest xls3.atest xls2.atest xls1.atest xls0.atest xlsen.atest xlss1.atest xlss0.atest xall.atest xremoved.atest
+ @r.xls4.rtest[i] @r.xls3.rtest[i] @r.xls2.rtest[i] @r.xls1.rtest[i] @r.xls0.rtest[i] @r.xlsen.rtest[i]
+ @r.xlss1.rtest[i] @r.xlss0.rtest[i] @r.xall.rtest[i] @r.xremoved.rtest[i]
+ @c.xls4.ctest[i] @c.xls3.ctest[i] @c.xls2.ctest[i] @c.xls1.ctest[i] @c.xls0.ctest[i] @c.xlsen.ctest[i]
+ @c.xlss1.ctest[i] @c.xlss0.ctest[i] @c.xall.ctest[i] @c.xremoved.ctest[i]
foreach case xls4 xls3 xls2 xls1 xls0 xlsen xlss1 xlss0 xall xremoved
  save {$case}.xdut.a {$case}.xdut.b {$case}.xdut.c {$case}.xdut.xtest.sense
  save {$case}.xdut.xtest.g0 {$case}.xdut.xtest.g0_n {$case}.xdut.xtest.g1 {$case}.xdut.xtest.g1_n
  save {$case}.xdut.xtest.g2 {$case}.xdut.xtest.g2_n {$case}.xdut.xtest.g3 {$case}.xdut.xtest.g3_n
  save {$case}.xdut.xtest.fen {$case}.xdut.s4 {$case}.xdut.s3 {$case}.xdut.s2 {$case}.xdut.s1 {$case}.xdut.s0
end
tran 5n $&stop 0 50n

* CODE-16 OUTPUT
let final_from = stop - 5e-6
meas tran vref_code16 avg v(vref) from=$&final_from to=$&stop
meas tran reference_s4 find v(xdut.s4) at=$&stop
let reference_faults = (abs(vref_code16 - 1.2) / 1.2 gt 0.05) + (reference_s4 lt half)
print vref_code16 reference_faults

* CHECKS
* A gate counts as conducting once either device has 0.35 V of gate drive towards either side. Each case
* is judged at the end of the run, and the removal case also just before VDDD falls, where test mode must hold.
let checks = 0
let wrong_states = reference_faults
let removal_wrong = 0
let vref_error_max_pct = 0
let atest_drive_max_pct = 0
let at = stop
let number = 0
foreach case xls4 xls3 xls2 xls1 xls0 xlsen xlss1 xlss0 xall xremoved xremoved
  set node = $case
  let before = number eq 10
  if before
    let at = removed_check
  end
  let sample = floor(mean(time le at) * length(time) + 0.5) - 1
  let sense = v({$node}.xdut.xtest.sense)[sample]
  let nodes = vector(4)
  let nodes[0] = v({$node}.xdut.a)[sample]
  let nodes[1] = v({$node}.xdut.b)[sample]
  let nodes[2] = v({$node}.xdut.c)[sample]
  let nodes[3] = v({$node}.vref)[sample]
  let gates = vector(4)
  let gates[0] = v({$node}.xdut.xtest.g0)[sample]
  let gates[1] = v({$node}.xdut.xtest.g1)[sample]
  let gates[2] = v({$node}.xdut.xtest.g2)[sample]
  let gates[3] = v({$node}.xdut.xtest.g3)[sample]
  let gates_n = vector(4)
  let gates_n[0] = v({$node}.xdut.xtest.g0_n)[sample]
  let gates_n[1] = v({$node}.xdut.xtest.g1_n)[sample]
  let gates_n[2] = v({$node}.xdut.xtest.g2_n)[sample]
  let gates_n[3] = v({$node}.xdut.xtest.g3_n)[sample]
  let code = vector(5)
  let code[0] = v({$node}.xdut.s0)[sample] gt half
  let code[1] = v({$node}.xdut.s1)[sample] gt half
  let code[2] = v({$node}.xdut.s2)[sample] gt half
  let code[3] = v({$node}.xdut.s3)[sample] gt half
  let code[4] = v({$node}.xdut.s4)[sample] gt half
  let fen = v({$node}.xdut.xtest.fen)[sample] gt half

  * expected state: test off at code 16, or VREF read at code 15 before the removal
  let want_gate = 0 * vector(4)
  let want_code = 16
  let want_fen = 0
  if before
    let want_gate[3] = 1
    let want_code = 15
    let want_fen = 1
  end
  let wrong = 0
  let k = 0
  while k < 4
    let low = nodes[k]
    let high = sense
    if sense lt nodes[k]
      let low = sense
      let high = nodes[k]
    end
    let on = ((gates[k] - low) gt 0.35) + ((high - gates_n[k]) gt 0.35)
    let wrong = wrong + ((on gt 0) ne want_gate[k])
    let k = k + 1
  end
  let wrong = wrong + (fen ne want_fen)
  let k = 0
  while k < 5
    let wrong = wrong + (code[k] ne (floor(want_code / 2 ^ k) - 2 * floor(want_code / 2 ^ (k + 1))))
    let k = k + 1
  end
  let checks = checks + 10

  * ATEST driven onto VREF before the removal and released otherwise. A pin below 10 mV has nothing to hold.
  let window_from = at - 10e-6
  meas tran probe_r avg @r.{$node}.rtest[i] from=$&window_from to=$&at
  meas tran probe_c avg @c.{$node}.ctest[i] from=$&window_from to=$&at
  let atest_current_na = (probe_r + probe_c) * 1e9
  let atest_drive_pct = 0
  if abs(probe_r) gt 1e-9
    let atest_drive_pct = (probe_r + probe_c) / probe_r * 100
  end
  if before
    let read_error_mv = abs(v(xremoved.atest)[sample] - nodes[3]) * 1e3
    print read_error_mv
    let wrong = wrong + (read_error_mv gt 1)
  else
    let wrong = wrong + (atest_drive_pct gt 50)
    if atest_drive_pct gt atest_drive_max_pct
      let atest_drive_max_pct = atest_drive_pct
    end
  end

  * VREF against its code-16 value, after every case except the one before the removal
  if before eq 0
    let final_from = at - 5e-6
    meas tran vref_case avg v({$node}.vref) from=$&final_from to=$&at
    let vref_error_pct = abs(vref_case - vref_code16) / vref_code16 * 100
    let wrong = wrong + (vref_error_pct gt 1)
    let checks = checks + 2
    if vref_error_pct gt vref_error_max_pct
      let vref_error_max_pct = vref_error_pct
    end
  else
    let checks = checks + 2
  end
  print wrong atest_drive_pct
  let wrong_states = wrong_states + wrong
  if number gt 8.5
    let removal_wrong = removal_wrong + wrong
  end
  let number = number + 1
end
let ramp_wrong = wrong_states - removal_wrong - reference_faults
print checks ramp_wrong removal_wrong wrong_states vref_error_max_pct atest_drive_max_pct
.endc

.end
