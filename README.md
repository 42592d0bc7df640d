# CRIVET

CRIVET is a curvature-corrected 1.200 V bandgap reference on IHP SG13G2 for the ADC and brown-out detector of a 3.3 V microcontroller. A Kuijk core of npn13G2 transistors (Q1 32 units, Q2 256 units, 1:8 emitter ratio) and rppd resistors is closed by a two-stage Miller amplifier with an sg13_hv PMOS input pair and drives the output through an NMOS source follower. A curvature branch (Q4 at a temperature-independent current, joined to node B through Rc) cancels the T ln T term of V_BE. A 5-bit graded rppd tap string trims the output by plus and minus 4%. A serial key puts the part in test mode, where a unity-gain follower brings node A, node B, node C or VREF out on the ATEST pin, and a Python tester procedure picks the trim code from those reads.

```
 VDD ──┬────────────────────────────┬──────────────────────────────┐
       │                      [bias mirror]◄── Mz replica           Mo follower
       │              amp tail, load, I4 (held by start-up)  G ◄── error amp ◄── TAP (trim mux, 5 bits)
       │                                                     ▲      ▲
 VREF ─┴─ Rtop ─ X ─┬─ Ra ─ graded string T31..T0 ─ A       │      └── B
                 Rbot │                              Q1 x32  start-up   X ─ Rb ─ B ─ R1 ─ C ─ Q2 x256
                 VSS                                                          └─ Rc ─ Z ─ Q4 x16 ◄─ I4

 TRIM[4:0], TEST_EN, SEL[1:0] (VDDD) ─► level shifters ─► trim mux, decoder ─► 4 test gates ─► follower ─► ATEST
 TST_CSB, TST_SCK, TST_SDI, RST_N ─► crivet_test_ctrl (SystemVerilog) ─► TEST_EN, SEL[1:0]
```

## Results

All figures below are from the schematic with estimated wire loads (no block is drawn yet), from `signoff run signoff/crivet.toml` (run "S1", 2026-12-25) unless another run is named. A row that does not hold is listed in `signoff/pending` with its reason.

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## Set-up and commands

The machine image provides ngspice, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. `.ci/run` installs the rest (make, pytest, numpy, scipy) and runs the test command.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit with its logic at tt, printing its figures |
| `make check` | runs the project's tests, then `signoff run` whole on every configuration in `signoff/`, after printing `signoff/pending` |

A whole `make check` took MINUTES minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics; the regular ones and the amplifiers are typed by the generators beside them (`make schematics`) |
| `netlist/` | hand-written SPICE above the cells: `crivet_core`, `test_path` and the top `crivet` |
| `rtl/` | the test logic `crivet_test_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches, one per figure group, with shared parts in `benches/parts/` |
| `model/` | the tester procedure (the Python model of the core comes later) |
| `signoff/` | the configuration, the locked limits' copy and `pending` |
| `tests/` | pytest for the logic bench and the tester procedure, with `cases/` |
| `doc/` | design review table, failure notes, block notes and the datasheet |

Build output goes to `build/` and is never committed.
