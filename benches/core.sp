CRIVET core alone at code 16 from a 10 us supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3

.include parts/code16.inc

* CORE AND RATED LOAD
xcore vref a b c s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n pbias vdd 0 crivet_core
CREF vref 0 20p
RREF vref 0 1.2meg
.control
tran 0.1u 200u
meas tran v_end avg v(vref) from=190u to=200u
meas tran v_early avg v(vref) from=170u to=180u
meas tran a_end avg v(a) from=190u to=200u
meas tran c_end avg v(c) from=190u to=200u
meas tran run_end avg v(xcore.run) from=190u to=200u
meas tran i4_gate_end avg v(xcore.i4_n) from=190u to=200u
let vref_error_pct = abs(v_end - 1.2)/1.2*100

* A core resting at zero or at the low point with I4 on must not pass, nor one still moving.
let dvbe_mv = (a_end - c_end)*1000
let drift_uv = abs(v_end - v_early)*1e6
let released = (run_end gt @vdds[dc]/2) * (i4_gate_end lt @vdds[dc]/2)
if dvbe_mv < 50
  let vref_error_pct = 100
end
if released < 1
  let vref_error_pct = 100
end
if drift_uv > 100
  let vref_error_pct = 100
end
print dvbe_mv drift_uv released vref_error_pct
.endc
.end
