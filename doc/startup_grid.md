# Start-up over the temperature and supply grid

The start-up bench (`benches/startup.sp`, whole chip from a 10 us supply ramp, code 16 and code 0) was run at every point of a grid inside the specification's ranges: -40, -20, 0, 27, 60, 100 and 125 C, at VDD of 2.7, 3.3 and 3.6 V, at each of the three corners. A run passes when VREF stays within 1% of its final value within 100 us and the final state is the working one (within 5% of its code's value, delta-V_BE above 50 mV, start-up released and I4 on). VDDD stays at the corner's own level.

All 126 runs settled. The slowest was 40.4 us at ss_cold, -40 C and 2.7 V at code 0. Settle times run from 14.1 to 32.7 us at tt, 18.6 to 40.4 us at ss_cold and 11.1 to 25.9 us at ff_hot. The settle time falls with temperature and changes little with supply. Settle times at the grid's corners of temperature match the `startup` rows of CI.

The command was `make startup-grid` on commit 8f86689, with the four drawn leaves extracted (the npn array through `make pex`), two runs at a time beside other runs, which took 59 minutes of wall time. It calls `signoff sim signoff/crivet.toml startup --corner CORNER -j 2 --at temp=-40,-20,0,27,60,100,125 --at vdd=2.7,3.3,3.6` for each corner and tabulates the runs with `benches/startup_sweep.py`. An earlier run on commit 334f022, on the schematics before the core legs doubled their current, also settled at all 126 points, the slowest in 48.3 us.

The project row `startup_inner` holds the inner points 0 and 27 C at 2.7 and 3.6 V in CI at every corner. After this run the VDDD monitor was redesigned once more. The grid was not repeated on that cell; CI's `startup`, `startup_code0` and `startup_inner` rows run on it.

## Results

### tt

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 32.3 | 1.1992 | 32.7 | 1.1607 | pass |
| -40 | 3.3 | 31.7 | 1.1992 | 32.1 | 1.1607 | pass |
| -40 | 3.6 | 31.2 | 1.1992 | 31.6 | 1.1607 | pass |
| -20 | 2.7 | 30.6 | 1.1997 | 30.8 | 1.1577 | pass |
| -20 | 3.3 | 29.9 | 1.1996 | 30.2 | 1.1577 | pass |
| -20 | 3.6 | 29.4 | 1.1996 | 29.7 | 1.1577 | pass |
| 0 | 2.7 | 28.9 | 1.2000 | 29.1 | 1.1545 | pass |
| 0 | 3.3 | 28.0 | 1.1999 | 28.2 | 1.1545 | pass |
| 0 | 3.6 | 27.3 | 1.1999 | 27.5 | 1.1545 | pass |
| 27 | 2.7 | 26.1 | 1.2001 | 26.0 | 1.1500 | pass |
| 27 | 3.3 | 24.3 | 1.2001 | 24.3 | 1.1500 | pass |
| 27 | 3.6 | 23.3 | 1.2001 | 23.4 | 1.1499 | pass |
| 60 | 2.7 | 21.4 | 1.1999 | 21.3 | 1.1440 | pass |
| 60 | 3.3 | 20.0 | 1.1999 | 20.0 | 1.1440 | pass |
| 60 | 3.6 | 19.5 | 1.1999 | 19.5 | 1.1440 | pass |
| 100 | 2.7 | 18.2 | 1.1993 | 18.1 | 1.1364 | pass |
| 100 | 3.3 | 17.3 | 1.1993 | 17.2 | 1.1363 | pass |
| 100 | 3.6 | 16.9 | 1.1993 | 16.8 | 1.1363 | pass |
| 125 | 2.7 | 16.8 | 1.2002 | 16.7 | 1.1328 | pass |
| 125 | 3.3 | 15.2 | 1.2002 | 15.4 | 1.1328 | pass |
| 125 | 3.6 | 14.1 | 1.2002 | 14.2 | 1.1328 | pass |

### ss_cold

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 39.9 | 1.2040 | 40.4 | 1.1656 | pass |
| -40 | 3.3 | 39.3 | 1.2040 | 39.8 | 1.1656 | pass |
| -40 | 3.6 | 38.9 | 1.2040 | 39.4 | 1.1656 | pass |
| -20 | 2.7 | 37.6 | 1.2049 | 38.1 | 1.1630 | pass |
| -20 | 3.3 | 37.1 | 1.2049 | 37.5 | 1.1630 | pass |
| -20 | 3.6 | 36.7 | 1.2048 | 37.1 | 1.1630 | pass |
| 0 | 2.7 | 35.6 | 1.2056 | 35.9 | 1.1603 | pass |
| 0 | 3.3 | 34.9 | 1.2056 | 35.2 | 1.1603 | pass |
| 0 | 3.6 | 34.1 | 1.2056 | 34.5 | 1.1603 | pass |
| 27 | 2.7 | 32.1 | 1.2063 | 32.2 | 1.1563 | pass |
| 27 | 3.3 | 30.2 | 1.2063 | 30.4 | 1.1563 | pass |
| 27 | 3.6 | 29.3 | 1.2063 | 29.5 | 1.1563 | pass |
| 60 | 2.7 | 26.3 | 1.2068 | 26.2 | 1.1511 | pass |
| 60 | 3.3 | 24.4 | 1.2068 | 24.5 | 1.1511 | pass |
| 60 | 3.6 | 23.8 | 1.2068 | 23.9 | 1.1511 | pass |
| 100 | 2.7 | 21.7 | 1.2071 | 21.6 | 1.1443 | pass |
| 100 | 3.3 | 20.7 | 1.2071 | 20.7 | 1.1443 | pass |
| 100 | 3.6 | 20.3 | 1.2071 | 20.3 | 1.1443 | pass |
| 125 | 2.7 | 19.9 | 1.2087 | 19.8 | 1.1415 | pass |
| 125 | 3.3 | 19.1 | 1.2087 | 19.0 | 1.1414 | pass |
| 125 | 3.6 | 18.7 | 1.2087 | 18.6 | 1.1414 | pass |

### ff_hot

| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |
|---|---|---|---|---|---|---|
| -40 | 2.7 | 25.8 | 1.1963 | 25.9 | 1.1576 | pass |
| -40 | 3.3 | 24.9 | 1.1963 | 25.0 | 1.1576 | pass |
| -40 | 3.6 | 24.3 | 1.1963 | 24.5 | 1.1576 | pass |
| -20 | 2.7 | 24.4 | 1.1965 | 24.4 | 1.1544 | pass |
| -20 | 3.3 | 23.5 | 1.1965 | 23.5 | 1.1544 | pass |
| -20 | 3.6 | 23.0 | 1.1965 | 23.1 | 1.1543 | pass |
| 0 | 2.7 | 23.1 | 1.1965 | 23.1 | 1.1509 | pass |
| 0 | 3.3 | 22.1 | 1.1965 | 22.2 | 1.1509 | pass |
| 0 | 3.6 | 21.6 | 1.1965 | 21.7 | 1.1509 | pass |
| 27 | 2.7 | 21.1 | 1.1963 | 21.0 | 1.1460 | pass |
| 27 | 3.3 | 19.5 | 1.1963 | 19.4 | 1.1460 | pass |
| 27 | 3.6 | 18.7 | 1.1963 | 18.6 | 1.1460 | pass |
| 60 | 2.7 | 17.7 | 1.1957 | 17.6 | 1.1396 | pass |
| 60 | 3.3 | 16.5 | 1.1957 | 16.5 | 1.1396 | pass |
| 60 | 3.6 | 16.0 | 1.1957 | 16.0 | 1.1396 | pass |
| 100 | 2.7 | 15.3 | 1.1946 | 15.2 | 1.1314 | pass |
| 100 | 3.3 | 12.9 | 1.1946 | 13.0 | 1.1314 | pass |
| 100 | 3.6 | 11.9 | 1.1946 | 12.0 | 1.1314 | pass |
| 125 | 2.7 | 13.3 | 1.1951 | 13.3 | 1.1276 | pass |
| 125 | 3.3 | 11.6 | 1.1951 | 11.6 | 1.1276 | pass |
| 125 | 3.6 | 11.2 | 1.1951 | 11.1 | 1.1276 | pass |

Cases that fail: 0
