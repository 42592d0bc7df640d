# Trimmed population

Each seed is one draw of the kit's mismatch at tt. The `trim` bench reads nodes A, B, C and VREF through ATEST at code 0 and 27 C, picks the code with the tester procedure, applies it, checks it with one more read, and sweeps the whole chip from -40 to 125 C at that code for the box-method TC. The offset column is B - A at code 0, the amplifier's offset as the tester reads it.

The command was `make population` (`signoff sim signoff/crivet.toml trim --corner tt --samples 50 -j 8`, then `benches/population.py build/population`) on the circuits of commit c8d97c7, with the four drawn leaves simulated from their schematics. The run was stopped after 25 minutes of wall time, when the session's time ran out. Seeds 1 to 23 had finished and are all below. Seeds 24 to 31 were stopped mid-run, and seeds 32 to 50 never started. Every seed that finished gave every figure, and none failed. The whole run of 50 seeds has still to be recorded.

In every seed the sweep's VREF at 27 C equals the verify read to six digits, so the reads and the sweep simulate the same die.

| Seed | Code | Offset B - A (mV) | Die temperature read (C) | Error at 27 C (%) | TC (ppm/C) |
|---|---|---|---|---|---|
| 1 | 17 | 0.208 | 24.11 | 0.0088 | 5.63 |
| 2 | 15 | 0.141 | 26.65 | 0.0617 | 7.03 |
| 3 | 15 | 0.040 | 26.94 | 0.1094 | 6.99 |
| 4 | 14 | 0.574 | 28.16 | 0.1603 | 8.41 |
| 5 | 17 | -0.168 | 25.48 | 0.0433 | 9.69 |
| 6 | 16 | 0.203 | 25.45 | 0.0516 | 8.20 |
| 7 | 16 | 0.090 | 24.99 | 0.1218 | 8.61 |
| 8 | 16 | 0.258 | 24.73 | 0.1394 | 10.54 |
| 9 | 15 | 0.092 | 28.08 | 0.1123 | 6.36 |
| 10 | 15 | 0.237 | 27.28 | 0.0283 | 7.23 |
| 11 | 14 | 0.154 | 27.63 | 0.1138 | 9.12 |
| 12 | 16 | 0.092 | 26.06 | 0.0673 | 4.71 |
| 13 | 17 | -0.231 | 25.49 | 0.0533 | 9.41 |
| 14 | 15 | 0.119 | 27.95 | 0.1118 | 5.76 |
| 15 | 15 | 0.344 | 27.12 | 0.0688 | 8.36 |
| 16 | 19 | 0.026 | 22.67 | 0.0384 | 5.70 |
| 17 | 17 | -0.184 | 25.06 | 0.0205 | 8.38 |
| 18 | 14 | 0.170 | 29.51 | 0.1230 | 5.22 |
| 19 | 17 | -0.005 | 24.26 | 0.0758 | 6.71 |
| 20 | 15 | 0.090 | 27.10 | 0.0465 | 6.75 |
| 21 | 16 | 0.138 | 26.22 | 0.0646 | 4.66 |
| 22 | 16 | -0.120 | 26.24 | 0.0607 | 6.73 |
| 23 | 17 | -0.140 | 24.32 | 0.0922 | 4.62 |

Over the 23 seeds:

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| vref_error_pct (%) | 0.1603 | 0.07711 | 0.0404 |
| tc_ppm (ppm/C) | 10.54 | 7.166 | 1.71 |
| offset_mv (mV) | 0.5735 | 0.09241 | 0.184 |

Codes from 14 to 19.

The nominal chip (no mismatch) trims to code 16 with 0.0003% error and 4.8 ppm/C (run S3 of the README). Over the 23 seeds the trimmed error stays under 0.17% and the TC under 10.6 ppm/C, about a third of the specification's 30 ppm/C. We have not yet set each seed's TC against its offset, which is the comparison that shows how much of the spread the PTAT trim makes out of offset.
