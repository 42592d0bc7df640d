# CRIVET

CRIVET is a curvature-corrected 1.200 V bandgap reference on IHP SG13G2 for the ADC and brown-out detector of a 3.3 V microcontroller. A Kuijk core of npn13G2 transistors (Q1 32 units, Q2 256 units, 1:8 emitter ratio) and rppd resistors is closed by a two-stage Miller amplifier with an sg13_hv PMOS input pair and drives the output through a class-AB source follower, an NMOS source whose PMOS sink follows the amplifier output through a translinear loop, so VREF takes back the charge that the ADC returns. A self-biased constant-gm cell biases the amplifier, the test follower and the start-up, so no bias hangs on the loop, and a replica on VREF sets the curvature current I4. A start-up steers the amplifier and holds I4 off until VREF passes about 1.0 V, and acts again whenever VREF stays below about 0.9 V for about 4 us. A curvature branch (Q4 at a temperature-independent current, joined to node B through Rc) cancels the T ln T term of V_BE. A 5-bit graded rppd tap string trims the output by plus and minus 4%, and the TRIM pins carry a two's-complement offset from the nominal tap (tap code = TRIM + 16 modulo 32), so a cleared register selects tap 16. A serial key puts the part in test mode, where a unity-gain follower brings node A, node B, node C or VREF out on the ATEST pin, and a tester procedure computes the trim code from those reads with a Python model of the core, fitted from block simulations.

```
 VDD ──┬──────────────────────────────────────────────────┬─────────────────────────┐
       │  [constant-gm bias] ─► amp tail and load, test follower, start-up   MO/MP class-AB
       │  [I4 mirror] ◄── MZ replica on VREF, I4 held by start-up G ◄── error amp ◄── TAP (trim mux, 5 bits)
       │                                                          ▲       ▲
 VREF ─┴─ Rtop ─ X ─┬─ Ra ─ graded string T31..T0 ─ A            D1      └── B
                 Rbot │                              Q1 x32     start-up (release on VREF)
                 VSS            X ─ Rb ─ B ─ R1 ─ C ─ Q2 x256
                                         └─ Rc ─ Z ─ Q4 x16 ◄─ I4

 TRIM[4:0], TEST_EN, SEL[1:0] (VDDD) ─► level shifters ─► trim mux, decoder ─► 4 test gates ─► follower ─► ATEST
 TST_CSB, TST_SCK, TST_SDI, RST_N ─► crivet_test_ctrl (SystemVerilog) ─► TEST_EN, SEL[1:0]
```

## Results

Figures of the chip are from run S6, the `.ci/run` of a clean clone of commit 644908d with HOME empty (54 min 6 s of wall time on 8 cores, packages, netlists, tests, layout, own rule checks and both sign-offs included, while a 50-seed population run shared the cores for its first 40 minutes). No circuit changed since run S5 on commit 5caa890, and every figure that both runs make is the same, except the model's, which now takes I4 from the bias mirror. Every bench that places the chip or the core simulates the four drawn leaves (`npn_array`, `core_res`, `trim_string`, `error_amp`) extracted, capacitance only, and the other leaves from their schematics, so signoff labels these runs "schematic". The drawn core alone is judged by `signoff/crivet_core.toml` in the same run: DRC and LVS clean on all four leaves, and `core_function` 0.0048% at tt, every cell extracted. Rows of blocks alone (`release`, `follower`, `vddd_monitor`, `test_logic_path`) are schematic. Where a row runs at two temperatures both are given as -40 / 125 C. A row that does not hold is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at code 16 after the test sequence, whole chip with logic (function_typ) | 1% max | 0.006% | | |
| Largest ATEST read error over the sequence (function_corners) | 1 mV max | 0.064 mV | 0.041 mV | 0.113 mV |
| Output after the tester procedure's code from the model, 27 C (trim_accuracy) | 0.25% max | 0.006% (code 16) | 0.003% (code 14) | 0.044% (code 17) |
| Box-method TC, -40 to 125 C, after that trim (trim_tc) | 30 ppm/C max | 5.1 ppm/C | 5.4 ppm/C | 5.0 ppm/C |
| VREF at 125 C less VREF at 100 C after trim (hot_rise) | 1.5 mV max | 0.91 mV | 1.01 mV | 0.81 mV |
| Output sigma before trim, 50 seeds (untrimmed_sigma) | 8 mV max | 3.97 mV | | |
| PSRR at 1 kHz, loaded output (psrr, psrr_target) | 40 dB min, 50 dB aim | 75.1 dB | 73.4 dB | 77.0 dB |
| Supply current at 3.3 V, 27 C (supply_current) | 60 uA max | 42.4 uA | | |
| Start-up from a 10 us ramp, code 16 (startup) | 100 us max | 31.7 / 15.2 us | 39.9 / 19.9 us | 24.3 / 11.2 us |
| Start-up from a 10 us ramp, code 0 (startup_code0) | 100 us max | 32.1 / 15.0 us | 40.4 / 19.7 us | 24.5 / 11.5 us |
| Start-up at 0 and 27 C, 2.7 and 3.6 V, worst (startup_inner) | 100 us max | 28.9 us | 35.6 us | 23.1 us |
| Start-up from the trapped state (startup_from_trap) | 100 us max | 20.5 us | 32.8 us | 8.4 us |
| Start-up with 2 mV of either sign at the amplifier input, worst (startup_with_offset) | 100 us max | 32.2 us | 40.4 us | 24.8 us |
| Recovery after VREF is pulled to VSS for 10 us (restart) | 100 us max | 12.5 / 6.8 us | 17.6 / 9.1 us | 8.9 / 5.0 us |
| Start-up release level (start_release) | 0.9 to 1.1 V | 1.009 V | 1.042 V | 0.969 V |
| Start-up re-arm level (start_rearm) | 0.85 V min | 0.892 V | 0.913 V | 0.870 V |
| Start-up current after release (start_idle) | 0.5 uA max | 0.20 uA | 0.14 uA | 0.36 uA |
| Rise margin with I4 off, loop open (rise_margin; 10 seeds at ss_cold) | 2.5 mV min | 17.8 mV | 5.02 mV (4.78 mV) | 18.8 mV |
| Delta-V_BE from two ATEST reads (dvbe_readout) | 0.05 mV max | 0.0015 mV | 0.0010 mV | 0.0034 mV |
| Largest npn collector-emitter voltage at 3.6 V, -40 to 125 C (npn_vce) | 1.5 V max | 0.73 V | 0.73 V | 0.73 V |
| Trim span, code 0 and code 31 against codes 15/16 (trim_span) | -4% / +4% | -4.05% / +4.08% | -4.03% / +4.06% | -4.06% / +4.10% |
| Largest step error (trim_steps) | 0.5 LSB max | 0.010 LSB | 0.008 LSB | 0.011 LSB |
| Reference loop phase margin, worst of normal mode and the four test selects (loop_stability) | 50 deg min | 66.5 deg | 69.6 deg | 61.3 deg |
| Test follower phase margin into 10 MOhm and 100 pF (follower_stability) | 50 deg min | 73.3 deg | 80.3 deg | 65.2 deg |
| VREF departure while each test gate closes, worst code (test_gate_departure) | 40 mV max | 15.9 mV | 11.8 mV | 19.3 mV |
| Recovery to 1 mV after a gate closes (test_gate_recovery) | 15 us max | 8.5 us | 2.1 us | 7.5 us |
| Recovery to 0.1% after a 1 us VDD step of 0.9 V, either way (line_step_recovery) | 100 us max | 4.0 us | 4.5 us | 3.6 us |
| VDDD monitor release, over 2.7/3.6 V and -40/125 C (vddd_release) | 0.95 V max | 0.86 V | 0.90 V | 0.83 V |
| VDDD monitor hold, over the same (vddd_hold) | 0.7 V min | 0.79 V | 0.82 V | 0.75 V |
| Monitor release and hold over 20 seeds at its worst corner (vddd_release_mismatch, vddd_hold_mismatch) | 0.95 V max, 0.7 V min | | 0.918 V | 0.733 V |
| Monitor not in hold at DC with VDDD at 0 or 0.6 V (vddd_hold_without_vddd) | 0 max | 0 | 0 | 0 |
| Failed checks after a VDD ramp with VDDD at 0, each latch preset wrong (supply_sequence) | 0 max | 0 | 0 | 0 |
| Failed checks with VDDD removed while test mode reads VREF (vddd_removed) | 0 max | 0 | 0 | 0 |
| Logic bench failures and unknown outputs after reset | 0 | 0 / 0 | | |
| Die temperature that the tester finds from the model, less the bench's (tester_temperature) | 0.5 K max | 0.004 K | 0.003 K | 0.005 K |
| Model VREF against the transistors', -40 to 125 C at the trimmed code, drawn leaves extracted (model_agreement) | 0.5 mV max | 0.17 mV | 0.17 mV | 0.18 mV |
| The same at code 0, where the tester solves the model (model bench) | | 0.33 mV | 0.28 mV | 0.45 mV |
| Box TC after trim, model against transistors (model bench) | | 5.8 / 5.1 ppm/C | 5.7 / 5.4 ppm/C | 5.3 / 5.0 ppm/C |
| Noise 10 Hz to 100 kHz, model against transistors, core alone (model bench) | | 118.7 / 118.7 uVrms | 105.4 / 105.4 uVrms | 135.0 / 135.0 uVrms |
| Codes between the model's trim code and either end of the span (trim_headroom) | 4 min | 15 | 14 | 14 |
| Routing DRC and antenna violations of the test logic (flow_violations) | 0 max | 0 | | |
| Worst setup slack of the test logic, slow and fast, 5% derate (flow_setup) | 0 ns min | 18.55 ns | | |
| Worst hold slack of the test logic, slow and fast, 5% derate (flow_hold) | 0 ns min | 0.103 ns | | |
| VREF departure on that supply step (stretch, aim) | 1% | 1.43%, missed | 1.41%, missed | 1.46%, missed |
| Output noise 10 Hz to 100 kHz (stretch) | 50 uVrms | 119 uVrms, missed | | |
| TC after trim (stretch) | 12 ppm/C | 5.1 ppm/C | | |

Over 50 fixed mismatch seeds at tt the model-based tester procedure trims 49 parts within 0.154% and 14.8 ppm/C, and the model fitted to each die gives its trimmed error within 0.0033% and its TC within 0.9 ppm/C of the transistors' (`make population` on commit 6ee07db, `doc/population.md`). Seed 40 has no figures, because the chip's operating point at its code 13 failed before the temperature sweep. Read at 17 and 37 C at tt, the procedure picks the code that it picks at 27 C (`doc/notes_tester.md`). At the crossings of the ranges every block works and every row holds (`make crossings` on commit 6352d72, `doc/crossings.md`). The start-up settles at all 126 points of the temperature and supply grid (`doc/startup_grid.md`). The supply-step departure grew from 1.00 to 1.10% in run S3 (commit 18b2ce9, drawn leaves from their schematics) to 1.41 to 1.46% in run S4. The extraction of the drawn leaves and the new VDDD monitor came in between, and we have not separated their shares. It is a stretch row and stays missed.

After run S6 the trim pins became a two's-complement offset (commit 4b96c83). TRIM4 now enters its shifter uninverted, and the sg13g2_inv_1 before it is gone. The benches whose pin drive changed were rerun alone with `signoff sim` at tt on that commit and gave the figures of run S6 again: trim_span -4.05% and +4.08% with a step error of 0.0095 LSB, function_typ 0.006%, function_corners 0.064 mV, supply_sequence and vddd_removed 0 failed checks, test_gate_departure 15.9 mV and test_gate_recovery 8.5 us at taps 0 and 16, line_step_recovery 4.0 us, and vddd_release 0.86 V and vddd_hold 0.79 V (the monitor bench, whose load lost the inverter too). The new row `reset_code` (VREF after a supply ramp with every input pin at 0 V, 1% max) gives 0.006% at tt, 0.334% at ss_cold and 0.408% at ff_hot, and 4.17% at tt on a copy with the inverter put back. The whole `.ci/run` has not been rerun since. Removing the inverter's two MOS can shift every later mismatch draw, because draws follow netlist order, so the fixed-seed figures (untrimmed_sigma, the monitor's 20 seeds, the 50-seed population) belong to their earlier commits and were not rerun.

The datasheet for integration is `doc/datasheet.md`, with its plots from `make plots`. The model's equations and fits are in `doc/notes_model.md`, the tester procedure in `doc/notes_tester.md`, and the test logic's flow in `doc/notes_flow.md`. Both sign-offs of run S6 end in `SIGNOFF PASS`, because every row is met and the four planted faults are caught. What the revised plan adds for VREF as its users load it (a sinking output and the rated load, supply rejection and noise at high frequency, the start-up peak) and the layout review's substrate ties and interleave are not built yet and stand in `signoff/pending`, so the IP is not released. The design failures met on the way are in `doc/failures.md`, the review of the plan, of the revised bias and start-up and of the fourteen repairs of the first cut in `doc/design_review.rst`, and the layout in `doc/notes_layout.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off. Items of `signoff/pending` without a colon are parts of the specification that are not built yet, and the IP is not released while any stands.

## Set-up and commands

The machine image provides ngspice, xschem, Magic, Icarus Verilog, the OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. `.ci/run` installs the rest (make, pytest, numpy, scipy and the klayout Python package) and runs the test command.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit with its logic at tt, printing its figures |
| `make check` | runs the project's tests, draws the four core leaves in Magic and runs our own LU.b and wide-metal checks on them, writes the npn array's extraction for the chip (`make pex`), then `signoff run` whole on every configuration in `signoff/`, after printing `signoff/pending` |
| `make layout`, `make rules` | the drawn leaves alone (`build/layout/*.gds`), and the own rule checks on them |
| `make pex` | signoff's extraction of the npn array with the kit's self-heating turned off, as in the schematic (`build/pex/npn_array.spice`), which `signoff/crivet.toml` simulates |
| `make startup-grid`, `make startup-seeds` | start-up over 7 temperatures and 3 supplies at every corner, and over 10 mismatch seeds at ss_cold and -40 C, outside CI (`doc/startup_grid.md`, `doc/startup_seeds.md`) |
| `make flow` | takes the test logic through the stock OpenROAD flow for ihp-sg13g2 into `build/flow/` (about 50 s), then prints its routing DRC and antenna violations and its worst setup and hold slack at the slow and fast corners with a 5% derate, as the bench `flow` does |
| `make crossings`, `make population` | the shortest bench of each block at the crossings of the ranges, and the 50-seed trimmed population with the model fitted to each die, outside CI |
| `make plots` | runs the benches behind the datasheet's plots into `build/plots/`, three at a time, and redraws the PNGs in `doc/` (about 7 minutes), outside CI |

A whole `.ci/run` on a clean clone of commit 644908d (run S6) took 54 min 6 s of wall time on 8 cores with HOME empty, beside a population run for its first 40 minutes; run S5 took 27 min 47 s alone. It ended in `SIGNOFF PASS` for both `signoff/crivet.toml` and `signoff/crivet_core.toml`; the parts listed in `signoff/pending` are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics; the three arrays (`npn_array`, `trim_string`, `trim_mux`) are typed by `make_arrays.py` beside them (`make schematics`), the rest are edited directly |
| `netlist/` | hand-written SPICE above the cells: `crivet_core`, `test_path` and the top `crivet` |
| `layout/` | one Magic Tcl script per drawn leaf (`npn_array`, `trim_string`, `core_res`, `error_amp`), the EXTBlock step for Magic's rppd, the self-heating step for the extracted npn array, our own LU.b and wide-metal check, and the picture script |
| `rtl/` | the test logic `crivet_test_ctrl` and its d_cosim wrapper |
| `flow/` | the OpenROAD flow of the test logic: `run.sh`, `config.mk`, the SDC and the flow's Tcl hooks |
| `benches/` | ngspice decks and command benches, one per figure group, with shared parts in `benches/parts/` |
| `model/` | the Python model of the core (`core.py`) and the tester procedure (`tester.py`) |
| `signoff/` | the configurations (`crivet.toml` for the chip, `crivet_core.toml` for the drawn core), the locked limits' copies and `pending` |
| `tests/` | pytest for the tester procedure, the start-up sweep, the population summary, the self-heating step and the rule checks, with `cases/` (the rule checks' GDS cases are written by `tests/cases/make_rule_cases.py` at test time, and `cases/pex/` holds small extracted netlists for the self-heating step) and `faults/` (planted faults) |
| `doc/` | design review table, failure notes, block notes and the datasheet |

Build output goes to `build/` and is never committed.
