# Start-up over the temperature and supply grid

The start-up bench (`benches/startup.sp`, whole chip from a 10 us supply ramp, code 16 and code 0) was run at every point of a grid inside the specification's ranges: -40, -20, 0, 27, 60, 100 and 125 C, at VDD of 2.7, 3.3 and 3.6 V, at each of the three corners. A run passes when VREF stays within 1% of its final value within 100 us and the final state is the working one (within 5% of its code's value, delta-V_BE above 50 mV, start-up released and I4 on). VDDD stays at the corner's own level.

All 126 runs settled. The slowest was 48.3 us at ss_cold, -40 C and 3.6 V. The points where an earlier cut stayed at zero (tt at 3.3 V and -20 or 0 C, ff_hot at 3.3 V and -40 or 0 C, tt at 27 C with a ramp to 3.6 V) settle in 30 to 39 us. The settle time falls with temperature and rises a little with supply, because the ramp takes longer to reach the higher level. Settle times at the grid's corners of temperature match the `startup` rows of CI.

The command was `make startup-grid` on commit 334f022, two runs at a time, which took 38 minutes of wall time. It calls `signoff sim signoff/crivet.toml startup --corner CORNER -j 2 --at temp=-40,-20,0,27,60,100,125 --at vdd=2.7,3.3,3.6` for each corner and tabulates the runs with `benches/startup_sweep.py`. A run of the same grid on commit d4c7242, before the I4-off sink, was stopped after tt and the code-16 half of ss_cold. Every one of those 63 runs settled too, 1.1 to 3.0 us later than with the sink (41.4 us against 39.1 us at tt, -40 C, 2.7 V).

The project row `startup_inner` holds the inner points 0 and 27 C at 2.7 and 3.6 V in CI at every corner.

After this run the core legs doubled their current, the amplifier's pair moved its bodies to TAIL and the VDDD monitor was redesigned. The run has not been repeated on that design; CI's `startup`, `startup_code0`, `startup_inner` and `rise_margin_mismatch` rows run on it.

## Results

### tt

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 39.1 | 1.1999 | 38.9 | 1.1616 | pass |
| -40 | 3.3 | 39.8 | 1.1999 | 39.6 | 1.1616 | pass |
| -40 | 3.6 | 40.2 | 1.1998 | 40.1 | 1.1616 | pass |
| -20 | 2.7 | 37.7 | 1.2003 | 37.5 | 1.1586 | pass |
| -20 | 3.3 | 38.7 | 1.2003 | 38.5 | 1.1586 | pass |
| -20 | 3.6 | 39.2 | 1.2003 | 39.0 | 1.1586 | pass |
| 0 | 2.7 | 36.3 | 1.2006 | 36.1 | 1.1555 | pass |
| 0 | 3.3 | 37.5 | 1.2006 | 37.3 | 1.1555 | pass |
| 0 | 3.6 | 38.0 | 1.2006 | 37.9 | 1.1555 | pass |
| 27 | 2.7 | 34.4 | 1.2007 | 34.2 | 1.1509 | pass |
| 27 | 3.3 | 35.7 | 1.2007 | 35.6 | 1.1509 | pass |
| 27 | 3.6 | 36.4 | 1.2007 | 36.3 | 1.1509 | pass |
| 60 | 2.7 | 31.8 | 1.2004 | 31.7 | 1.1449 | pass |
| 60 | 3.3 | 33.5 | 1.2004 | 33.4 | 1.1449 | pass |
| 60 | 3.6 | 34.2 | 1.2004 | 34.1 | 1.1449 | pass |
| 100 | 2.7 | 27.8 | 1.1998 | 27.6 | 1.1373 | pass |
| 100 | 3.3 | 30.3 | 1.1998 | 30.2 | 1.1373 | pass |
| 100 | 3.6 | 31.0 | 1.1998 | 30.9 | 1.1373 | pass |
| 125 | 2.7 | 24.3 | 1.2019 | 24.2 | 1.1350 | pass |
| 125 | 3.3 | 26.5 | 1.2019 | 26.4 | 1.1350 | pass |
| 125 | 3.6 | 27.1 | 1.2019 | 26.9 | 1.1349 | pass |

### ss_cold

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 47.1 | 1.2046 | 46.9 | 1.1665 | pass |
| -40 | 3.3 | 47.7 | 1.2046 | 47.5 | 1.1665 | pass |
| -40 | 3.6 | 48.3 | 1.2046 | 48.2 | 1.1665 | pass |
| -20 | 2.7 | 45.4 | 1.2055 | 45.1 | 1.1639 | pass |
| -20 | 3.3 | 46.3 | 1.2055 | 46.1 | 1.1639 | pass |
| -20 | 3.6 | 47.0 | 1.2055 | 46.9 | 1.1639 | pass |
| 0 | 2.7 | 43.5 | 1.2062 | 43.3 | 1.1612 | pass |
| 0 | 3.3 | 44.8 | 1.2062 | 44.6 | 1.1612 | pass |
| 0 | 3.6 | 45.5 | 1.2062 | 45.4 | 1.1612 | pass |
| 27 | 2.7 | 41.1 | 1.2069 | 40.9 | 1.1573 | pass |
| 27 | 3.3 | 42.6 | 1.2068 | 42.5 | 1.1572 | pass |
| 27 | 3.6 | 43.4 | 1.2068 | 43.3 | 1.1572 | pass |
| 60 | 2.7 | 38.0 | 1.2073 | 37.8 | 1.1520 | pass |
| 60 | 3.3 | 39.9 | 1.2073 | 39.8 | 1.1520 | pass |
| 60 | 3.6 | 40.6 | 1.2073 | 40.5 | 1.1519 | pass |
| 100 | 2.7 | 33.4 | 1.2076 | 33.2 | 1.1453 | pass |
| 100 | 3.3 | 36.0 | 1.2076 | 35.9 | 1.1453 | pass |
| 100 | 3.6 | 36.8 | 1.2076 | 36.6 | 1.1453 | pass |
| 125 | 2.7 | 28.9 | 1.2105 | 28.8 | 1.1438 | pass |
| 125 | 3.3 | 31.2 | 1.2105 | 31.1 | 1.1438 | pass |
| 125 | 3.6 | 31.9 | 1.2105 | 31.8 | 1.1438 | pass |

### ff_hot

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 32.2 | 1.1970 | 32.1 | 1.1586 | pass |
| -40 | 3.3 | 32.9 | 1.1970 | 32.8 | 1.1586 | pass |
| -40 | 3.6 | 33.3 | 1.1970 | 33.2 | 1.1586 | pass |
| -20 | 2.7 | 31.2 | 1.1972 | 31.1 | 1.1554 | pass |
| -20 | 3.3 | 32.1 | 1.1972 | 32.0 | 1.1553 | pass |
| -20 | 3.6 | 32.5 | 1.1972 | 32.4 | 1.1553 | pass |
| 0 | 2.7 | 30.1 | 1.1972 | 30.0 | 1.1519 | pass |
| 0 | 3.3 | 31.2 | 1.1972 | 31.0 | 1.1519 | pass |
| 0 | 3.6 | 31.6 | 1.1972 | 31.5 | 1.1519 | pass |
| 27 | 2.7 | 28.6 | 1.1970 | 28.5 | 1.1470 | pass |
| 27 | 3.3 | 29.8 | 1.1970 | 29.7 | 1.1470 | pass |
| 27 | 3.6 | 30.3 | 1.1970 | 30.2 | 1.1470 | pass |
| 60 | 2.7 | 26.5 | 1.1963 | 26.3 | 1.1406 | pass |
| 60 | 3.3 | 28.1 | 1.1963 | 28.0 | 1.1406 | pass |
| 60 | 3.6 | 28.6 | 1.1963 | 28.5 | 1.1405 | pass |
| 100 | 2.7 | 23.1 | 1.1951 | 23.0 | 1.1324 | pass |
| 100 | 3.3 | 25.4 | 1.1951 | 25.3 | 1.1324 | pass |
| 100 | 3.6 | 26.0 | 1.1951 | 25.9 | 1.1324 | pass |
| 125 | 2.7 | 20.6 | 1.1966 | 20.5 | 1.1295 | pass |
| 125 | 3.3 | 22.5 | 1.1966 | 22.4 | 1.1294 | pass |
| 125 | 3.6 | 23.0 | 1.1966 | 22.9 | 1.1294 | pass |

Cases that fail: 0 of 63 grid points (126 runs).
