# Trimmed population

Each seed is one draw of the kit's mismatch at tt. The `population` bench (`benches/trim.py --population`) runs the tester procedure on the whole chip: it fits the model at tt from block simulations, reads nodes A, B, C and VREF through ATEST at code 0 and 27 C, computes the code with the model, applies it, checks it with one more read, and sweeps the whole chip from -40 to 125 C at that code for the box-method TC. It then fits the model again, this time to the die's own core: a sweep of the whole chip at code 16 with 0 V probes at the ports of `core_res` and at I4 (`doc/notes_model.md`, section *Fit to one die*). That model predicts the die's output at 27 C and its TC at the tester's code, beside the transistors' figures. The offset column is B - A at code 0, the amplifier's offset as the tester reads it.

The command was `make population JOBS=5` (`signoff sim benches/records.toml population --corner tt --samples 50 -j 5`, then `benches/population.py build/population`) on commit 6ee07db, with the four drawn leaves extracted (the npn array through `make pex`). It took about 110 minutes of wall time beside other runs. The tester's model in each sample is fitted on decks that draw their own mismatch, so it stands for a part characterised at tt rather than for the die.

49 of the 50 seeds gave every figure. Seed 40 chose code 13, and the whole chip's operating point at that code failed before the temperature sweep ("timestep too small" at the npn array), so it has no TC and no model figures (`doc/failures.md`). It stays in the table as a miss.

Over the 49 seeds the trimmed error stays under 0.154% against the specification's 0.25%, and the TC under 14.8 ppm/C against 30 ppm/C. The model fitted to each die gives its trimmed error within 0.0033% (40 uV) of the transistors' and its TC 0.37 ppm/C higher on average (0.88 ppm/C at most), and follows the die's VREF within 0.169 mV from -40 to 125 C. The model's own code equals the tester's in 42 seeds. The other 7 lie near half a step from 1.200 V (0.130 to 0.154%), where the tester's verify read, taken through the test follower and its offset, decides between two codes that are almost equally near.

The die temperature that the tester reads spreads from 22.7 to 31.7 C under mismatch at 27 C, because the area mismatch of Q1 and Q2 moves delta-V_BE. It enters the code only through the TC of a few ppm/C, so it moves the output by far less than a step.

The earlier population of commit 8f86689 used the tester without the model, on the VDDD monitor before commit cb7ad4a: error at most 0.162% and TC at most 15.9 ppm/C over 50 seeds.

49 of 50 samples gave every figure.

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| vref_error_pct (%) | 0.1539 | 0.06774 | 0.0428 |
| model_error_pct (%) | 0.1536 | 0.06821 | 0.0429 |
| tc_ppm (ppm/C) | 14.81 | 7.561 | 2.6 |
| model_tc_ppm (ppm/C) | 15.07 | 7.928 | 2.52 |
| offset_mv (mV) | 0.3922 | 0.02649 | 0.173 |
| model_agreement_mv (mV) | 0.1686 | 0.1671 | 0.000823 |
| model_error_pct - vref_error_pct (%) | 0.0033 | 0.0004653 | 0.00292 |
| model_tc_ppm - tc_ppm (ppm/C) | 0.883 | 0.3669 | 0.186 |

Codes from 14 to 19. The model's own code equals the tester's in 42 of 49 samples.
Seed 40 printed no code, because its bench stopped at the operating point at code 13.

## Results

| Seed | Code | Offset B - A (mV) | Die temperature read (C) | Error at 27 C (%) | TC (ppm/C) | Model code | Model error (%) | Model TC (ppm/C) | Model against transistors (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 | 0.157 | 28.16 | 0.1113 | 7.78 | 15 | 0.1083 | 8.13 | 0.166 |
| 2 | 15 | 0.133 | 24.69 | 0.1387 | 5.39 | 14 | 0.1414 | 5.92 | 0.169 |
| 3 | 16 | -0.137 | 26.86 | 0.0578 | 10.38 | 16 | 0.0607 | 10.60 | 0.167 |
| 4 | 16 | 0.136 | 27.47 | 0.0677 | 5.34 | 16 | 0.0705 | 5.56 | 0.168 |
| 5 | 14 | -0.009 | 31.66 | 0.0355 | 5.28 | 14 | 0.0388 | 5.64 | 0.165 |
| 6 | 15 | -0.198 | 27.58 | 0.0678 | 12.54 | 15 | 0.0708 | 12.68 | 0.167 |
| 7 | 17 | -0.208 | 26.50 | 0.0094 | 10.09 | 17 | 0.0122 | 10.36 | 0.167 |
| 8 | 17 | -0.172 | 29.50 | 0.1508 | 14.81 | 16 | 0.1536 | 15.07 | 0.168 |
| 9 | 18 | -0.063 | 23.23 | 0.0748 | 9.06 | 18 | 0.0775 | 9.38 | 0.168 |
| 10 | 18 | -0.219 | 27.65 | 0.0078 | 9.65 | 18 | 0.0050 | 10.01 | 0.168 |
| 11 | 18 | -0.148 | 26.13 | 0.0668 | 9.82 | 18 | 0.0696 | 10.15 | 0.168 |
| 12 | 18 | 0.012 | 22.71 | 0.0626 | 8.80 | 18 | 0.0653 | 9.14 | 0.168 |
| 13 | 14 | 0.299 | 29.80 | 0.0493 | 8.97 | 14 | 0.0462 | 9.35 | 0.167 |
| 14 | 17 | -0.221 | 24.42 | 0.1327 | 6.26 | 17 | 0.1296 | 6.61 | 0.169 |
| 15 | 14 | 0.029 | 28.12 | 0.1480 | 7.26 | 15 | 0.1447 | 7.59 | 0.165 |
| 16 | 14 | 0.290 | 27.29 | 0.0425 | 8.92 | 14 | 0.0394 | 9.29 | 0.166 |
| 17 | 16 | -0.011 | 24.60 | 0.0364 | 4.67 | 16 | 0.0336 | 5.45 | 0.168 |
| 18 | 15 | -0.059 | 30.97 | 0.1028 | 8.90 | 15 | 0.1057 | 9.05 | 0.167 |
| 19 | 17 | 0.018 | 26.05 | 0.0052 | 4.94 | 17 | 0.0023 | 5.53 | 0.167 |
| 20 | 17 | 0.007 | 25.94 | 0.0341 | 5.32 | 17 | 0.0369 | 5.77 | 0.167 |
| 21 | 16 | -0.043 | 27.52 | 0.1077 | 5.30 | 16 | 0.1049 | 5.52 | 0.167 |
| 22 | 17 | -0.004 | 25.74 | 0.0500 | 7.05 | 17 | 0.0528 | 7.31 | 0.167 |
| 23 | 15 | -0.034 | 27.46 | 0.0750 | 4.67 | 15 | 0.0720 | 5.51 | 0.167 |
| 24 | 15 | 0.170 | 28.78 | 0.0094 | 5.67 | 15 | 0.0124 | 5.92 | 0.167 |
| 25 | 15 | 0.392 | 26.64 | 0.0533 | 9.37 | 15 | 0.0562 | 9.72 | 0.168 |
| 26 | 16 | -0.246 | 24.28 | 0.0356 | 9.58 | 16 | 0.0326 | 9.78 | 0.167 |
| 27 | 15 | 0.258 | 24.88 | 0.0538 | 6.37 | 15 | 0.0567 | 6.67 | 0.167 |
| 28 | 17 | 0.033 | 25.97 | 0.0474 | 6.66 | 17 | 0.0502 | 6.92 | 0.168 |
| 29 | 19 | -0.096 | 24.24 | 0.1360 | 13.09 | 18 | 0.1386 | 13.48 | 0.168 |
| 30 | 15 | 0.251 | 28.16 | 0.0037 | 6.90 | 15 | 0.0006 | 7.22 | 0.167 |
| 31 | 16 | 0.184 | 24.28 | 0.0792 | 4.70 | 16 | 0.0819 | 5.58 | 0.168 |
| 32 | 16 | 0.124 | 28.35 | 0.0221 | 5.56 | 16 | 0.0252 | 5.79 | 0.167 |
| 33 | 15 | 0.159 | 28.02 | 0.0812 | 4.80 | 15 | 0.0841 | 5.64 | 0.167 |
| 34 | 16 | -0.268 | 29.84 | 0.0367 | 11.30 | 16 | 0.0337 | 11.51 | 0.166 |
| 35 | 16 | 0.157 | 29.01 | 0.0387 | 7.23 | 16 | 0.0358 | 7.57 | 0.167 |
| 36 | 17 | -0.056 | 25.82 | 0.0229 | 8.87 | 17 | 0.0258 | 9.15 | 0.168 |
| 37 | 15 | -0.147 | 29.48 | 0.1167 | 4.70 | 15 | 0.1136 | 5.11 | 0.166 |
| 38 | 17 | -0.141 | 24.79 | 0.1539 | 4.88 | 18 | 0.1511 | 5.47 | 0.167 |
| 39 | 15 | 0.216 | 27.84 | 0.0480 | 7.07 | 15 | 0.0449 | 7.39 | 0.166 |
| 40 | failed: code printed 0 times | | | | | | | | |
| 41 | 17 | 0.242 | 25.83 | 0.0486 | 5.97 | 17 | 0.0513 | 6.21 | 0.168 |
| 42 | 14 | -0.064 | 28.23 | 0.0993 | 5.25 | 14 | 0.0961 | 5.47 | 0.166 |
| 43 | 16 | 0.229 | 28.11 | 0.1372 | 5.05 | 15 | 0.1401 | 5.42 | 0.168 |
| 44 | 16 | 0.155 | 24.36 | 0.0212 | 6.80 | 16 | 0.0181 | 7.10 | 0.167 |
| 45 | 17 | -0.120 | 24.38 | 0.0689 | 10.74 | 17 | 0.0717 | 11.03 | 0.168 |
| 46 | 19 | -0.066 | 26.37 | 0.1304 | 13.30 | 18 | 0.1331 | 13.71 | 0.169 |
| 47 | 15 | 0.209 | 25.95 | 0.0983 | 4.67 | 15 | 0.1014 | 5.52 | 0.167 |
| 48 | 16 | 0.021 | 23.96 | 0.0428 | 6.80 | 16 | 0.0458 | 7.01 | 0.167 |
| 49 | 16 | 0.312 | 27.47 | 0.0426 | 7.28 | 16 | 0.0455 | 7.60 | 0.167 |
| 50 | 16 | -0.165 | 26.18 | 0.0569 | 6.69 | 16 | 0.0540 | 6.90 | 0.167 |
