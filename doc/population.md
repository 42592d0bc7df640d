# Trimmed population

Each seed is one draw of the kit's mismatch at tt. The `trim` bench reads nodes A, B, C and VREF through ATEST at code 0 and 27 C, picks the code with the tester procedure, applies it, checks it with one more read, and sweeps the whole chip from -40 to 125 C at that code for the box-method TC. The offset column is B - A at code 0, the amplifier's offset as the tester reads it.

The command was `make population JOBS=4` (`signoff sim signoff/crivet.toml trim --corner tt --samples 50 -j 4`, then `benches/population.py build/population`) on commit 8f86689, with the four drawn leaves extracted (the npn array through `make pex`). It took about 105 minutes of wall time beside other runs. All 50 seeds gave every figure, and none failed.

Over the 50 seeds the trimmed error stays under 0.17% against the specification's 0.25%, and the TC under 16 ppm/C against 30 ppm/C. Nine seeds lie above the 12 ppm/C stretch aim, and 15 above 0.1% of error. The TC follows the offset that the tester reads: the correlation over the 50 seeds is -0.54, and a straight-line fit gives about -8.9 ppm/C per mV of B - A, so the seeds near 15 ppm/C are those with B - A between -0.21 and -0.46 mV. That is three times the 2.8 ppm/C per mV that the plan's review estimated for the slope alone, and the box method also takes each seed's bow, so the slope estimate is a lower bound. We have not split the rest of the spread among the other mismatched parts. The code (14 to 19) and the die temperature read (22.7 to 29.3 C) do not follow the TC.

An earlier run on the schematics of commit c8d97c7 was stopped after 23 seeds (error 0.16% and TC 10.5 ppm/C at worst). The model's prediction of each seed's trimmed error and TC is not built yet.

50 of 50 samples gave every figure.

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| vref_error_pct (%) | 0.1622 | 0.0765 | 0.0421 |
| tc_ppm (ppm/C) | 15.91 | 8.227 | 3.31 |
| offset_mv (mV) | -0.4597 | -0.02092 | 0.199 |

Codes from 14 to 19.

## Results

| Seed | Code | Offset B - A (mV) | Die temperature read (C) | Error at 27 C (%) | TC (ppm/C) |
|---|---|---|---|---|---|
| 1 | 16 | 0.071 | 26.33 | 0.0583 | 5.08 |
| 2 | 17 | -0.460 | 26.14 | 0.0328 | 15.83 |
| 3 | 15 | 0.378 | 26.63 | 0.0583 | 8.43 |
| 4 | 17 | 0.056 | 25.05 | 0.1363 | 8.56 |
| 5 | 16 | 0.326 | 24.40 | 0.1502 | 12.28 |
| 6 | 17 | 0.090 | 24.62 | 0.0797 | 6.33 |
| 7 | 15 | 0.058 | 26.66 | 0.1192 | 7.24 |
| 8 | 17 | 0.414 | 24.25 | 0.0561 | 8.46 |
| 9 | 17 | -0.282 | 25.58 | 0.0079 | 11.40 |
| 10 | 17 | -0.214 | 26.34 | 0.1386 | 15.26 |
| 11 | 17 | -0.032 | 24.32 | 0.1324 | 6.02 |
| 12 | 19 | -0.263 | 23.35 | 0.0208 | 14.04 |
| 13 | 16 | 0.096 | 25.28 | 0.0515 | 6.33 |
| 14 | 17 | 0.190 | 24.18 | 0.0787 | 5.74 |
| 15 | 17 | -0.174 | 25.09 | 0.0665 | 7.01 |
| 16 | 15 | 0.157 | 27.66 | 0.1154 | 6.31 |
| 17 | 17 | -0.250 | 25.77 | 0.0717 | 12.12 |
| 18 | 17 | -0.395 | 26.10 | 0.0652 | 15.91 |
| 19 | 18 | 0.172 | 23.09 | 0.0198 | 5.34 |
| 20 | 14 | -0.250 | 29.28 | 0.1257 | 7.16 |
| 21 | 19 | -0.019 | 22.67 | 0.0270 | 6.32 |
| 22 | 19 | -0.435 | 23.91 | 0.0282 | 14.78 |
| 23 | 16 | -0.135 | 25.95 | 0.0696 | 4.64 |
| 24 | 16 | -0.174 | 27.50 | 0.0681 | 13.13 |
| 25 | 15 | 0.192 | 25.93 | 0.1537 | 10.20 |
| 26 | 16 | 0.207 | 26.27 | 0.0998 | 5.14 |
| 27 | 17 | -0.092 | 25.78 | 0.0652 | 9.68 |
| 28 | 15 | 0.050 | 28.64 | 0.1026 | 8.56 |
| 29 | 17 | -0.263 | 26.46 | 0.0531 | 15.28 |
| 30 | 16 | 0.014 | 25.78 | 0.0672 | 5.58 |
| 31 | 14 | -0.171 | 29.12 | 0.0896 | 5.98 |
| 32 | 16 | 0.198 | 25.05 | 0.0394 | 6.69 |
| 33 | 15 | 0.003 | 27.26 | 0.0732 | 5.22 |
| 34 | 14 | 0.182 | 28.49 | 0.0292 | 7.33 |
| 35 | 16 | 0.021 | 26.97 | 0.1139 | 6.81 |
| 36 | 17 | -0.081 | 25.04 | 0.0618 | 6.68 |
| 37 | 17 | -0.124 | 25.49 | 0.0013 | 10.14 |
| 38 | 15 | -0.049 | 27.40 | 0.1622 | 7.25 |
| 39 | 17 | 0.124 | 25.18 | 0.0818 | 4.70 |
| 40 | 17 | 0.076 | 24.41 | 0.0907 | 6.39 |
| 41 | 16 | 0.035 | 25.95 | 0.0474 | 4.71 |
| 42 | 18 | -0.062 | 22.94 | 0.1312 | 5.49 |
| 43 | 16 | -0.051 | 25.50 | 0.0965 | 4.66 |
| 44 | 15 | 0.087 | 26.90 | 0.1105 | 7.02 |
| 45 | 16 | -0.059 | 26.38 | 0.1063 | 5.55 |
| 46 | 15 | 0.247 | 26.60 | 0.0435 | 6.76 |
| 47 | 17 | -0.103 | 25.02 | 0.0135 | 7.92 |
| 48 | 16 | -0.200 | 26.34 | 0.1185 | 5.72 |
| 49 | 17 | -0.137 | 25.23 | 0.0027 | 9.39 |
| 50 | 17 | -0.012 | 25.77 | 0.0920 | 8.83 |
