CRIVET reference loop gain in normal mode, broken at the follower output
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2 t_ramp=10u

* SUPPLIES
VDDS vdd_source 0 dc {vdd}
RVDD vdd_source vdd 2
VDDDS vddd_source 0 dc {vddd}
RVDDD vddd_source vddd 10

* PINS
* The code, TEST_EN and the select come from the pins at the VDDD level, as parameters of each case.
.include parts/pins.inc
.func chosen(k) {enable*(1 - abs(bit(select,1) - bit(k,1)))*(1 - abs(bit(select,0) - bit(k,0)))}
.param sensed={0.61 + chosen(2)*(0.52 - 0.61) + chosen(3)*(1.2 - 0.61)}

* CHIP WITH A PROBE
* The leaves of crivet and crivet_core are placed here, so that the loop can be opened between the output
* follower and VREF. The shifters, the VDDD monitor and the test path are the chip's own.
xmon vddd hold hold_n vdd 0 vddd_monitor
xinv4 trim4_n trim4 vddd 0 sg13g2_inv_1
xls4 trim4_n s4_n s4 hold vdd vddd 0 level_shifter
xls3 trim3 s3 s3_n hold vdd vddd 0 level_shifter
xls2 trim2 s2 s2_n hold vdd vddd 0 level_shifter
xls1 trim1 s1 s1_n hold vdd vddd 0 level_shifter
xls0 trim0 s0 s0_n hold vdd vddd 0 level_shifter
xlsen test_en en en_n hold vdd vddd 0 level_shifter
xlss1 sel1 sel1_h sel1_hn hold vdd vddd 0 level_shifter
xlss0 sel0 sel0_h sel0_hn hold vdd vddd 0 level_shifter
xres vref x top b c z 0 core_res
xstring top t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6
+ t5 t4 t3 t2 t1 a 0 trim_string
xnpn a c z 0 npn_array
xmux a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 tap s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n 0 trim_mux
xamp tap b g d1 pbias vdd 0 error_amp
xbuf g follower irep vdd 0 out_follower
xbias pbias nbias irep z i4_n vdd 0 bias_mirror
xstart vref d1 run run_n i4_n pbias nbias vdd 0 startup
xtest a b c vref atest en sel1_h sel0_h pbias vdd 0 test_path
VPROBE follower vref dc 0 ac 1
IPROBE 0 follower dc 0 ac 0
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg
.nodeset v(vref)=1.2 v(g)=2.1 v(x)=1.03 v(b)=0.61 v(tap)=0.61 v(c)=0.52 v(z)=0.63 v(run)={vdd} v(run_n)=0
+ v(i4_n)=0 v(xstart.good)={vdd} v(xstart.e)=0.6 v(xstart.vcas)=2 v(nbias)=0.88 v(pbias)={vdd-1.03}
+ v(hold)=0 v(hold_n)={vdd}
+ v(s4)={vdd*bit(trim,4)} v(s3)={vdd*bit(trim,3)} v(s2)={vdd*bit(trim,2)} v(s1)={vdd*bit(trim,1)}
+ v(s0)={vdd*bit(trim,0)} v(s4_n)={vdd*(1-bit(trim,4))} v(s3_n)={vdd*(1-bit(trim,3))}
+ v(s2_n)={vdd*(1-bit(trim,2))} v(s1_n)={vdd*(1-bit(trim,1))} v(s0_n)={vdd*(1-bit(trim,0))}
+ v(en)={vdd*enable} v(en_n)={vdd*(1-enable)}
+ v(sel1_h)={vdd*bit(select,1)} v(sel1_hn)={vdd*(1-bit(select,1))}
+ v(sel0_h)={vdd*bit(select,0)} v(sel0_hn)={vdd*(1-bit(select,0))}
+ v(xtest.fen)={vdd*enable} v(xtest.fen_n)={vdd*(1-enable)} v(xtest.xfollow.pg)={vdd - 1.03*enable}
+ v(xtest.g0)={vdd*chosen(0)} v(xtest.g0_n)={vdd*(1-chosen(0))} v(xtest.g1)={vdd*chosen(1)}
+ v(xtest.g1_n)={vdd*(1-chosen(1))} v(xtest.g2)={vdd*chosen(2)} v(xtest.g2_n)={vdd*(1-chosen(2))}
+ v(xtest.g3)={vdd*chosen(3)} v(xtest.g3_n)={vdd*(1-chosen(3))} v(xtest.sense)={sensed} v(atest)={enable*sensed}

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg

.control
save vref follower a c run i4_n s4 s0 en sel1_h sel0_h xtest.fen xtest.g0 xtest.g1 xtest.g2 xtest.g3
+ i(vprobe)

* CASES
* Normal mode at codes 16 and 0. With a test gate closed the operating point of the whole chip does not
* converge at any corner (gmin and source stepping fail and the transient fallback ends with the pins at
* zero), so the four selects are not run here; doc/failures.md has the attempts.
compose case_trim values 16 0
compose case_enable values 0 0
compose case_select values 0 0
let cases = length(case_trim)
let margins = vector(cases)
let half_vdd = @vdds[dc]/2
let k = 0
while k < cases
  let trim_now = case_trim[k]
  let enable_now = case_enable[k]
  let select_now = case_select[k]
  alterparam trim=$&trim_now
  alterparam enable=$&enable_now
  alterparam select=$&select_now
  reset
  op

  * WORKING STATE
  * Output near its code's value, delta-V_BE flowing, start-up released with I4 on, the shifters at the
  * pins' levels, and the selected gate alone closed.
  let code_target = @vtarget[dc]
  let working = (abs(v(vref) - code_target)/code_target lt 0.05) * ((v(a) - v(c)) gt 0.05)
  let working = working * (v(run) gt half_vdd) * (v(i4_n) lt half_vdd)
  let working = working * ((v(s0) gt half_vdd) eq (trim_now - 2*floor(trim_now/2)))
  let working = working * ((v(s4) gt half_vdd) eq floor(trim_now/16))
  let working = working * ((v(en) gt half_vdd) eq enable_now) * ((v(xtest.fen) gt half_vdd) eq enable_now)
  let working = working * ((v(sel1_h) gt half_vdd) eq floor(select_now/2))
  let working = working * ((v(sel0_h) gt half_vdd) eq (select_now - 2*floor(select_now/2)))
  let gates_on = (v(xtest.g0) gt half_vdd) + (v(xtest.g1) gt half_vdd)
  let gates_on = gates_on + (v(xtest.g2) gt half_vdd) + (v(xtest.g3) gt half_vdd)
  let working = working * (gates_on eq enable_now)
  let state_vref = v(vref)
  print state_vref gates_on working
  set working_text = "$&working"

  * TIAN'S METHOD, VOLTAGE THEN CURRENT INJECTION
  alter VPROBE acmag=1
  alter IPROBE acmag=0
  ac dec 20 10 100meg
  set voltage_plot = $curplot
  alter VPROBE acmag=0
  alter IPROBE acmag=1
  ac dec 20 10 100meg
  set current_plot = $curplot
  let product = {$voltage_plot}.i(vprobe)*v(follower) - {$voltage_plot}.v(follower)*i(vprobe)
  let loop = -1/(1 - 1/(2*product + {$voltage_plot}.v(follower) + i(vprobe)))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * A crossing must be found, and a point with little gain at low frequency is no working loop.
  let crossover_hz = -1
  let phase_at_crossover = 1e99
  meas ac gain_low_db find loop_db at=10
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_deg at=crossover_hz
  let margin = 180 + phase_at_crossover
  if crossover_hz lt 0
    let margin = 0
  end
  if margin gt 360
    let margin = 0
  end
  if gain_low_db lt 20
    let margin = 0
  end
  if $working_text lt 1
    echo case $&k is not in its working state
    let margin = 0
  end
  let margins[k] = margin
  echo case $&k code $&trim_now enable $&enable_now select $&select_now: margin $&margin deg, gain $&gain_low_db dB at 10 Hz, crossover $&crossover_hz Hz
  destroy $voltage_plot
  let k = k + 1
end

let pm_normal_code16_deg = margins[0]
let pm_normal_code0_deg = margins[1]
let phase_margin_deg = vecmin(margins)
print pm_normal_code16_deg pm_normal_code0_deg
print phase_margin_deg
.endc
.end
