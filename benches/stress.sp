CRIVET largest npn collector-emitter voltage through start-up and over temperature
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

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref xdut.a xdut.c xdut.xcore.z xdut.xcore.run xdut.xcore.i4_n
+ xdut.xcore.xstart.cqa xdut.xcore.xstart.e xdut.xcore.xstart.cqb xdut.xcore.xstart.eb
let code_target = @vtarget[dc]
let half_vdd = @vdds[dc]/2
let vce_max_v = 0
let failed = 0

* START-UP AT EACH END OF THE RANGE AND AT 27 C
* The temperature is set with option temp and no reset follows, because a reset reloads the .temp card of
* the deck and every run would be at the corner's temperature again.
let run = 0
let vbe_runs = vector(3)
foreach celsius -40 27 125
  option temp=$celsius
  tran 0.1u 150u
  let qa = v(xdut.xcore.xstart.cqa) - v(xdut.xcore.xstart.e)
  let qb = v(xdut.xcore.xstart.cqb) - v(xdut.xcore.xstart.eb)
  let diodes = max(vecmax(v(xdut.a)), max(vecmax(v(xdut.c)), vecmax(v(xdut.xcore.z))))
  let worst = max(vecmax(qa), max(vecmax(qb), diodes))
  meas tran v_end avg v(vref) from=140u to=150u
  meas tran a_end avg v(xdut.a) from=140u to=150u
  meas tran c_end avg v(xdut.c) from=140u to=150u
  meas tran run_end avg v(xdut.xcore.run) from=140u to=150u
  meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=140u to=150u
  let state_error_pct = abs(v_end - code_target)/code_target*100
  let dvbe_mv = (a_end - c_end)*1000
  let released = (run_end gt half_vdd) * (i4_gate_end lt half_vdd)
  let working = (state_error_pct lt 5) * (dvbe_mv gt 50) * released
  let vbe_runs[run] = a_end
  let startup_qa_v = vecmax(qa)
  let startup_qb_v = vecmax(qb)
  let diodes_v = diodes
  echo at $celsius C
  print startup_qa_v startup_qb_v diodes_v a_end state_error_pct dvbe_mv released
  if working < 1
    echo the core is not in its working state at $celsius C
    let failed = 1
  end
  if worst > vce_max_v
    let vce_max_v = worst
  end
  let run = run + 1
end

* TEMPERATURE REALLY CHANGED
* V_BE of Q1 falls by about 1.5 mV/K, so over 165 K the three runs must spread by more than 150 mV.
let vbe_spread_mv = (vbe_runs[0] - vbe_runs[2])*1000
print vbe_spread_mv
if vbe_spread_mv < 150
  echo the runs did not change temperature
  let failed = 1
end
if failed > 0
  let vce_max_v = 100
end
print vce_max_v
.endc
.end
