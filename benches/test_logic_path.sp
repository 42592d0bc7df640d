CRIVET test path with the test logic co-simulated in Icarus

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/cells/level_shifter.spice
.include ../build/cells/vddd_monitor.spice
.include ../build/cells/select_decoder.spice
.include ../build/cells/tgate.spice

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* SUPPLIES
* VDD ramps first and VDDD arrives late, so the monitor holds the shifters through the ramp.
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 14u 0 24u {vddd})

* CORE NODES
* The core settles with the supply ramp, and each node keeps its own source impedance.
va node_a_source 0 pwl(0 0 10u 0.700)
vb node_b_source 0 pwl(0 0 10u 0.701)
vc node_c_source 0 pwl(0 0 10u 0.609)
vr node_vref_source 0 pwl(0 0 10u 1.200)
ra node_a_source node_a 20k
rb node_b_source node_b 20k
rc node_c_source node_c 20k
rr node_vref_source node_vref 1k

* TESTER
* The clock runs only inside each window, which covers 16 frame edges and the three closing edges.
vrst rst_n_source 0 pwl(0 0 25u 0 25.005u {vddd})
vsck_clock sck_clock 0 pulse(0 {vddd} 0 5n 5n 245n 500n)
* The PWL lines of vtst_csb, vsck_window and vtst_sdi are typed by benches/make_test_logic_stimulus.py.
vtst_csb tst_csb_source 0 pwl(0 0 24u 0 24.005u {vddd} 30.1u {vddd} 30.105u 0 38.35u 0 38.355u {vddd}
+ 42.1u {vddd} 42.105u 0 50.35u 0 50.355u {vddd} 54.1u {vddd} 54.105u 0 62.35u 0 62.355u {vddd}
+ 66.1u {vddd} 66.105u 0 74.35u 0 74.355u {vddd} 78.1u {vddd} 78.105u 0 86.35u 0 86.355u {vddd}
+ 90.1u {vddd} 90.105u 0 98.35u 0 98.355u {vddd} 102.1u {vddd} 102.105u 0 110.35u 0 110.355u {vddd}
+ 114.1u {vddd} 114.105u 0 122.35u 0 122.355u {vddd})
vsck_window sck_window 0 pwl(0 0 30.3u 0 30.305u 1 39.85u 1 39.855u 0 42.3u 0 42.305u 1
+ 51.85u 1 51.855u 0 54.3u 0 54.305u 1 63.85u 1 63.855u 0 66.3u 0 66.305u 1 75.85u 1 75.855u 0
+ 78.3u 0 78.305u 1 87.85u 1 87.855u 0 90.3u 0 90.305u 1 99.85u 1 99.855u 0 102.3u 0 102.305u 1
+ 111.85u 1 111.855u 0 114.3u 0 114.305u 1 123.85u 1 123.855u 0)
vtst_sdi tst_sdi_source 0 pwl(0 0 30.3u 0 30.305u {vddd} 31.3u {vddd} 31.305u 0
+ 32.8u 0 32.805u {vddd} 33.3u {vddd} 33.305u 0 33.8u 0 33.805u {vddd} 34.8u {vddd} 34.805u 0
+ 35.3u 0 35.305u {vddd} 35.8u {vddd} 35.805u 0 37.8u 0 37.805u {vddd} 43.3u {vddd} 43.305u 0
+ 44.8u 0 44.805u {vddd} 45.3u {vddd} 45.305u 0 45.8u 0 45.805u {vddd} 46.8u {vddd} 46.805u 0
+ 47.3u 0 47.305u {vddd} 47.8u {vddd} 47.805u 0 49.3u 0 49.305u {vddd} 49.8u {vddd} 49.805u 0
+ 54.3u 0 54.305u {vddd} 55.3u {vddd} 55.305u 0 56.8u 0 56.805u {vddd} 57.3u {vddd} 57.305u 0
+ 57.8u 0 57.805u {vddd} 58.8u {vddd} 58.805u 0 59.3u 0 59.305u {vddd} 59.8u {vddd} 59.805u 0
+ 61.3u 0 61.305u {vddd} 67.3u {vddd} 67.305u 0 68.8u 0 68.805u {vddd} 69.3u {vddd} 69.305u 0
+ 69.8u 0 69.805u {vddd} 70.8u {vddd} 70.805u 0 71.3u 0 71.305u {vddd} 71.8u {vddd} 71.805u 0
+ 72.8u 0 72.805u {vddd} 73.3u {vddd} 73.305u 0 78.3u 0 78.305u {vddd} 79.3u {vddd} 79.305u 0
+ 80.8u 0 80.805u {vddd} 81.3u {vddd} 81.305u 0 81.8u 0 81.805u {vddd} 82.8u {vddd} 82.805u 0
+ 83.3u 0 83.305u {vddd} 84.3u {vddd} 84.305u 0 85.8u 0 85.805u {vddd} 91.3u {vddd} 91.305u 0
+ 92.8u 0 92.805u {vddd} 93.3u {vddd} 93.305u 0 93.8u 0 93.805u {vddd} 94.8u {vddd} 94.805u 0
+ 95.3u 0 95.305u {vddd} 95.8u {vddd} 95.805u 0 96.8u 0 96.805u {vddd} 97.3u {vddd} 97.305u 0
+ 97.8u 0 97.805u {vddd} 103.3u {vddd} 103.305u 0 104.8u 0 104.805u {vddd} 105.3u {vddd} 105.305u 0
+ 105.8u 0 105.805u {vddd} 106.8u {vddd} 106.805u 0 107.3u 0 107.305u {vddd} 107.8u {vddd} 107.805u 0
+ 109.3u 0 109.305u {vddd} 109.8u {vddd} 109.805u 0 114.3u 0 114.305u {vddd} 115.3u {vddd} 115.305u 0
+ 116.8u 0 116.805u {vddd} 117.3u {vddd} 117.305u 0 117.8u 0 117.805u {vddd} 118.8u {vddd} 118.805u 0
+ 119.3u 0 119.305u {vddd} 119.8u {vddd} 119.805u 0)
bsck tst_sck_source 0 v=v(sck_clock)*v(sck_window)
rrst rst_n_source rst_n 1k
rcsb tst_csb_source tst_csb 1k
rsck tst_sck_source tst_sck 1k
rsdi tst_sdi_source tst_sdi 1k
crst rst_n 0 10f
ccsb tst_csb 0 10f
csck tst_sck 0 10f
csdi tst_sdi 0 10f

* TEST LOGIC
aadc [rst_n tst_csb tst_sck tst_sdi] [rst_n_d tst_csb_d tst_sck_d tst_sdi_d] input_bridge
.model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2})
alogic [rst_n_d tst_csb_d tst_sck_d tst_sdi_d] [test_en_d sel1_d sel0_d] test_ctrl
.model test_ctrl d_cosim simulation="ivlng" sim_args=["crivet_test_ctrl_cosim.vvp"]
adac [test_en_d sel1_d sel0_d] [test_en_logic sel1_logic sel0_logic] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n)
ren test_en_logic test_en_cell 1k
rs1 sel1_logic sel1_cell 1k
rs0 sel0_logic sel0_cell 1k
xbuf_en test_en test_en_cell vddd 0 sg13g2_buf_1
xbuf_s1 sel1 sel1_cell vddd 0 sg13g2_buf_1
xbuf_s0 sel0 sel0_cell vddd 0 sg13g2_buf_1

* VDD DOMAIN
xmonitor vddd hold hold_n vdd 0 vddd_monitor
xshift_en test_en en_h en_hn hold vdd vddd 0 level_shifter
xshift_s1 sel1 s1_h s1_hn hold vdd vddd 0 level_shifter
xshift_s0 sel0 s0_h s0_hn hold vdd vddd 0 level_shifter
xdecoder en_h s1_h s0_h g0 g0_n g1 g1_n g2 g2_n g3 g3_n fen fen_n vdd 0 select_decoder
xgate_a node_a tap g0 g0_n vdd 0 tgate
xgate_b node_b tap g1 g1_n vdd 0 tgate
xgate_c node_c tap g2 g2_n vdd 0 tgate
xgate_vref node_vref tap g3 g3_n vdd 0 tgate
* follower input pair and its routing
ctap tap 0 300f

* SECOND COPY WITHOUT VDDD
* The same path with VDDD held at zero, so its logic outputs sit at zero.
vdd_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vddd_absent vddd_absent 0 0
xbuf_en_absent test_en_absent vddd_absent vddd_absent 0 sg13g2_buf_1
xbuf_s1_absent sel1_absent vddd_absent vddd_absent 0 sg13g2_buf_1
xbuf_s0_absent sel0_absent vddd_absent vddd_absent 0 sg13g2_buf_1
xmonitor_absent vddd_absent hold_absent hold_n_absent vdd_ramp 0 vddd_monitor
xshift_en_absent test_en_absent en_h_absent en_hn_absent hold_absent vdd_ramp vddd_absent 0 level_shifter
xshift_s1_absent sel1_absent s1_h_absent s1_hn_absent hold_absent vdd_ramp vddd_absent 0 level_shifter
xshift_s0_absent sel0_absent s0_h_absent s0_hn_absent hold_absent vdd_ramp vddd_absent 0 level_shifter
xdecoder_absent en_h_absent s1_h_absent s0_h_absent g0_absent g0_n_absent g1_absent g1_n_absent
+ g2_absent g2_n_absent g3_absent g3_n_absent fen_absent fen_n_absent vdd_ramp 0 select_decoder
xgate_a_absent node_a tap_absent g0_absent g0_n_absent vdd_ramp 0 tgate
xgate_b_absent node_b tap_absent g1_absent g1_n_absent vdd_ramp 0 tgate
xgate_c_absent node_c tap_absent g2_absent g2_n_absent vdd_ramp 0 tgate
xgate_vref_absent node_vref tap_absent g3_absent g3_n_absent vdd_ramp 0 tgate
ctap_absent tap_absent 0 300f

.control
shell iverilog -g2012 -o crivet_test_ctrl_cosim.vvp $ROOT/rtl/crivet_test_ctrl_cosim.sv $ROOT/rtl/crivet_test_ctrl.sv
save vdd vddd hold tap fen node_a node_b node_c node_vref g0 g0_n g1 g1_n g2 g2_n g3 g3_n
+ hold_absent tap_absent fen_absent en_h_absent en_hn_absent s1_h_absent s1_hn_absent s0_h_absent s0_hn_absent
+ g0_absent g0_n_absent g1_absent g1_n_absent g2_absent g2_n_absent g3_absent g3_n_absent vdd#branch
tran 5n 126u 0 10n

* SUPPLY FIGURES
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran hold_release_vddd find v(vddd) when v(hold)=$&half fall=1
meas tran idle_current avg i(vdd) from=125u to=126u
let idle_current_ua = -idle_current * 1e6
print idle_current_ua
set half = "$&half"

* RESAMPLE
linearize
let samples = length(time)
let half = $half

* CONDUCTION
* A switch counts as conducting once either device has 0.35 V of gate drive, below every corner's threshold.
let on_a = ((v(g0) - v(node_a) gt 0.35) + (v(g0) - v(tap) gt 0.35) + (v(node_a) - v(g0_n) gt 0.35) + (v(tap) - v(g0_n) gt 0.35)) gt 0
let on_b = ((v(g1) - v(node_b) gt 0.35) + (v(g1) - v(tap) gt 0.35) + (v(node_b) - v(g1_n) gt 0.35) + (v(tap) - v(g1_n) gt 0.35)) gt 0
let on_c = ((v(g2) - v(node_c) gt 0.35) + (v(g2) - v(tap) gt 0.35) + (v(node_c) - v(g2_n) gt 0.35) + (v(tap) - v(g2_n) gt 0.35)) gt 0
let on_vref = ((v(g3) - v(node_vref) gt 0.35) + (v(g3) - v(tap) gt 0.35) + (v(node_vref) - v(g3_n) gt 0.35) + (v(tap) - v(g3_n) gt 0.35)) gt 0
let conducting = on_a + on_b + on_c + on_vref
let wrong = ((conducting gt 1) + (conducting gt 0) * (v(fen) lt half)) gt 0

* A wrong state must last three samples (15 ns) to count, which skips the FEN edge itself.
let wrong_held = wrong[2, samples - 1] * wrong[1, samples - 2] * wrong[0, samples - 3]
let wrong_start = wrong_held[1, samples - 3] * (1 - wrong_held[0, samples - 4])
let wrong_gate_on = wrong_held[0] + mean(wrong_start) * length(wrong_start)
print wrong_gate_on

* COMMANDS
* Slots of 12 us from 30 us: commands 1 to 4, a wrong key, command 5, command 2 and command 0.
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 2
let expected[3] = 3
let expected[4] = 3
let expected[5] = 3
let expected[6] = 1
let expected[7] = -1
let commands_ok = 0
let ignored_ok = 0
let slot = 0
while slot < 8
  let i = floor((41.5e-6 + 12e-6 * slot) / (time[1] - time[0]) + 0.5)
  let states = vector(4)
  let states[0] = on_a[i]
  let states[1] = on_b[i]
  let states[2] = on_c[i]
  let states[3] = on_vref[i]
  let reads = vector(4)
  let reads[0] = v(node_a)[i]
  let reads[1] = v(node_b)[i]
  let reads[2] = v(node_c)[i]
  let reads[3] = v(node_vref)[i]
  let good = 1
  let k = 0
  while k < 4
    let wanted = expected[slot] eq k
    let read_error = abs(v(tap)[i] - reads[k])
    let miss = (states[k] ne wanted) + wanted * (read_error gt 1e-3)
    if miss
      let good = 0
    end
    let k = k + 1
  end
  let enabled = v(fen)[i] gt half
  let active = expected[slot] gt -0.5
  let ignored = (slot eq 4) + (slot eq 5)
  if enabled ne active
    let good = 0
  end
  if ignored
    let ignored_ok = ignored_ok + good
  else
    let commands_ok = commands_ok + good
  end
  let slot = slot + 1
end
print commands_ok ignored_ok

* VDD RAMP WITHOUT VDDD
let half_absent = half
let on_a_absent = ((v(g0_absent) - v(node_a) gt 0.35) + (v(g0_absent) - v(tap_absent) gt 0.35) + (v(node_a) - v(g0_n_absent) gt 0.35) + (v(tap_absent) - v(g0_n_absent) gt 0.35)) gt 0
let on_b_absent = ((v(g1_absent) - v(node_b) gt 0.35) + (v(g1_absent) - v(tap_absent) gt 0.35) + (v(node_b) - v(g1_n_absent) gt 0.35) + (v(tap_absent) - v(g1_n_absent) gt 0.35)) gt 0
let on_c_absent = ((v(g2_absent) - v(node_c) gt 0.35) + (v(g2_absent) - v(tap_absent) gt 0.35) + (v(node_c) - v(g2_n_absent) gt 0.35) + (v(tap_absent) - v(g2_n_absent) gt 0.35)) gt 0
let on_vref_absent = ((v(g3_absent) - v(node_vref) gt 0.35) + (v(g3_absent) - v(tap_absent) gt 0.35) + (v(node_vref) - v(g3_n_absent) gt 0.35) + (v(tap_absent) - v(g3_n_absent) gt 0.35)) gt 0
let any_absent = (on_a_absent + on_b_absent + on_c_absent + on_vref_absent) gt 0
let ramp_gate_samples = mean(any_absent) * samples
let shifter_wrong = (v(en_h_absent) gt half_absent) + (v(en_hn_absent) lt half_absent)
let shifter_wrong = shifter_wrong + (v(s1_h_absent) gt half_absent) + (v(s1_hn_absent) lt half_absent)
let shifter_wrong = shifter_wrong + (v(s0_h_absent) gt half_absent) + (v(s0_hn_absent) lt half_absent)
let late = floor(10e-6 / (time[1] - time[0]))
let ramp_shifters_wrong = vecmax(shifter_wrong[late, samples - 1])
let ramp_hold_low = vecmax(v(hold_absent)[late, samples - 1] lt half_absent)
print ramp_gate_samples ramp_shifters_wrong ramp_hold_low
.endc

.end
