# CRIVET

CRIVET is a curvature-corrected 1.200 V bandgap reference on IHP SG13G2 for the ADC and brown-out detector of a 3.3 V microcontroller. A Kuijk core of npn13G2 transistors (Q1 32 units, Q2 256 units, 1:8 emitter ratio) and rppd resistors is closed by a two-stage Miller amplifier with an sg13_hv PMOS input pair and drives the output through an NMOS source follower. A self-biased constant-gm cell biases the amplifier, the test follower and the start-up, so no bias hangs on the loop, and the follower's replica sets only the curvature current I4. A start-up steers the amplifier and holds I4 off until VREF passes about 1.0 V, and acts again whenever VREF falls below about 0.9 V. A curvature branch (Q4 at a temperature-independent current, joined to node B through Rc) cancels the T ln T term of V_BE. A 5-bit graded rppd tap string trims the output by plus and minus 4%. A serial key puts the part in test mode, where a unity-gain follower brings node A, node B, node C or VREF out on the ATEST pin, and a Python tester procedure picks the trim code from those reads.

```
 VDD ──┬──────────────────────────────────────────────────┬─────────────────────────┐
       │  [constant-gm bias] ─► amp tail and load, test follower, start-up     Mo follower
       │  [I4 mirror] ◄── Mz replica, I4 held off by start-up    G ◄── error amp ◄── TAP (trim mux, 5 bits)
       │                                                          ▲       ▲
 VREF ─┴─ Rtop ─ X ─┬─ Ra ─ graded string T31..T0 ─ A            D1      └── B
                 Rbot │                              Q1 x32     start-up (release on VREF)
                 VSS            X ─ Rb ─ B ─ R1 ─ C ─ Q2 x256
                                         └─ Rc ─ Z ─ Q4 x16 ◄─ I4

 TRIM[4:0], TEST_EN, SEL[1:0] (VDDD) ─► level shifters ─► trim mux, decoder ─► 4 test gates ─► follower ─► ATEST
 TST_CSB, TST_SCK, TST_SDI, RST_N ─► crivet_test_ctrl (SystemVerilog) ─► TEST_EN, SEL[1:0]
```

## Results

All figures below are from the schematic with estimated wire loads (no block is drawn yet), from run S2, `signoff run signoff/crivet.toml` on commit f7df454 (17 min 8 s of wall time on 8 cores). Where a row runs at two temperatures, both are given as -40 / 125 C. A row that does not hold is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at code 16 after the test sequence, whole chip with logic (function_typ) | 1% max | 0.056% | | |
| Largest ATEST read error over the sequence (function_corners) | 1 mV max | 0.059 mV | 0.040 mV | 0.119 mV |
| Output after the tester procedure's code, 27 C (trim_accuracy) | 0.25% max | 0.056% (code 16) | 0.055% (code 14) | 0.008% (code 17) |
| Box-method TC, -40 to 125 C, after that trim (trim_tc) | 30 ppm/C max | 10.6 ppm/C | 12.1 ppm/C | 8.8 ppm/C |
| Output sigma before trim, 50 seeds (untrimmed_sigma) | 8 mV max | 4.10 mV | | |
| PSRR at 1 kHz, loaded output (psrr) | 40 dB min | 43.6 dB | 42.3 dB | 44.9 dB |
| Supply current at 3.3 V, 27 C (supply_current) | 60 uA max | 34.7 uA | | |
| Start-up from a 10 us ramp, code 16 (startup) | 100 us max | 42.2 / 28.5 us | 49.6 / 30.4 us | 35.6 / 24.8 us |
| Start-up from a 10 us ramp, code 0 (startup_code0) | 100 us max | 42.0 / 28.4 us | 49.4 / 30.3 us | 35.5 / 24.7 us |
| Start-up from the trapped state (startup_from_trap) | 100 us max | 34.0 us | 46.5 us | 8.9 us |
| Start-up with 2 mV of either sign at the amplifier input, worst (startup_with_offset) | 100 us max | 44.9 us | 52.5 us | 37.9 us |
| Recovery after VREF is pulled to VSS for 10 us (restart) | 100 us max | 17.4 / 6.3 us | 24.3 / 8.5 us | 11.4 / 4.6 us |
| Start-up release level (start_release) | 0.9 to 1.1 V | 1.009 V | 1.042 V | 0.969 V |
| Start-up re-arm level (start_rearm) | 0.85 V min | 0.892 V | 0.913 V | 0.870 V |
| Start-up current after release (start_idle) | 0.5 uA max | 0.20 uA | 0.14 uA | 0.36 uA |
| Delta-V_BE from two ATEST reads (dvbe_readout) | 0.05 mV max | 0.0018 mV | 0.0003 mV | 0.0047 mV |
| Largest npn collector-emitter voltage at 3.6 V (npn_vce) | 1.5 V max | 0.63 V | 0.73 V | 0.49 V |
| Trim span, code 0 and code 31 against codes 15/16 (trim_span) | -4% / +4% | -4.02% / +4.02% | -4.00% / +4.01% | -4.03% / +4.05% |
| Largest step error (trim_steps) | 0.5 LSB max | 0.003 LSB | 0.001 LSB | 0.004 LSB |
| Reference loop phase margin (loop_stability) | 50 deg min | 72.2 deg | 75.0 deg | 66.3 deg |
| Test follower phase margin into 10 MOhm and 100 pF (follower_stability) | 50 deg min | 73.3 deg | 79.8 deg | 65.7 deg |
| Failed checks after a VDD ramp with VDDD at 0, each latch preset wrong, all or none (supply_sequence) | 0 max | 0 | 0 | 0 |
| VREF after that ramp against the chip's own code-16 output (supply_sequence_vref) | 1% max | 1.8e-7 % | 1.3e-5 % | 1.6e-7 % |
| Failed checks with VDDD removed while test mode reads VREF (vddd_removed) | 0 max | 0 | 0 | 0 |
| VREF after the removal against the chip's own code-16 output (vddd_removed_vref) | 1% max | 1.1e-7 % | 3.4e-4 % | 4.6e-8 % |
| Logic bench failures and unknown outputs after reset | 0 | 0 / 0 | | |
| Output noise 10 Hz to 100 kHz (stretch) | 50 uVrms | 126 uVrms | | |
| TC after trim (stretch) | 12 ppm/C | 10.6 ppm/C | | |

The model agreement row and the logic's flow rows have no bench yet and stand in `signoff/pending`, with the parts of the specification not built yet. The design failures met on the way are in `doc/failures.md`, and the review of the plan and of the revised bias and start-up in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## Set-up and commands

The machine image provides ngspice, xschem, Magic, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. `.ci/run` installs the rest (make, pytest, numpy, scipy and the klayout Python package) and runs the test command.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit with its logic at tt, printing its figures |
| `make check` | runs the project's tests, draws the four core leaves in Magic and runs our own LU.b and wide-metal checks on them, then `signoff run` whole on every configuration in `signoff/`, after printing `signoff/pending` |
| `make layout`, `make rules` | the drawn leaves alone (`build/layout/*.gds`), and the own rule checks on them |
| `make startup-grid`, `make startup-seeds` | start-up over 7 temperatures and 3 supplies at every corner, and over 10 mismatch seeds at ss_cold and -40 C, outside CI (`doc/startup_grid.md`, `doc/startup_seeds.md`) |
| `make crossings`, `make population` | the shortest bench of each block at the crossings of the ranges, and the 50-seed trimmed population, outside CI |

A whole `.ci/run` on a clean clone of commit 0fe8caa (packages, netlists, tests and sign-off) took 16 min 22 s of wall time on 8 cores, with HOME empty, and ended in `SIGNOFF OPEN` because of the rows in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics; the three arrays (`npn_array`, `trim_string`, `trim_mux`) are typed by `make_arrays.py` beside them (`make schematics`), the rest are edited directly |
| `netlist/` | hand-written SPICE above the cells: `crivet_core`, `test_path` and the top `crivet` |
| `layout/` | one Magic Tcl script per drawn leaf (`npn_array`, `trim_string`, `core_res`, `error_amp`), the EXTBlock step for Magic's rppd, our own LU.b and wide-metal check, and the picture script |
| `rtl/` | the test logic `crivet_test_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches, one per figure group, with shared parts in `benches/parts/` |
| `model/` | the tester procedure (the Python model of the core comes later) |
| `signoff/` | the configurations (`crivet.toml` for the chip, `crivet_core.toml` for the drawn core), the locked limits' copies and `pending` |
| `tests/` | pytest for the tester procedure, the start-up sweep, the population summary and the rule checks, with `cases/` (the rule checks' GDS cases are written by `tests/cases/make_rule_cases.py` at test time) and `faults/` (planted faults) |
| `doc/` | design review table, failure notes, block notes and the datasheet |

Build output goes to `build/` and is never committed.
