# Tester procedure

CRIVET is trimmed once, at a single temperature near 27 C. At code 0 the tester reads four inner nodes through ATEST and derives the die temperature, the amplifier's offset and the code. The code is then applied, VREF is read once more, and the code may move by one. The procedure lives in model/tester.py as pure functions, with a command-line entry for a file of readings.

## Setup

- VDD 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, RST_N high, TRIM[4:0] driven to 0.
- ATEST goes to a meter with at least 10 MOhm input and at most 100 pF of cable and fixture.
- The die sits near 27 C. The procedure reports the temperature it sees but does not correct for it.

## Selecting a node

A frame is 16 bits on TST_SDI, MSB first, sampled on TST_SCK rising edges while TST_CSB is low. The upper 12 bits are the key 0xC5A and the low 4 bits the command.

| Command | Frame | Node on ATEST | Reading name |
|---|---|---|---|
| 1 | 0xC5A1 | node A (V_BE of Q1) | a |
| 2 | 0xC5A2 | node B (R1 top) | b |
| 3 | 0xC5A3 | node C (R1 bottom) | c |
| 4 | 0xC5A4 | VREF | vref, verify |
| 0 | 0xC5A0 | none, test mode off | |

For each node:

1. Pull TST_CSB low, clock the 16 bits in on 16 TST_SCK rising edges, then return TST_CSB high.
2. Give exactly three more TST_SCK rising edges with TST_CSB high. The first drops the test enable, the second loads the select and the third raises the enable again, so the gates break before they make.
3. Wait for ATEST to settle and read it. The trim bench averages ATEST from 130 to 150 us after the supply ramp starts.

TST_SDI must be stable around each rising edge, and TST_CSB may only change while TST_SCK is low, at least 100 ns from a rising edge. A frame with a wrong key, a command above 4 or a bit count other than 16 changes nothing.

## Procedure

1. With TRIM at 0, read a, b, c and vref as above.
2. Check the reads. Every V_BE read (a, b, c) lies within 0.2 to 1.0 V and every VREF read within 0.9 to 1.5 V. a - c (delta-V_BE) lies within 40 to 160 mV and |b - a| is below 10 mV. A die that fails any check is rejected, since a swapped or missing selection shows up here.
3. Die temperature from delta-V_BE = NF(T) (k T / q) ln 32, with NF(T) = 1.018 (1 + 1.5e-4 (T - 300.15 K)) from the kit's npn13G2 model card (NF, TNF and TNOM = 27 C, applied linearly in T as ngspice's VBIC does). 91.25 mV is 27.0 C.
4. Offset of the error amplifier is b - a, referred to its input.
5. Predict VREF for every code as VREF(code) = VREF(0) (0.96 + code 0.08/31) / 0.96 and pick the code nearest 1.200 V (a tie goes to the lower code). If even the best code is predicted more than one step from 1.200 V, the die is rejected.
6. Drive TRIM to that code and read VREF again with command 4 (the verify read).
7. The step at that code is verify / (0.96 + code 0.08/31) x 0.08/31. If the neighbour above or below is predicted nearer 1.200 V than the verify read, move to it. Move at most once.
8. Send command 0 and leave TRIM at the final code.

The first-cut prediction assumes equal steps and exactly 4% below mid-code at code 0. The verify read takes out most of its error, but the single move can only fix a prediction that is off by less than 1.5 steps, so the procedure flags a verify read that is further from its prediction. The model with the T ln T expansion will replace the prediction later and will also use the temperature and offset.

## Command line

```
python3 -m model.tester READINGS
```

READINGS holds one `name value` line per read in volts (a, b, c, vref and optionally verify), with `#` comments. It prints `first_code`, `die_temperature_c`, `offset_mv` and `code`, where `code` includes the move when a verify read is given. A missing, duplicated, non-numeric or out-of-range reading stops it with a plain message and exit status 1.

## Bench

benches/trim.py runs the procedure on the transistor-level chip at each corner at 27 C. It sets the test path with static TEST_EN and SEL pins instead of frames, so the serial logic is not part of this bench. It reads ATEST after a supply ramp into 10 MOhm and 100 pF, applies the chosen code in a second transient (a third if the code moves), and sweeps the temperature from -40 to 125 C at the final code from an operating point.

| Figure | Meaning |
|---|---|
| code | final trim code |
| vref_error_pct | \|VREF - 1.200 V\| / 1.200 V at 27 C, the VREF node at the final code |
| tc_ppm | (max - min) of VREF from -40 to 125 C / (1.200 V x 165 K) |
| die_temp_c, temperature_error_k | temperature from a - c, and its distance from the bench temperature |
| offset_mv | b - a |
| read_error_max_mv | largest ATEST read less its inner node |
