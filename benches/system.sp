CRIVET whole chip with its test logic through the serial test sequence
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.include parts/board.inc
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000

* TRIM PINS
* The control section redraws each pin's ramp from its level, so the pins follow the supply sequence below.
.param trim=16
.include parts/trim_pins.inc

* TESTER
* The frame waveforms are written into VCSB, VSCK and VSDI by the control section.
VRST rst_n_source 0 pwl(0 0 20u 0 20.005u {vddd})
VCSB tst_csb_source 0 pwl(0 0 {t_ramp} {vddd})
VSCK tst_sck_source 0 pwl(0 0 1 0)
VSDI tst_sdi_source 0 pwl(0 0 1 0)
RRST rst_n_source rst_n 1k
RCSB tst_csb_source tst_csb 1k
RSCK tst_sck_source tst_sck 1k
RSDI tst_sdi_source tst_sdi 1k
CRST rst_n 0 10f
CCSB tst_csb 0 10f
CSCK tst_sck 0 10f
CSDI tst_sdi 0 10f

* TEST LOGIC
aadc [rst_n tst_csb tst_sck tst_sdi] [rst_n_d tst_csb_d tst_sck_d tst_sdi_d] input_bridge
.model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2})
alogic [rst_n_d tst_csb_d tst_sck_d tst_sdi_d] [test_en_d sel1_d sel0_d] test_ctrl
.model test_ctrl d_cosim simulation="ivlng" sim_args=["crivet_test_ctrl_cosim.vvp"]
adac [test_en_d sel1_d sel0_d] [test_en_logic sel1_logic sel0_logic] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n)
RLEN test_en_logic test_en_cell 1k
RLS1 sel1_logic sel1_cell 1k
RLS0 sel0_logic sel0_cell 1k
xbuf_en test_en test_en_cell vddd 0 sg13g2_buf_1
xbuf_s1 sel1 sel1_cell vddd 0 sg13g2_buf_1
xbuf_s0 sel0 sel0_cell vddd 0 sg13g2_buf_1

.control
pre_shell iverilog -g2012 -o crivet_test_ctrl_cosim.vvp $ROOT/rtl/crivet_test_ctrl_cosim.sv $ROOT/rtl/crivet_test_ctrl.sv
let level = @vddds[dc]
let vdd_level = @vdds[dc]

* POWER SEQUENCE
* The run starts unpowered and the supplies ramp in t_ramp after 5 us.
let power_off = 1e-6
let ramp_start = 5e-6
let ramp_end = ramp_start + 10e-6
let supply = 0 * vector(10)
let supply[2] = power_off
let supply[4] = power_off + 1e-6
let supply[6] = ramp_start
let supply[8] = ramp_end
let supply_vdd = supply
let supply_vdd[9] = vdd_level
alter @vdds[pwl] = supply_vdd
let supply_vddd = supply
let supply_vddd[9] = level
alter @vddds[pwl] = supply_vddd
let pin = supply + (supply_vddd - supply) * @vt4[dc] / level
alter @vt4[pwl] = pin
let pin = supply + (supply_vddd - supply) * @vt3[dc] / level
alter @vt3[pwl] = pin
let pin = supply + (supply_vddd - supply) * @vt2[dc] / level
alter @vt2[pwl] = pin
let pin = supply + (supply_vddd - supply) * @vt1[dc] / level
alter @vt1[pwl] = pin
let pin = supply + (supply_vddd - supply) * @vt0[dc] / level
alter @vt0[pwl] = pin
let reset = 0 * vector(6)
let reset[2] = ramp_end + 10e-6
let reset[4] = ramp_end + 10e-6 + 5e-9
let reset[5] = level
alter @vrst[pwl] = reset

* COMMAND SLOTS
* Reads of A, B, C and VREF, then exit. A slot holds the frame, the three closing edges and the settling.
let commands = vector(5)
let commands[0] = 1
let commands[1] = 2
let commands[2] = 3
let commands[3] = 4
let commands[4] = 0
let first_slot = ramp_end + 100e-6
let slot_length = 30e-6
let period = 0.5e-6
let edge = 5e-9
let slots = length(commands)
let stop = first_slot + slots * slot_length

* CHIP SELECT
* Low from the slot start to 100 ns after the 16th clock falls, 150 ns ahead of the first closing edge.
let csb = 0 * vector(10 + 8 * slots)
let csb[2] = power_off
let csb[4] = power_off + 1e-6
let csb[6] = ramp_start
let csb[8] = ramp_end
let csb[9] = level
let n = 10
let s = 0
while s < slots
  let start = first_slot + s * slot_length
  let csb[n] = start
  let csb[n + 1] = level
  let csb[n + 2] = start + edge
  let csb[n + 4] = start + 16 * period + 0.1e-6
  let csb[n + 6] = start + 16 * period + 0.1e-6 + edge
  let csb[n + 7] = level
  let n = n + 8
  let s = s + 1
end

* CLOCK
* 16 frame edges and 3 closing edges, rising a quarter period after the slot start.
let sck = 0 * vector(4 + 19 * 8 * slots)
let sck[2] = first_slot
let n = 4
let s = 0
while s < slots
  let k = 0
  while k < 19
    let rise = first_slot + s * slot_length + (k + 0.5) * period
    let sck[n] = rise
    let sck[n + 2] = rise + edge
    let sck[n + 3] = level
    let sck[n + 4] = rise + period / 2
    let sck[n + 5] = level
    let sck[n + 6] = rise + period / 2 + edge
    let n = n + 8
    let k = k + 1
  end
  let s = s + 1
end

* DATA
* Key 0xC5A and the command, MSB first, changing with the falling clock.
let sdi = 0 * vector(4 + 17 * 4 * slots)
let sdi[2] = first_slot - period
let n = 4
let s = 0
let previous = 0
while s < slots
  let word = 50592 + commands[s]
  let k = 0
  while k < 17
    let value = 0
    if k < 16
      let value = level * (floor(word / 2 ^ (15 - k)) - 2 * floor(word / 2 ^ (16 - k)))
    end
    let change = first_slot + s * slot_length + k * period
    let sdi[n] = change
    let sdi[n + 1] = previous
    let sdi[n + 2] = change + edge
    let sdi[n + 3] = value
    let previous = value
    let n = n + 4
    let k = k + 1
  end
  let s = s + 1
end

alter @vcsb[pwl] = csb
alter @vsck[pwl] = sck
alter @vsdi[pwl] = sdi

set stop = "$&stop"

* SEQUENCE
save vref atest xdut.a xdut.b xdut.c xdut.xtest.fen xdut.xtest.g0 xdut.xtest.g1 xdut.xtest.g2 xdut.xtest.g3
+ xdut.hold xdut.s4 xdut.s3 xdut.s2 xdut.s1 xdut.s0 test_en sel1 sel0 tst_csb tst_sck tst_sdi @rtest[i] @ctest[i]
tran 5n $stop 0 50n

* SETTLED OUTPUT
let start_window = first_slot - 5e-6
meas tran vref_start avg v(vref) from=$&start_window to=$&first_slot
let last = first_slot + slots * slot_length
let end_window = last - 5e-6
meas tran vref_end avg v(vref) from=$&end_window to=$&last

* READS
* Each read is a 1 us average that ends 1 us before the next slot.
let errors_mv = vector(4)
let reads = vector(4)
let nodes = vector(4)
let k = 0
while k < 4
  let read_to = first_slot + (k + 1) * slot_length - 1e-6
  let read_from = read_to - 1e-6
  meas tran read avg v(atest) from=$&read_from to=$&read_to
  if k eq 0
    meas tran node avg v(xdut.a) from=$&read_from to=$&read_to
  end
  if k eq 1
    meas tran node avg v(xdut.b) from=$&read_from to=$&read_to
  end
  if k eq 2
    meas tran node avg v(xdut.c) from=$&read_from to=$&read_to
  end
  if k eq 3
    meas tran node avg v(vref) from=$&read_from to=$&read_to
  end
  let reads[k] = read
  let nodes[k] = node
  let errors_mv[k] = (read - node) * 1e3
  let k = k + 1
end
let read_a_error_mv = errors_mv[0]
let read_b_error_mv = errors_mv[1]
let read_c_error_mv = errors_mv[2]
let read_vref_error_mv = errors_mv[3]
print read_a_error_mv read_b_error_mv read_c_error_mv read_vref_error_mv
let a_minus_c_mv = (reads[0] - reads[2]) * 1e3
let a_minus_c_error_mv = a_minus_c_mv - (nodes[0] - nodes[2]) * 1e3
print a_minus_c_mv a_minus_c_error_mv

let read_error_mv = vecmax(abs(errors_mv))

* RELEASE
* The pin's own capacitance (about 15 pF) still feeds the probe after the release, so the chip's share of the
* probe current is judged: all of it while the follower drives, about 15% once ATEST floats.
let released_from = last - 15e-6
meas tran probe_r avg @rtest[i] from=$&released_from to=$&last
meas tran probe_c avg @ctest[i] from=$&released_from to=$&last
let atest_drive_pct = (probe_r + probe_c) / probe_r * 100
print atest_drive_pct
meas tran fen_end find v(xdut.xtest.fen) at=$&last
let release_faults = (atest_drive_pct gt 50) + (fen_end gt vdd_level / 2)
print release_faults

* OUTPUT AT TAP 16
let vref_error_pct = abs(vref_end - 1.2) / 1.2 * 100
print vref_end vref_error_pct

* CORE STATE
* A core at rest in a false state leaves ATEST and every node near 0 V, so the reads would agree on a dead part.
* The settled output must be near its trimmed range, and delta-V_BE must flow.
let state_error_pct = abs(vref_start - 1.2) / 1.2 * 100
let state_end = abs(vref_end - 1.2) / 1.2 * 100
if state_end gt state_error_pct
  let state_error_pct = state_end
end
let dvbe_inner_mv = (nodes[0] - nodes[2]) * 1e3
print state_error_pct dvbe_inner_mv
if state_error_pct gt 5
  echo core state is not the working one, reads taken as full scale
  let read_error_mv = 1200
end
if dvbe_inner_mv lt 50
  echo no delta-V_BE in the core, reads taken as full scale
  let read_error_mv = 1200
end
print read_error_mv
.endc

.end
