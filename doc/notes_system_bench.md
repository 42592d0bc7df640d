# Whole-chip bench with the test logic

## Design of the bench

benches/system.sp runs the chip `crivet` on benches/parts/board.inc with its test logic. The RTL (crivet_test_ctrl) runs in Icarus through d_cosim on VDDD, and its three outputs reach TEST_EN, SEL1 and SEL0 through sg13g2_buf_1 cells at transistor level. The tester drives RST_N, TST_CSB, TST_SCK and TST_SDI through 1 kOhm with 5 ns edges, and the TRIM pins sit at 00000 (tap 16) through 1 kOhm.

The control section writes the tester waveforms into the PWL sources with `alter`, from a list of commands, so no generated stimulus file is needed. The deck compiles the RTL with `pre_shell iverilog` before the circuit is read, because d_cosim loads the .vvp file while the netlist is parsed.

| Time | Step |
|---|---|
| 0 to 5 us | unpowered |
| 5 to 15 us | VDD and VDDD ramp (t_ramp) |
| 25 us | RST_N released |
| 115 us on | one 30 us slot for each of commands 1, 2, 3, 4 and 0 |

Each slot holds the 16-bit frame (key 0xC5A, 500 ns clock), TST_CSB high 150 ns before the first closing edge, the three closing edges, and the settling. ATEST is read as a 1 us average that ends 1 us before the next slot, against the node it should show.

## The dead-part guard

If the core rests in a false state, ATEST and every node sit near 0 V and the reads agree. The bench therefore checks the state of the settled core, before the first frame and after the exit: VREF within 5% of 1.200 V and the inner A - C above 50 mV. Otherwise read_error_mv is printed as 1200 mV. A first version compared VREF with an operating point taken at the start of the run, but that operating point was fragile (it needed hints on the shifters' latch nodes, and after a change of the start-up it came out at 1.367 V), and the co-simulated logic cannot serve a second analysis, so the state check replaced it.

## Figures

| Figure | Meaning |
|---|---|
| read_error_mv | largest \|ATEST - node\| of the four reads (locked row function_corners) |
| vref_error_pct | \|VREF - 1.200\| / 1.200 at code 16 after the sequence (locked row function_typ) |
| state_error_pct | settled VREF against 1.200 V, before the first frame and after the exit |
| read_a/b/c/vref_error_mv | each read |
| a_minus_c_mv, a_minus_c_error_mv | A - C from the ATEST reads, and its error against the inner nodes |
| atest_drive_pct | the chip's share of the probe current after exit |
| release_faults | ATEST still driven (share above 50%) or follower enable high after exit |

After exit the chip still feeds about 14% of the probe current, from the pin's own capacitance (about 15 pF, the follower's compensation capacitor held to ground), so the release is judged by the share and not by a current limit.

## Results

`signoff sim signoff/crivet.toml system --corner tt` on the cells of this commit gave read_error_mv = 0.060, vref_error_pct = 0.056 and release_faults = 0. The figures at every corner are in the sign-off report (build/signoff/crivet/report.json) and in the README's table.

## Supply sequences

The supply sequences have decks of their own with one chip each, benches/power_sequence.sp (VDD ramp with VDDD at 0 and the latch presets) and benches/vddd_removed.sp (VDDD removed while VREF is selected). They are described in doc/notes_test_path.md.
