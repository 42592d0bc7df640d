CRIVET output at the reset value of the pins after a 10 us supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.include parts/board.inc

* PINS
* Every input pin is held at 0 V through 1 kOhm, as a cleared MCU register leaves it, and no frame is sent.
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
REN test_en 0 1k
RS1 sel1 0 1k
RS0 sel0 0 1k

.control
save vref vdd xdut.a xdut.c xdut.xcore.run xdut.xcore.i4_n xdut.s4 xdut.s3 xdut.s2 xdut.s1 xdut.s0
tran 0.1u 200u
meas tran v_end avg v(vref) from=190u to=200u
meas tran a_end avg v(xdut.a) from=190u to=200u
meas tran c_end avg v(xdut.c) from=190u to=200u
meas tran run_end avg v(xdut.xcore.run) from=190u to=200u
meas tran i4_gate_end avg v(xdut.xcore.i4_n) from=190u to=200u
let rail = @vdds[dc]

* TAP CODE HELD BY THE SHIFTERS
let shifters = vector(5)
let shifters[0] = v(xdut.s0)[length(time) - 1]
let shifters[1] = v(xdut.s1)[length(time) - 1]
let shifters[2] = v(xdut.s2)[length(time) - 1]
let shifters[3] = v(xdut.s3)[length(time) - 1]
let shifters[4] = v(xdut.s4)[length(time) - 1]
let tap_code = 0
let k = 0
while k < 5
  let tap_code = tap_code + (shifters[k] gt rail/2) * 2^k
  let k = k + 1
end

* WORKING STATE
* A core at rest at zero, or in the low state with I4 on, can sit still far from any tap's output, so the
* figure fails unless VREF is within 5%, delta-V_BE flows and the start-up has released with I4 on.
let vref_error_pct = abs(v_end - 1.2)/1.2*100
let dvbe_mv = (a_end - c_end)*1000
let released = (run_end gt rail/2) * (i4_gate_end lt rail/2)
let reached = time[length(time) - 1] ge 199.9e-6
let working = (vref_error_pct lt 5) * (dvbe_mv gt 50) * released * reached
if working lt 1
  echo the chip is not in its working state at the end of the run
  let vref_error_pct = 100
end
print v_end tap_code dvbe_mv released reached vref_error_pct
.endc
.end
