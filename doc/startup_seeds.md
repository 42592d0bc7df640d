# Start-up over mismatch seeds at the cold corner

The start-up bench (`benches/startup.sp`, whole chip from a 10 us supply ramp at code 16) was run at ss_cold and -40 C over 10 fixed mismatch seeds (samples 1 to 10), beside the plain runs at code 16 and code 0. This is where the loop's own rise margin without I4 is thinnest. Every seed settled within 1% in the working state, in 47.1 to 49.5 us, with VREF from 1.1995 to 1.2106 V before trim.

Ten seeds would catch a failure rate of 3% only about one time in four, so this run is a check of the whole start-up with mismatch, not a proof of the margin. The margin itself is `loop_sweep.rise_margin_mv`, 9.31 to 10.64 mV over the same 10 seeds (`doc/notes_bias_startup.md`).

The command was `make startup-seeds` on commit 334f022, which calls `signoff sim signoff/crivet.toml startup --corner ss_cold -j 2 --at temp=-40 --samples 10` and tabulates the runs with `benches/startup_sweep.py`. It took about 5 minutes of wall time.

After this run the core legs doubled their current, the amplifier's pair moved its bodies to TAIL and the VDDD monitor was redesigned. The run has not been repeated on that design; CI's `startup`, `startup_code0`, `startup_inner` and `rise_margin_mismatch` rows run on it.

## Results

| Run | Settle (us) | VREF (V) | Delta-V_BE (mV) | Released | Result |
|---|---|---|---|---|---|
| ss_cold_temp_-40.0 | 47.1 | 1.2046 | 70.27 | 1 | pass |
| ss_cold_temp_-40.0_sample_1 | 47.5 | 1.2106 | 70.50 | 1 | pass |
| ss_cold_temp_-40.0_sample_2 | 49.0 | 1.2021 | 70.04 | 1 | pass |
| ss_cold_temp_-40.0_sample_3 | 48.4 | 1.1995 | 69.83 | 1 | pass |
| ss_cold_temp_-40.0_sample_4 | 47.9 | 1.2023 | 69.83 | 1 | pass |
| ss_cold_temp_-40.0_sample_5 | 47.4 | 1.2070 | 70.34 | 1 | pass |
| ss_cold_temp_-40.0_sample_6 | 48.5 | 1.2029 | 70.29 | 1 | pass |
| ss_cold_temp_-40.0_sample_7 | 47.8 | 1.2013 | 70.26 | 1 | pass |
| ss_cold_temp_-40.0_sample_8 | 47.1 | 1.2016 | 69.92 | 1 | pass |
| ss_cold_temp_-40.0_sample_9 | 49.5 | 1.2036 | 69.95 | 1 | pass |
| ss_cold_temp_-40.0_sample_10 | 48.4 | 1.2000 | 70.08 | 1 | pass |
| ss_cold_temp_-40.0_trim_0 | 46.9 | 1.1665 | 69.72 | 1 | pass |

Cases that fail: 0 of 12 runs.
