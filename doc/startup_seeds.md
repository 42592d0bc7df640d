# Start-up over mismatch seeds at the cold corner

The start-up bench (`benches/startup.sp`, whole chip from a 10 us supply ramp at code 16) was run at ss_cold and -40 C over 10 fixed mismatch seeds (samples 1 to 10), beside the plain runs at code 16 and code 0. This is where the loop's own rise margin without I4 is thinnest. Every seed settled within 1% in the working state, in 36.7 to 41.8 us, with VREF from 1.2010 to 1.2077 V before trim.

Ten seeds would catch a failure rate of 3% only about one time in four, so this run is a check of the whole start-up with mismatch, not a proof of the margin. The margin itself is the `rise_margin_mismatch` row of CI (`loop_sweep.rise_margin_mv` over the same 10 seeds), 4.78 mV at worst at ss_cold on the circuits of c8d97c7 (`doc/crossings.md`).

The command was `make startup-seeds` on commit 8f86689, with the four drawn leaves extracted (the npn array through `make pex`). It calls `signoff sim signoff/crivet.toml startup --corner ss_cold -j 2 --at temp=-40 --samples 10` and tabulates the runs with `benches/startup_sweep.py`. It took 7 min 18 s of wall time, beside other runs. An earlier run on commit 334f022, before the core legs doubled their current, settled in 47.1 to 49.5 us.

## Results

| Run | Settle (us) | VREF (V) | Delta-V_BE (mV) | Released | Result |
|---|---|---|---|---|---|
| ss_cold_temp_-40.0 | 39.9 | 1.2040 | 70.45 | 1 | pass |
| ss_cold_temp_-40.0_sample_1 | 40.1 | 1.2046 | 70.47 | 1 | pass |
| ss_cold_temp_-40.0_sample_2 | 40.1 | 1.2011 | 70.41 | 1 | pass |
| ss_cold_temp_-40.0_sample_3 | 36.7 | 1.2077 | 70.55 | 1 | pass |
| ss_cold_temp_-40.0_sample_4 | 38.3 | 1.2029 | 70.15 | 1 | pass |
| ss_cold_temp_-40.0_sample_5 | 39.0 | 1.2032 | 70.00 | 1 | pass |
| ss_cold_temp_-40.0_sample_6 | 39.2 | 1.2024 | 70.05 | 1 | pass |
| ss_cold_temp_-40.0_sample_7 | 39.1 | 1.2054 | 70.55 | 1 | pass |
| ss_cold_temp_-40.0_sample_8 | 41.7 | 1.2028 | 69.97 | 1 | pass |
| ss_cold_temp_-40.0_sample_9 | 37.7 | 1.2010 | 70.28 | 1 | pass |
| ss_cold_temp_-40.0_sample_10 | 41.8 | 1.2024 | 70.46 | 1 | pass |
| ss_cold_temp_-40.0_trim_0 | 40.4 | 1.1656 | 69.81 | 1 | pass |
| ss_cold_temp_-40.0_vdd_2.7 | 39.9 | 1.2040 | 70.45 | 1 | pass |
| ss_cold_temp_-40.0_vdd_3.6 | 38.9 | 1.2040 | 70.45 | 1 | pass |
Cases that fail: 0
