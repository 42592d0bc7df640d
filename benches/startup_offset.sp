CRIVET start-up from a 10 us supply ramp with an offset at the amplifier input
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3 offset_mv=0

.include parts/code16.inc

* CORE WITH AN OFFSET SOURCE
* With VREF at zero both inputs sit at VSS, and only the amplifier's offset and the start-up's steer decide
* where G goes. The source stands for an offset of either sign, far beyond the pair's 0.19 mV sigma.
.include parts/core_leaves.inc
VOFFSET tap tap_shifted dc {offset_mv*1m}
xamp tap_shifted b g d1 pbias vdd 0 error_amp
xbuf g vref irep nbias pbias vdd 0 out_follower
xbias pbias nbias irep z i4_n vdd 0 bias_mirror
xstart vref d1 run run_n i4_n pbias nbias vdd 0 startup

.control
tran 0.1u 200u
meas tran v_end avg v(vref) from=190u to=200u
meas tran a_end avg v(a) from=190u to=200u
meas tran c_end avg v(c) from=190u to=200u
meas tran run_end avg v(run) from=190u to=200u
meas tran i4_gate_end avg v(i4_n) from=190u to=200u
let error = abs(v(vref) - v_end) - 0.01*v_end
meas tran t_settle when error=0 cross=last
let settle_us = t_settle*1e6

* The offset moves VREF by about 9 mV per mV, so the working state is judged within 5%.
let state_error_pct = abs(v_end - 1.2)/1.2*100
let dvbe_mv = (a_end - c_end)*1000
if state_error_pct > 5
  let settle_us = 1000
end
if dvbe_mv < 50
  let settle_us = 1000
end

* The start-up must have released, with I4 flowing, or the curvature branch is missing.
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if released < 1
  let settle_us = 1000
end
print state_error_pct dvbe_mv released settle_us
.endc
.end
