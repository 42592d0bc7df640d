trim_mux testbench: every code through a resistor ladder

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/trim_mux.spice

.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* TAP LADDER
* rppd segments of about 1 kOhm, one more at each end so no tap sits on a source
Vhigh high 0 0.95
Vlow low 0 0.40
XRlow t0 low 0 rppd w=1u l=3.6u m=1 b=0
XR1 t1 t0 0 rppd w=1u l=3.6u m=1 b=0
XR2 t2 t1 0 rppd w=1u l=3.6u m=1 b=0
XR3 t3 t2 0 rppd w=1u l=3.6u m=1 b=0
XR4 t4 t3 0 rppd w=1u l=3.6u m=1 b=0
XR5 t5 t4 0 rppd w=1u l=3.6u m=1 b=0
XR6 t6 t5 0 rppd w=1u l=3.6u m=1 b=0
XR7 t7 t6 0 rppd w=1u l=3.6u m=1 b=0
XR8 t8 t7 0 rppd w=1u l=3.6u m=1 b=0
XR9 t9 t8 0 rppd w=1u l=3.6u m=1 b=0
XR10 t10 t9 0 rppd w=1u l=3.6u m=1 b=0
XR11 t11 t10 0 rppd w=1u l=3.6u m=1 b=0
XR12 t12 t11 0 rppd w=1u l=3.6u m=1 b=0
XR13 t13 t12 0 rppd w=1u l=3.6u m=1 b=0
XR14 t14 t13 0 rppd w=1u l=3.6u m=1 b=0
XR15 t15 t14 0 rppd w=1u l=3.6u m=1 b=0
XR16 t16 t15 0 rppd w=1u l=3.6u m=1 b=0
XR17 t17 t16 0 rppd w=1u l=3.6u m=1 b=0
XR18 t18 t17 0 rppd w=1u l=3.6u m=1 b=0
XR19 t19 t18 0 rppd w=1u l=3.6u m=1 b=0
XR20 t20 t19 0 rppd w=1u l=3.6u m=1 b=0
XR21 t21 t20 0 rppd w=1u l=3.6u m=1 b=0
XR22 t22 t21 0 rppd w=1u l=3.6u m=1 b=0
XR23 t23 t22 0 rppd w=1u l=3.6u m=1 b=0
XR24 t24 t23 0 rppd w=1u l=3.6u m=1 b=0
XR25 t25 t24 0 rppd w=1u l=3.6u m=1 b=0
XR26 t26 t25 0 rppd w=1u l=3.6u m=1 b=0
XR27 t27 t26 0 rppd w=1u l=3.6u m=1 b=0
XR28 t28 t27 0 rppd w=1u l=3.6u m=1 b=0
XR29 t29 t28 0 rppd w=1u l=3.6u m=1 b=0
XR30 t30 t29 0 rppd w=1u l=3.6u m=1 b=0
XR31 t31 t30 0 rppd w=1u l=3.6u m=1 b=0
XRhigh high t31 0 rppd w=1u l=3.6u m=1 b=0

* SELECT DRIVERS
* Code k is held from k*10u to (k+1)*10u, 10 ns edges, 1 kOhm drive
Vs0 s0_drive 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Vs0n s0n_drive 0 PULSE({vdd} 0 10u 10n 10n 9.99u 20u)
Rs0 s0_drive s0 1k
Rs0n s0n_drive s0n 1k
Vs1 s1_drive 0 PULSE(0 {vdd} 20u 10n 10n 19.99u 40u)
Vs1n s1n_drive 0 PULSE({vdd} 0 20u 10n 10n 19.99u 40u)
Rs1 s1_drive s1 1k
Rs1n s1n_drive s1n 1k
Vs2 s2_drive 0 PULSE(0 {vdd} 40u 10n 10n 39.99u 80u)
Vs2n s2n_drive 0 PULSE({vdd} 0 40u 10n 10n 39.99u 80u)
Rs2 s2_drive s2 1k
Rs2n s2n_drive s2n 1k
Vs3 s3_drive 0 PULSE(0 {vdd} 80u 10n 10n 79.99u 160u)
Vs3n s3n_drive 0 PULSE({vdd} 0 80u 10n 10n 79.99u 160u)
Rs3 s3_drive s3 1k
Rs3n s3n_drive s3n 1k
Vs4 s4_drive 0 PULSE(0 {vdd} 160u 10n 10n 159.99u 320u)
Vs4n s4n_drive 0 PULSE({vdd} 0 160u 10n 10n 159.99u 320u)
Rs4 s4_drive s4 1k
Rs4n s4n_drive s4n 1k

* MUX
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tap s4 s4n s3 s3n s2 s2n s1 s1n s0 s0n 0 trim_mux

* AMPLIFIER INPUT
* One side of the error amplifier pair, 80/20 um in four fingers, with its channel inverted
Vtail tail_drive 0 {vdd-1.3}
Rtail tail_drive tail 10k
XMin tail tap tail tail sg13_hv_pmos w=80u l=20u ng=4 m=1

.control
save v(tap) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 20n 320u

* CODE CHECK
* Each measure starts from 1 V, so a measure that finds nothing counts as a wrong code.
let wrong = 0
let worst = 0
let k = 0
while k < 32
  let when = (k + 1) * 10u - 100n
  let difference = v(tap) - v(t$&k)
  let tap_error_v = 1
  meas tran tap_error_v find difference at=$&when
  let error = abs(tap_error_v)
  if error > 1m
    let wrong = wrong + 1
  end
  if error > worst
    let worst = error
  end
  echo code $&k error $&error
  let k = k + 1
end
let worst_uv = worst * 1e6
echo "wrong_codes = $&wrong"
echo "worst_error_uv = $&worst_uv"
.endc

.end
