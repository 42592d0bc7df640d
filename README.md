# CRIVET

CRIVET is a curvature-corrected 1.200 V bandgap reference on IHP SG13G2 for the ADC and brown-out detector of a 3.3 V microcontroller. A Kuijk core of npn13G2 transistors (Q1 32 units, Q2 256 units, 1:8 emitter ratio) and rppd resistors is closed by a two-stage Miller amplifier with an sg13_hv PMOS input pair and drives the output through a class-AB source follower, an NMOS source whose PMOS sink follows the amplifier output through a translinear loop, so VREF takes back the charge that the ADC returns. A self-biased constant-gm cell biases the amplifier, the test follower and the start-up, so no bias hangs on the loop, and a replica on VREF sets the curvature current I4. A start-up steers the amplifier and holds I4 off until VREF passes about 1.0 V, and acts again whenever VREF stays below about 0.9 V for about 2.5 us. A curvature branch (Q4 at a temperature-independent current, joined to node B through Rc) cancels the T ln T term of V_BE. A 5-bit graded rppd tap string trims the output by plus and minus 4%, and the TRIM pins carry a two's-complement offset from the nominal tap (tap code = TRIM + 16 modulo 32), so a cleared register selects tap 16. A serial key puts the part in test mode, where a unity-gain follower brings node A, node B, node C or VREF out on the ATEST pin, and a tester procedure computes the trim code from those reads with a Python model of the core, fitted from block simulations.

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

Figures of the chip are from run S8, the `.ci/run` of a clean clone of commit 4393052 with HOME empty (41 min 30 s of wall time on 8 cores, packages, netlists, tests, layout, own rule checks and both sign-offs included). Every bench that places the chip or the core simulates the four drawn leaves (`npn_array`, `core_res`, `trim_string`, `error_amp`) extracted, capacitance only, and the other leaves from their schematics, so signoff labels these runs "schematic". The drawn core alone is judged by `signoff/crivet_core.toml` in the same run: DRC and LVS clean on all four leaves, and `core_function` 0.036% at tt, every cell extracted. Rows of blocks alone (`release`, `follower`, `vddd_monitor`, `test_logic_path`) are schematic. Where a row runs at two temperatures both are given as -40 / 125 C. A row that does not hold is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at code 16 after the test sequence, whole chip with logic (function_typ) | 1% max | 0.037% | | |
| Largest ATEST read error over the sequence (function_corners) | 1 mV max | 0.064 mV | 0.041 mV | 0.113 mV |
| Output after the tester procedure's code from the model, 27 C (trim_accuracy) | 0.25% max | 0.0371% (code 16) | 0.0385% (code 14) | 0.0158% (code 17) |
| Box-method TC, -40 to 125 C, after that trim (trim_tc) | 30 ppm/C max | 6.9 ppm/C | 7.4 ppm/C | 4.8 ppm/C |
| VREF at 125 C less VREF at 100 C after trim (hot_rise) | 1.5 mV max | 0.98 mV | 1.08 mV | 0.87 mV |
| Output sigma before trim, 50 seeds (untrimmed_sigma) | 8 mV max | 4.04 mV | | |
| PSRR at 1 kHz, loaded output (psrr, psrr_target) | 40 dB min, 50 dB aim | 79.4 dB | 79.3 dB | 79.9 dB |
| PSRR at 100 kHz (psrr_100k) | 40 dB min | 55.0 dB | 56.7 dB | 55.3 dB |
| PSRR at 1 MHz (psrr_1m) | 30 dB min | 33.1 dB | 33.1 dB | 32.3 dB |
| PSRR at 10 MHz (psrr bench) | | 25.8 dB | 25.3 dB | 26.4 dB |
| Supply current at 3.3 V, 27 C (supply_current) | 60 uA max | 50.3 uA | | |
| Departure with 20 uA returned into VREF, ramped in 2 us, held 30 us (returned_current) | 1% max | 0.64% | 0.84% | 0.47% |
| Recovery to 0.1% after 20 uA load steps of either sign in 10 ns (load_step_recovery) | 10 us max | 1.01 us | 1.23 us | 1.40 us |
| Sampling time to 146 uV, 5 pF left at VSS or VDD (adc_sample_time) | 4 us max | 2.87 us | 2.06 us | 2.71 us |
| Start-up re-armed by the returned current, the steps, the samples or a 0.5 us pull to VSS (returned_current_rearm, load_step_rearm, adc_sample_rearm, glitch_rearm) | 0 max | 0 | 0 | 0 |
| Lowest G in those load benches (printed) | | 2.02 V | 2.12 V | 1.90 V |
| Peak of VREF on the way back from a brown-out, 3.3 to 1.5 V at 1 V/ms (brownout_overshoot) | 5% max | 0.98% | 1.36% | 0.23% |
| VDD where VREF leaves 0.1% on the way down (brownout bench) | | 2.122 V | 2.211 V | 2.036 V |
| VREF with every input pin at 0 V (reset_code) | 1% max | 0.037% | 0.357% | 0.363% |
| Start-up from a 10 us ramp, code 16 (startup) | 100 us max | 40.1 / 24.5 us | 52.4 / 31.6 us | 31.5 / 20.1 us |
| Start-up from a 10 us ramp, code 0 (startup_code0) | 100 us max | 40.5 / 24.5 us | 53.0 / 31.6 us | 31.8 / 20.1 us |
| Start-up at 0 and 27 C, 2.7 and 3.6 V, worst (startup_inner) | 100 us max | 38.2 us | 46.5 us | 31.3 us |
| Peak of VREF during those start-ups, worst (startup bench) | 1.26 V aim | 1.487 V | 1.466 V | 1.510 V |
| Start-up from the trapped state (startup_from_trap) | 100 us max | 26.5 us | 44.8 us | 13.4 us |
| Start-up with 2 mV of either sign at the amplifier input, worst (startup_with_offset) | 100 us max | 40.6 us | 53.0 us | 31.9 us |
| Recovery after VREF is pulled to VSS for 10 us (restart) | 100 us max | 11.9 / 6.0 us | 16.6 / 8.1 us | 8.5 / 4.5 us |
| Re-arm delay in that pull (restart bench) | | 2.8 / 2.6 us | 3.0 / 2.8 us | 2.3 / 2.2 us |
| Start-up release level (start_release) | 0.9 to 1.1 V | 1.009 V | 1.042 V | 0.969 V |
| Start-up re-arm level (start_rearm) | 0.85 V min | 0.889 V | 0.910 V | 0.868 V |
| Start-up current after release (start_idle) | 0.5 uA max | 0.20 uA | 0.14 uA | 0.36 uA |
| Rise margin with I4 off, loop open (rise_margin; 10 seeds at ss_cold) | 2.5 mV min | 17.7 mV | 5.04 mV (4.59 mV) | 18.7 mV |
| Delta-V_BE from two ATEST reads (dvbe_readout) | 0.05 mV max | 0.0015 mV | 0.0010 mV | 0.0043 mV |
| Largest npn collector-emitter voltage at 3.6 V, -40 to 125 C (npn_vce) | 1.5 V max | 0.73 V | 0.74 V | 0.73 V |
| Trim span, code 0 and code 31 against codes 15/16 (trim_span) | -4% / +4% | -4.05% / +4.09% | -4.04% / +4.07% | -4.07% / +4.11% |
| Largest step error (trim_steps) | 0.5 LSB max | 0.010 LSB | 0.008 LSB | 0.011 LSB |
| Reference loop phase margin at 20 pF, worst of normal mode, 20 uA returned and the four test selects (loop_stability) | 50 deg min | 65.5 deg | 68.6 deg | 60.9 deg |
| The same at 100 pF (loop_stability_100p) | 45 deg min | 52.8 deg | 55.5 deg | 47.4 deg |
| Test follower phase margin into 10 MOhm and 100 pF (follower_stability) | 50 deg min | 73.3 deg | 80.3 deg | 65.2 deg |
| VREF departure while each test gate closes, worst code (test_gate_departure) | 40 mV max | 13.8 mV | 12.2 mV | 20.5 mV |
| Recovery to 1 mV after a gate closes (test_gate_recovery) | 15 us max | 10.2 us | 11.0 us | 8.1 us |
| Recovery to 0.1% after a 1 us VDD step of 0.9 V, either way (line_step_recovery) | 100 us max | 3.4 us | 3.5 us | 3.2 us |
| VDDD monitor release, over 2.7/3.6 V and -40/125 C (vddd_release) | 0.95 V max | 0.86 V | 0.90 V | 0.83 V |
| VDDD monitor hold, over the same (vddd_hold) | 0.7 V min | 0.79 V | 0.82 V | 0.75 V |
| Monitor release and hold over 20 seeds at its worst corner (vddd_release_mismatch, vddd_hold_mismatch) | 0.95 V max, 0.7 V min | | 0.918 V | 0.733 V |
| Monitor not in hold at DC with VDDD at 0 or 0.6 V (vddd_hold_without_vddd) | 0 max | 0 | 0 | 0 |
| Failed checks after a VDD ramp with VDDD at 0, each latch preset wrong (supply_sequence) | 0 max | 0 | 0 | 0 |
| Failed checks with VDDD removed while test mode reads VREF (vddd_removed) | 0 max | 0 | 0 | 0 |
| Logic bench failures and unknown outputs after reset | 0 | 0 / 0 | | |
| Die temperature that the tester finds from the model, less the bench's (tester_temperature) | 0.5 K max | 0.010 K | 0.009 K | 0.010 K |
| Model VREF against the transistors', -40 to 125 C at the trimmed code, drawn leaves extracted (model_agreement) | 0.5 mV max | 0.17 mV | 0.17 mV | 0.18 mV |
| The same at code 0, where the tester solves the model (model bench) | | 0.24 mV | 0.20 mV | 0.37 mV |
| Codes between the model's trim code and either end of the span (trim_headroom) | 4 min | 15 | 14 | 14 |
| Routing DRC and antenna violations of the test logic (flow_violations) | 0 max | 0 | | |
| Worst setup slack of the test logic, slow and fast, 5% derate (flow_setup) | 0 ns min | 18.55 ns | | |
| Worst hold slack of the test logic, slow and fast, 5% derate (flow_hold) | 0 ns min | 0.103 ns | | |
| VREF departure on that supply step (stretch, aim) | 1% | 0.34% | 0.28% | 0.40% |
| Output noise 10 Hz to 100 kHz (stretch) | 50 uVrms | 117.0 uVrms, missed | | |
| Output noise 10 Hz to 1 MHz and to 10 MHz (noise bench) | | 251 / 284 uVrms |  |  |
| TC after trim (stretch) | 12 ppm/C | 6.9 ppm/C | | |

The load rows come from benches that place the whole chip at code 16 on its static load of 20 pF and 1.2 MOhm and load VREF as its users do: `returned_current` ramps 20 uA into VREF, `load_step` draws and returns 20 uA in 10 ns, `adc_sample` connects a 5 pF capacitor left at VSS or at VDD through a 1 kOhm switch, `glitch` pulls VREF to VSS for 0.5 us, and `brownout` takes VDD from 3.3 V to 1.5 V and back at 1 V/ms. The first departure on a 10 ns step (29 to 36 mV) is set by the output stage's own conductance and is not bounded. The start-up peak from the 10 us ramp (1.466 to 1.510 V) is above the plan's aim of 1.26 V and stands in `signoff/pending`, as does the supply current's aim of 50 uA (50.3 uA). The supply-step departure, a stretch aim of 1% that earlier runs missed, is now 0.28 to 0.40%.

The records made outside CI describe earlier circuits and have not been rerun on this one: the 50-seed population (`make population` on commit 6ee07db, `doc/population.md`: 49 of 50 seeds within 0.154% and 14.8 ppm/C, seed 40 without figures), the crossings of the ranges (`make crossings` on commit 6352d72, `doc/crossings.md`), the start-up grid and seeds (`doc/startup_grid.md`, `doc/startup_seeds.md`), and the tester's reads at 17 and 37 C (`doc/notes_tester.md`). The supply dips (`make supply-dips` on commit f93498f, `doc/supply_dips.md`) and the datasheet's plots (`make plots` on commit f93498f) are on this circuit. The class-AB output, the replica diode, the re-arm delay and the parked test follower add devices before later blocks in the netlist, so the fixed-seed mismatch draws of earlier runs do not carry over.

The datasheet for integration is `doc/datasheet.md`, with its plots from `make plots`. The output stage, its sizing and its budget are in `doc/notes_output_stage.md`, the supply rejection in `doc/notes_supply_rejection.md`, the model's equations and fits in `doc/notes_model.md`, the tester procedure and the trim pins in `doc/notes_tester.md`, and the test logic's flow in `doc/notes_flow.md`. The layout review's substrate ties, trunks and interleave are not built yet and stand in `signoff/pending` with the aims above, so the IP is not released. The design failures met on the way are in `doc/failures.md`, and the reviews of the plan, of the revised bias and start-up, of the first cut and of the output as its users load it in `doc/design_review.rst`. The layout is in `doc/notes_layout.md`.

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
| `make supply-dips` | VDD dipped for 10 us to 0.9, 1.2 and 1.6 V at every corner, three runs at a time, outside CI (`doc/supply_dips.md`) |

A whole `.ci/run` on a clean clone of commit 4393052 (run S8) took 41 min 30 s of wall time on 8 cores with HOME empty and nothing else running, of which 33 min 57 s in the rows of `signoff/crivet.toml` and 6 min 16 s in its planted faults. That is above the 30 minutes that CI aims at: the new load benches, the loop bench's extra case and load, and the trim bench's settled sweep start added to it, and no bench has yet been moved to a make target to bring it back. It ended in `SIGNOFF PASS` for both `signoff/crivet.toml` (66 of 66 rows, 3 of 3 faults) and `signoff/crivet_core.toml` (1 of 1 fault); the parts listed in `signoff/pending` are not built yet. Run S7, on commit f93498f, gave the same figures except for the three benches whose largest step commit 4393052 changed (load step, ADC sample and glitch, by at most 0.09 us).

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
