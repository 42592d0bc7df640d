.subckt crivet_core VREF A B C S4 S4_N S3 S3_N S2 S2_N S1 S1_N S0 S0_N PBIAS VDD VSS

* RESISTOR NETWORK AND TRIM STRING
xres VREF X TOP B C Z VSS core_res
xstring TOP T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 A VSS trim_string

* TRANSISTORS
xnpn A C Z VSS npn_array

* TRIM TAP SELECT
xmux A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TAP S4 S4_N S3 S3_N S2 S2_N S1 S1_N S0 S0_N VSS trim_mux

* LOOP
* The tap goes to the non-inverting input: a rise of X lifts B more than the tap.
xamp TAP B G D1 PBIAS VDD VSS error_amp
xbuf G VREF IREP NBIAS PBIAS VDD VSS out_follower

* BIAS AND START-UP
xbias PBIAS NBIAS IREP Z I4_N VDD VSS bias_mirror
xstart VREF D1 RUN RUN_N I4_N PBIAS NBIAS VDD VSS startup
.ends crivet_core
