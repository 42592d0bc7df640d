# Tester procedure

CRIVET is trimmed once, at a single temperature near 27 C. At tap 0 the tester reads four inner nodes through ATEST, finds the die temperature and computes the code with the Python model of the core (`doc/notes_model.md`). The code is then applied, VREF is read once more, and the code may move by one. The procedure lives in `model/tester.py` as pure functions that take a fitted model, with a command-line entry for a file of readings and a saved model.

## Setup

- VDD 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, RST_N high, TRIM[4:0] driven to 10000 (tap 0).
- ATEST goes to a meter with at least 10 MOhm input and at most 100 pF of cable and fixture.
- The die sits near 27 C. The procedure finds its temperature and carries the reads to 27 C with the model.

## Trim pins and tap codes

The pins carry a two's-complement step count from the nominal tap, and the chip selects tap code = TRIM + 16 modulo 32. The model, the procedure and the benches all work in tap codes, and only the word written to the pins differs. The conversion is `core.tap_code` and `core.pin_word` in Python and `pin()` in `benches/parts/trim_pins.inc` in the decks.

| TRIM[4:0] | Tap code | Output |
|---|---|---|
| 10000 | 0 | about -4%, where the tester reads |
| 11111 | 15 | one step below nominal |
| 00000 | 16 | nominal, also the reset value of the register and the monitor's hold |
| 01111 | 31 | about +4% |

The reads must be taken with the pins at 10000. At pins 00000 the tap is node T16, so B - A would carry 6.3 mV of drop along the string instead of the amplifier's offset, and the die temperature and the code would both be wrong. That read would still pass the 10 mV offset check.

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

1. With TRIM at 10000 (tap 0), read a, b, c and vref as above.
2. Check the reads. Every V_BE read (a, b, c) lies within 0.2 to 1.0 V and every VREF read within 0.9 to 1.5 V. a - c (delta-V_BE) lies within 40 to 160 mV and |b - a| is below 10 mV. A die that fails any check is rejected, since a swapped or missing selection shows up here.
3. The amplifier's offset is b - a. At tap 0 the tap is node A, so the model takes a - b as its TAP - B.
4. The die temperature is where the model's V(B) - V(C) at tap 0, solved with that offset, equals the read b - c, the voltage across the delta-V_BE resistor. The model is solved at code 0's own leg currents, whose density ratio is about 31 rather than 32.
5. The model gives VREF at the die temperature and at 27 C for every code. Both are scaled by the ratio of the VREF read to the model's VREF at code 0 and the die temperature, which carries what the model cannot know of this die (resistor ratios, V_BE spread). The code nearest 1.200 V at 27 C is chosen (a tie goes to the lower code). If even that code is predicted more than one step from 1.200 V, the die is rejected.
6. Drive TRIM to that code's pin word and read VREF again with command 4 (the verify read).
7. The verify read less the model's scaled VREF for that code at the die temperature is added to the scaled 27 C values of the code and its two neighbours. If a neighbour is then nearer 1.200 V, move to it. Move at most once.
8. Send command 0 and leave TRIM at the final pin word.

A verify read more than 1.5 steps from its prediction is flagged, because a single move can only mend a smaller error.

The model is fitted at the part's corner from block simulations (`benches/model_fit.py`), so in simulation the procedure knows the corner. On silicon the model would be fitted once on the design, and the reads carry the die's departure from it. We have not run the procedure with a model of one corner on a die of another.

## Reads away from 27 C

The procedure was run at tt with the die at 17, 27 and 37 C (`signoff sim signoff/crivet.toml trim --corner tt --at temp=T`, drawn leaves extracted, at 27 C on commit 6ee07db and at 17 and 37 C on commit 54afe39, whose circuits, model and trim bench are the same). On those commits the output at 27 C was the whole chip's DC sweep at the final code, started from a bare operating point.

| Die | b - c | Die temperature found | First code | Final code | VREF at 27 C |
|---|---|---|---|---|---|
| 17 C | 87.829 mV | 16.997 C | 16 | 16 | 1.200074 V |
| 27 C | 91.028 mV | 26.996 C | 16 | 16 | 1.200074 V |
| 37 C | 94.237 mV | 36.994 C | 16 | 16 | 1.200074 V |

The verify read lay within 0.008 of a step of the model's prediction in each case.

## Command line

```
python3 -m model.tester READINGS MODEL
```

READINGS holds one `name value` line per read in volts (a, b, c, vref and optionally verify), with `#` comments. MODEL is the `model.json` that the model bench writes into its run folder. It prints `read_pins` (10000), `first_code` and `first_pins`, `die_temperature_c`, `offset_mv`, `predicted_v`, then `code` and `pins`, where the final tap code and pin word include the move when a verify read is given. The pin words are printed as five binary digits, TRIM4 first. A missing, duplicated, non-numeric or out-of-range reading, or a missing or garbled model, stops it with a plain message and exit status 1.

## Bench

`benches/trim.py` runs the procedure on the transistor-level chip at each corner. It first fits the model at that corner, as the model bench does, in a folder of its own. It sets the test path with static TEST_EN and SEL pins instead of frames, so the serial logic is not part of this bench. It reads ATEST after a supply ramp into 10 MOhm and 100 pF, applies the chosen code in a second transient (a third if the code moves), and all of these run at the bench's temperature, which is 27 C in the rows and T with `--at temp=T`.

The output is then judged at 27 C whatever the temperature of the reads. The chip is powered up once more at the final code in normal mode at 27 C, and VREF over the last 10 us of that transient (130 to 150 us after the ramp starts) gives `vref_v` and `vref_error_pct`. The whole chip is swept from that settled state from 27 C up to 125 C and down to -40 C in 1 K steps. A bare operating point of the chip fails at some codes and corners (*Design failures*, section *Sweep from a bare operating point*), so for the first point of each half every node outside the resistor network, the trim string and the npn array is tied to its settled voltage through 100 kOhm. The ties conduct at 27 C only, and the bench stops if one carries more than 10 nA there or if the tied VREF is more than 0.1 mV from the settled one.

At ss_cold on commit 2a84f50 (`signoff sim signoff/crivet.toml trim --corner ss_cold`) the bench chose code 14 and gave 1.200041 V at 27 C (0.0034%), 5.396 ppm/C and a hot rise of 1.012 mV, with 2.19 nA in the ATEST tie. VREF during the verify read, in normal mode after the settling ramp and at the sweep's tied 27 C point agreed to the microvolt. The bench was not rerun at tt or ff_hot.

| Figure | Meaning |
|---|---|
| code, first_code | final tap code, and the tap code before the verify read |
| pin_word | the final code's word on TRIM[4:0] as the register's value in decimal (tap code less 16 modulo 32) |
| predicted_v | VREF at 27 C that the model predicts for the first code |
| vref_v, vref_error_pct | VREF at 27 C in normal mode at the final code, and \|VREF - 1.200 V\| / 1.200 V |
| vref_read_v | VREF during the last read at the bench's temperature, test mode with VREF selected |
| vref_op_v | VREF of the sweep at 27 C, with the ties |
| tie_current_na | largest tie current at the sweep's 27 C point |
| tc_ppm | (max - min) of VREF from -40 to 125 C / (1.200 V x 165 K) |
| hot_rise_mv | VREF at 125 C less VREF at 100 C, from the sweep |
| resistor_mv | b - c at tap 0 |
| die_temp_c, temperature_error_k | temperature from the model, and its distance from the bench temperature |
| offset_mv | b - a |
| model_scale | VREF read over the model's VREF at tap 0 |
| read_error_max_mv | largest ATEST read less its inner node |

With `--population` (bench `population` of `benches/records.toml`, `make population`) it also fits the model to the die's own core, swept at code 16 from a settled state in the same way, and prints what that model predicts at the final code (`doc/population.md`). With `--codes` (bench `tc_codes`, `make tc-codes`) it makes only the settled sweep at each code given.
