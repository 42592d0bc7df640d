CRIVET ADC sample of VREF from a channel left at VSS or at VDD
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

* ADC INPUT
* A 5 pF sampling capacitor behind a CMOS switch of about 1 kOhm, as an ADC input channel. It is cleared to VSS
* and sampled from 80 to 100 us, then charged to VDD as the previous channel can leave it and sampled from 110
* to 130 us. Every gate is driven through 1 kOhm with 10 ns edges.
.param t_edge=10n
VSAMPLE sample_source 0 pwl(0 0 80u 0 {80u + t_edge} {vdd} 100u {vdd} {100u + t_edge} 0
+ 110u 0 {110u + t_edge} {vdd} 130u {vdd} {130u + t_edge} 0)
VSAMPLE_N sample_n_source 0 pwl(0 {vdd} 80u {vdd} {80u + t_edge} 0 100u 0 {100u + t_edge} {vdd}
+ 110u {vdd} {110u + t_edge} 0 130u 0 {130u + t_edge} {vdd})
VCLEAR clear_source 0 pwl(0 {vdd} 79.5u {vdd} {79.5u + t_edge} 0)
VCHARGE_N charge_n_source 0 pwl(0 {vdd} 101u {vdd} {101u + t_edge} 0 109u 0 {109u + t_edge} {vdd})
RSAMPLE sample_source sample 1k
RSAMPLE_N sample_n_source sample_n 1k
RCLEAR clear_source clear 1k
RCHARGE_N charge_n_source charge_n 1k
XMSN vref sample hold 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMSP vref sample_n hold vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMCLEAR hold clear 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMCHARGE hold charge_n vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XCHOLD hold 0 cap_cmim w=57.7u l=57.7u

* CODE TARGET
VTARGET target 0 {1.2*(1 + 0.08*(trim - 15.5)/31)}
RTARGET target 0 1meg
.control
save vref vdd hold xdut.xcore.g xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n
tran 0.05u 140u
meas tran v_before avg v(vref) from=70u to=79u
meas tran hold_charged avg v(hold) from=108u to=109u
meas tran v_high max v(vref) from=79u to=140u
meas tran v_low min v(vref) from=79u to=140u
meas tran run_low min v(xdut.xcore.run) from=79u to=140u
meas tran a_end avg v(xdut.a) from=135u to=140u
meas tran c_end avg v(xdut.c) from=135u to=140u
meas tran run_end avg v(xdut.xcore.run) from=135u to=140u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=135u to=140u

* SAMPLING TIME
* From the switch closing until the held voltage stays within 146 uV (half an LSB of 12 bits at 1.2 V) of VREF's
* level before the sample. A measure that finds no crossing keeps an older value, so each starts from -1.
let outside = abs(v(hold) - v_before) - 146e-6
let t_last = -1
meas tran t_last when outside=0 cross=last from=80u to=100u
meas tran end_out avg outside from=99.5u to=100u
let from_vss_us = (t_last - 80e-6)*1e6
if t_last lt 0
  let from_vss_us = 1000
end
if end_out > 0
  let from_vss_us = 1000
end
let t_last = -1
meas tran t_last when outside=0 cross=last from=110u to=130u
meas tran end_out avg outside from=129.5u to=130u
let from_vdd_us = (t_last - 110e-6)*1e6
if t_last lt 0
  let from_vdd_us = 1000
end
if end_out > 0
  let from_vdd_us = 1000
end

* The capacitor must have been charged to VDD before the second sample.
if hold_charged < 0.95*@vdds[dc]
  let from_vdd_us = 1000
end
let sample_time_us = max(from_vss_us, from_vdd_us)
let rearm_count = run_low lt @vdds[dc]/2

* WORKING STATE
let target = @vtarget[dc]
let state_error_pct = abs(v_before - target)/target*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if state_error_pct > 5
  let sample_time_us = 1000
end
if dvbe_mv < 50
  let sample_time_us = 1000
end
if released < 1
  let sample_time_us = 1000
end
meas tran g_low_v min v(xdut.xcore.g) from=79u to=140u
print g_low_v v_before v_high v_low hold_charged from_vss_us from_vdd_us state_error_pct dvbe_mv released rearm_count sample_time_us
.endc
.end
