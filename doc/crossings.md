# Crossings of the ranges

The shortest bench of each block was run once, outside CI, at the crossings of the specification's ranges, on commit 6352d72, with the VDDD monitor of cb7ad4a. Where a bench places the chip or the core, the four drawn leaves are extracted (the npn array through `make pex`). The corners are those of `benches/crossings.toml` beside the locked `ss_cold`:

| Corner | MOS | res, cap, hbt | VDD | Temperature |
|---|---|---|---|---|
| ss_cold (slow and cold) | ss | wcs | 2.7 V | -40 C |
| ff_hot_low (fast and hot at low supply) | ff | bcs | 2.7 V | 125 C |
| ss_bcs (slow MOS, fast passives) | ss | bcs | 2.7 V | -40 C |
| ff_wcs (fast MOS, slow passives) | ff | wcs | 3.6 V | 125 C |

The command was `make crossings JOBS=7`, which took 23 min 36 s of wall time on 8 cores. It runs `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1` for each bench and corner and keeps each run's printout in `build/crossings/summary.txt`. Where a bench sets its own temperature or supply (`startup`, `vddd_monitor`, `stress`, `trim_span`), those settings apply at each corner's process and passives. The rows that carry `samples` in `signoff/crivet.toml` ran their seeds at every crossing, since `--corner` names the corner.

## Results

| Bench | Row | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| release | start_release (0.9 to 1.1 V) | 1.042 V | 0.963 V | 1.020 V | 0.994 V |
| release | start_rearm (0.85 V min) | 0.913 V | 0.875 V | 0.921 V | 0.872 V |
| release | start_idle (0.5 uA max) | 0.14 uA | 0.36 uA | 0.21 uA | 0.23 uA |
| startup | startup (100 us max) | 39.9 us | 25.8 us | 27.8 us | 36.6 us |
| startup | startup_code0 | 40.4 us | 25.9 us | 27.8 us | 37.1 us |
| startup | startup_inner | 35.6 us | 23.1 us | 24.8 us | 33.1 us |
| loop | loop_stability (50 deg min), worst of normal mode and the four selects | 69.6 deg | 60.8 deg | 59.6 deg | 71.1 deg |
| loop_sweep | trap_ceiling (0.8 V max) | 0.716 V | 0.310 V | 0.709 V | 0.324 V |
| loop_sweep | rise_margin (2.5 mV min) | 5.02 mV | 19.0 mV | 5.80 mV | 20.4 mV |
| loop_sweep | rise_margin_mismatch (10 seeds) | 4.78 mV | 18.1 mV | 5.56 mV | 19.4 mV |
| psrr | psrr (40 dB min, 50 dB aim) | 73.4 dB | 75.7 dB | 75.2 dB | 75.0 dB |
| follower | follower_stability (50 deg min) | 80.3 deg | 65.4 deg | 68.9 deg | 74.9 deg |
| readout | dvbe_readout (0.05 mV max) | 0.0010 mV | 0.0066 mV | 0.0008 mV | 0.0029 mV |
| supply | supply_current (60 uA max at tt) | 34.3 uA | 55.1 uA | 43.5 uA | 43.6 uA |
| stress | npn_vce (1.5 V max) | 0.734 V | 0.728 V | 0.729 V | 0.734 V |
| trim_span | trim_span_low / high (-4% / +4%) | -4.03 / +4.06% | -4.06 / +4.10% | -4.06 / +4.10% | -4.03 / +4.06% |
| trim_span | trim_steps (0.5 LSB max) | 0.008 LSB | 0.011 LSB | 0.011 LSB | 0.008 LSB |
| test_logic_path | test_gates_exclusive, shifters_held_without_vddd | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| vddd_monitor | vddd_release (0.95 V max) | 0.901 V | 0.830 V | 0.926 V | 0.806 V |
| vddd_monitor | vddd_hold (0.7 V min) | 0.823 V | 0.748 V | 0.844 V | 0.727 V |
| vddd_monitor | vddd_release_mismatch (20 seeds, 125 C, 3.6 V) | 0.918 V | 0.846 V | 0.942 V | 0.823 V |
| vddd_monitor | vddd_hold_mismatch (20 seeds, -40 C, 3.6 V) | 0.807 V | 0.733 V | 0.829 V | 0.710 V |
| vddd_monitor | vddd_monitor_function, vddd_hold_without_vddd (0 max) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The blocks without rows of their own gave:

| Bench | Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| error_amp_ac | DC gain | 121.4 dB | 116.7 dB | 121.2 dB | 120.8 dB |
| error_amp_ac | stand-in loop phase margin | 62.4 deg | 59.4 deg | 58.3 deg | 62.4 deg |
| error_amp_ac | stand-in loop gain at 1 kHz | 46.1 dB | 43.5 dB | 47.8 dB | 41.9 dB |
| trim_mux | wrong codes, worst tap error | 0, 0.044 uV | 0, 0.076 uV | 0, 0.044 uV | 0, 0.048 uV |

The supply current at ff_hot_low is the chip at 125 C and 2.7 V with fast devices. The 60 uA row holds at tt only, and the figure is kept as a record.

## Misses and the mended monitor

Every block works at every crossing, and every row holds. On the circuits of c8d97c7 the VDDD monitor had missed its own project rows at the two crossings of passives against transistors: it released the shifters at 0.963 V against 0.95 V at ss MOS with bcs passives, -40 C and 3.6 V, and held them only below 0.683 V against 0.7 V at ff MOS with wcs passives, 125 C and 2.7 V. Its load current was set by an rhigh resistor and its sensing NMOS by the MOS corner, so a crossing of the two moved the threshold most.

The monitor now compares VDDD against a threshold made from matched NMOS units, where the resistors enter only through their ratio and a logarithm, and a keeper from a VDD-set bias holds it in hold while VDDD is absent (`doc/notes_test_path.md`). The worst release is now 0.926 V at ss_bcs, 125 C, 3.6 V, and the worst hold 0.727 V at ff_wcs, -40 C, 3.6 V, about 25 mV inside each row. Over 20 fixed seeds the margins shrink to 8 mV (release, ss_bcs) and 10 mV (hold, ff_wcs), so these two crossings are where the monitor is thinnest.

The locked corners cannot carry the crossings as rows. In CI, `vddd_release_mismatch` and `vddd_hold_mismatch` hold the monitor's worst locked corners over the same 20 seeds.

`error_amp_ac` and `trim_mux` are block decks outside the sign-off.
