test_follower loop gain, offset and disabled leakage
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/test_follower.spice

.param vdd=3.3 vddd=1.2
.param vin=0.6

.option method=gear reltol=1e-4

* OPEN-LOOP COPY
* The cell ties OUT to its inverting input, so the loop cannot be broken on the cell itself. This copy brings
* the inverting gates out on INN and is otherwise line for line the cell. Instance xcheck closes it outside
* and must match the cell in DC and AC, so a change to the schematic that is not carried over fails the run.
.subckt follower_open IN INN OUT EN PBIAS REST REST_EN READY VDD VSS
XMBC NBL PBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1
XMND NBL NBL VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
XMNM NM NBL VSS VSS sg13_hv_nmos w=13u l=8u ng=1 m=1
XMES PG EN NM VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPD PG PG VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMPU PG EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMT TAIL PG VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMA1 D1 IN TAIL VDD sg13_hv_pmos w=80u l=5u ng=4 m=1
XMB1 D2 INN TAIL VDD sg13_hv_pmos w=80u l=5u ng=4 m=1
XMA2 D1 IN TAIL VDD sg13_hv_pmos w=80u l=5u ng=4 m=1
XMB2 D2 INN TAIL VDD sg13_hv_pmos w=80u l=5u ng=4 m=1
XML1 D1 D2 VSS VSS sg13_hv_nmos w=12u l=40u ng=1 m=1
XML2 D2 D2 VSS VSS sg13_hv_nmos w=12u l=40u ng=1 m=1
XMS OUT D1 VSS VSS sg13_hv_nmos w=100u l=2u ng=4 m=1
XMP OUT PG VDD VDD sg13_hv_pmos w=40u l=4u ng=4 m=1
XMOFF D1 ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIN IN REST_EN REST VSS sg13_hv_nmos w=0.3u l=40u ng=1 m=1
XRZ D1 NZ VSS rppd w=1u l=100u m=1 b=0
XCC NZ OUT cap_cmim w=100u l=100u m=1
XCW1 PG VSS cparasitic C=5f
XCW2 TAIL VSS cparasitic C=5f
XCW3 D1 VSS cparasitic C=5f
XCW4 D2 VSS cparasitic C=3f
XCW5 NZ VSS cparasitic C=2f
XCW6 NBL VSS cparasitic C=3f
XCW7 NM VSS cparasitic C=2f
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIE ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMDP DLY PG VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1
XMDR DLY ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRP READY_N DLY VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMRN READY_N DLY VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMQP READY READY_N VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMQN READY READY_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XCD DLY VSS cap_cmim w=32u l=32u m=1
XCW8 ENB VSS cparasitic C=2f
XCW9 READY_N VSS cparasitic C=2f
.ends

* One enabled copy: bias diode, 10k source through the test gate, logic levels through 5k.
.subckt bench_on in_source out inn vdd rest
ibias pbias 0 4u
xmref pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1
xrgate in_source in 0 rppd w=1u l=38u b=0
ven en_source 0 {vdd}
vdis en_n_source 0 0
xren en_source en 0 rppd w=1u l=19u b=0
xren_n en_n_source en_n 0 rppd w=1u l=19u b=0
xamp in inn out en pbias rest en_n ready vdd 0 follower_open
.ends

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in_source 0 dc {vin} ac 0
vin_loop in_loop 0 dc {vin}
* Rest level of the input while off, node A in the chip
vrest rest 0 dc {vin - 0.1}

* CELL, TESTER LOAD
vsense vdd vdd_cell 0
ibias pbias 0 4u
xmref pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1
xrgate in_source in 0 rppd w=1u l=38u b=0
ven en_source 0 {vdd}
vdis en_n_source 0 0
xren en_source en 0 rppd w=1u l=19u b=0
xren_n en_n_source en_n 0 rppd w=1u l=19u b=0
xcell in out en pbias rest en_n ready vdd_cell 0 test_follower
rtester out 0 10meg
ctester out 0 100p

* COPY CLOSED OUTSIDE
xcheck in_source out_check out_check vdd rest bench_on
rcheck out_check 0 10meg
ccheck out_check 0 100p

* LOOP PROBES, 10 MOHM AND 100 PF, 100 PF ALONE, 10 PF ALONE
xloop_a in_loop out_a inn_a vdd rest bench_on
ra out_a 0 10meg
ca out_a 0 100p
vprobe_a out_a inn_a dc 0 ac 0
iprobe_a 0 inn_a dc 0 ac 0
xloop_b in_loop out_b inn_b vdd rest bench_on
cb out_b 0 100p
vprobe_b out_b inn_b dc 0 ac 0
iprobe_b 0 inn_b dc 0 ac 0
xloop_c in_loop out_c inn_c vdd rest bench_on
cc out_c 0 10p
vprobe_c out_c inn_c dc 0 ac 0
iprobe_c 0 inn_c dc 0 ac 0

* DISABLED, OUT FORCED LOW AND HIGH
vsense_low vdd vdd_low 0
ibias_low pbias_low 0 4u
xmref_low pbias_low pbias_low vdd vdd sg13_hv_pmos w=8u l=4u ng=1
xrgate_low in_source in_low 0 rppd w=1u l=38u b=0
voff en_off_source 0 0
vdisable en_n_off_source 0 {vdd}
xren_off en_off_source en_off 0 rppd w=1u l=19u b=0
xren_n_off en_n_off_source en_n_off 0 rppd w=1u l=19u b=0
xoff_low in_low out_low en_off pbias_low rest en_n_off ready_low vdd_low 0 test_follower
vforce_low out_low 0 0
vsense_high vdd vdd_high 0
ibias_high pbias_high 0 4u
xmref_high pbias_high pbias_high vdd vdd sg13_hv_pmos w=8u l=4u ng=1
xrgate_high in_source in_high 0 rppd w=1u l=38u b=0
xoff_high in_high out_high en_off pbias_high rest en_n_off ready_high vdd_high 0 test_follower
vforce_high out_high 0 {vdd}

.control
save v(in) v(in_loop) v(out) v(out_check) v(out_a) v(inn_a) v(out_b) v(inn_b) v(out_c) v(inn_c) i(vprobe_a) i(vprobe_b) i(vprobe_c) i(vsense) i(vsense_low) i(vsense_high) i(vforce_low) i(vforce_high)
op
let systematic_offset_mv = (v(out) - v(in))*1e3
let idd_on_ua = i(vsense)*1e6
let copy_error_uv = abs(v(out_check) - v(out))*1e6
let leak_low = abs(i(vforce_low))
let leak_high = abs(i(vforce_high))
let off_leakage_na = leak_low*1e9
if leak_high > leak_low
  let off_leakage_na = leak_high*1e9
end
let idd_off_na = abs(i(vsense_low))*1e9
if abs(i(vsense_high)) > abs(i(vsense_low))
  let idd_off_na = abs(i(vsense_high))*1e9
end
let loop_offset_mv = abs(v(out_a) - v(in_loop))*1e3
if abs(v(out_b) - v(in_loop))*1e3 > loop_offset_mv
  let loop_offset_mv = abs(v(out_b) - v(in_loop))*1e3
end
if abs(v(out_c) - v(in_loop))*1e3 > loop_offset_mv
  let loop_offset_mv = abs(v(out_c) - v(in_loop))*1e3
end
set loop_offset = $&loop_offset_mv
set offset = $&systematic_offset_mv
set idd_on = $&idd_on_ua
set copy_error = $&copy_error_uv
set leakage = $&off_leakage_na
set idd_off = $&idd_off_na

* VOLTAGE INJECTION, WITH THE INPUT STEP FOR THE COPY CHECK
alter vprobe_a acmag=1
alter vprobe_b acmag=1
alter vprobe_c acmag=1
alter vin acmag=1
ac dec 40 0.1 100meg

* CURRENT INJECTION
alter vprobe_a acmag=0
alter vprobe_b acmag=0
alter vprobe_c acmag=0
alter vin acmag=0
alter iprobe_a acmag=1
alter iprobe_b acmag=1
alter iprobe_c acmag=1
ac dec 40 0.1 100meg

* Middlebrook's combination of the two runs
let tv_a = -ac1.v(out_a)/ac1.v(inn_a)
let ti_a = -i(vprobe_a)/(1 + i(vprobe_a))
let loop_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let tv_b = -ac1.v(out_b)/ac1.v(inn_b)
let ti_b = -i(vprobe_b)/(1 + i(vprobe_b))
let loop_b = (tv_b*ti_b - 1)/(tv_b + ti_b + 2)
let tv_c = -ac1.v(out_c)/ac1.v(inn_c)
let ti_c = -i(vprobe_c)/(1 + i(vprobe_c))
let loop_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
let loop_a_db = db(loop_a)
let loop_a_deg = 180/pi*cph(loop_a)
let loop_b_db = db(loop_b)
let loop_b_deg = 180/pi*cph(loop_b)
let loop_c_db = db(loop_c)
let loop_c_deg = 180/pi*cph(loop_c)
let copy_ac_error = abs(ac1.v(out_check) - ac1.v(out))

let gain_db = 1e99
let crossover_hz = 1e99
let phase_a = 1e99
let phase_b = 1e99
let phase_c = 1e99
let copy_ac_max = 1e99
meas ac gain_db find loop_a_db at=1
meas ac crossover_hz when loop_a_db=0 fall=1
meas ac phase_a find loop_a_deg when loop_a_db=0 fall=1
meas ac phase_b find loop_b_deg when loop_b_db=0 fall=1
meas ac phase_c find loop_c_deg when loop_c_db=0 fall=1
meas ac copy_ac_max max copy_ac_error

foreach figure gain_db crossover_hz phase_a phase_b phase_c copy_ac_max
  if $figure = 1e99
    echo measure $figure found nothing
    quit 1
  end
end

* A copy that has drifted from the cell makes every loop figure meaningless.
if $copy_error > 1
  echo open-loop copy differs from the cell by $copy_error uV
  quit 1
end
if copy_ac_max > 1e-4
  echo open-loop copy differs from the cell in AC by $&copy_ac_max
  quit 1
end

let phase_margin_deg = 180 + phase_a

* WORKING STATE
* A follower that is off or stuck at a rail still gives a loop response, so the cell and every probed copy
* must follow the input within 5 mV on the cell's own supply current.
let working = (abs($offset) lt 5) * ($loop_offset lt 5) * ($idd_on gt 5)
if working < 1
  echo the follower is not in its working state: offset $offset mV, probed copies $loop_offset mV, $idd_on uA
  let phase_margin_deg = 0
end
let pm_100p_deg = 180 + phase_b
let pm_10p_deg = 180 + phase_c
let crossover_khz = crossover_hz/1e3

echo phase_margin_deg = $&phase_margin_deg
echo pm_100p_deg = $&pm_100p_deg
echo pm_10p_deg = $&pm_10p_deg
echo crossover_khz = $&crossover_khz
echo gain_db = $&gain_db
echo systematic_offset_mv = $offset
echo probed_offset_mv = $loop_offset
echo idd_on_ua = $idd_on
echo off_leakage_na = $leakage
echo idd_off_na = $idd_off
.endc

.end
