# Whole-chip bench with the test logic

## Design of the bench

benches/system.sp runs the chip `crivet` on benches/parts/board.inc with its test logic. The RTL (crivet_test_ctrl) runs in Icarus through d_cosim on VDDD, and its three outputs reach TEST_EN, SEL1 and SEL0 through sg13g2_buf_1 cells at transistor level. The tester drives RST_N, TST_CSB, TST_SCK and TST_SDI through 1 kOhm with 5 ns edges, and the TRIM pins sit at code 16 through 1 kOhm.

The control section writes the tester waveforms into the PWL sources with `alter`, from a list of commands, so no generated stimulus file is needed. The deck compiles the RTL with `pre_shell iverilog` before the circuit is read, because d_cosim loads the .vvp file while the netlist is parsed.

| Time | Step |
|---|---|
| 0 to 2 us | powered at the corner's supplies (first operating point), then supplies fall |
| 2 to 100 us | off, so VREF and its 20 pF load discharge |
| 100 to 110 us | VDD and VDDD ramp (t_ramp) |
| 120 us | RST_N released |
| 210 us on | one 30 us slot for each of commands 1, 2, 3, 4 and 0 |

Each slot holds the 16-bit frame (key 0xC5A, 500 ns clock), TST_CSB high 150 ns before the first closing edge, the three closing edges, and the settling. ATEST is read as a 1 us average that ends 1 us before the next slot, against the node it should show.

## The dead-part guard

If the core rests in a false state, ATEST and every node sit near 0 V and the reads agree. The bench therefore compares the settled VREF (before the first frame and after the exit) with the DC solution at the same code and temperature. The co-simulated logic cannot serve a second analysis (Icarus reports that the VVP simulation has already run, and the next analysis gets no logic), so a separate `op` is not possible in this deck. The run starts powered instead, and its first operating point, steered by benches/parts/nodeset.inc and extra hints on the shifters' latch nodes and the monitor, is that DC solution. Without those extra hints the operating point found no solution. If the settled VREF differs from it by more than 1%, or the operating point itself lies more than 0.1 V from 1.200 V, read_error_mv is printed as 1200 mV.

## Figures

| Figure | Meaning |
|---|---|
| read_error_mv | largest \|ATEST - node\| of the four reads (locked row function_corners) |
| vref_error_pct | \|VREF - 1.200\| / 1.200 at code 16 after the sequence (locked row function_typ) |
| state_error_pct | settled VREF against the first operating point |
| read_a/b/c/vref_error_mv | each read |
| a_minus_c_mv, a_minus_c_error_mv | A - C from the ATEST reads, and its error against the inner nodes |
| atest_drive_pct | the chip's share of the probe current after exit |
| release_faults | ATEST still driven (share above 50%) or follower enable high after exit |

After exit the chip still feeds about 14% of the probe current, from the pin's own capacitance (about 15 pF, the follower's compensation capacitor held to ground), so the release is judged by the share and not by a current limit.

## Results

The tt column is a hand run in build/run/system with the cells as they stood before the npn, trim and start-up netlists were rebuilt (208 s). The ss_cold and ff_hot columns come from `signoff sim` with the bench added to a copy of the configuration (about 3 and 1 minutes), on the cells of that time.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| read_a_error_mv | -0.058 | -0.044 | -0.099 |
| read_b_error_mv | -0.058 | -0.044 | -0.099 |
| read_c_error_mv | -0.060 | -0.045 | -0.103 |
| read_vref_error_mv | -0.051 | -0.040 | -0.087 |
| read_error_mv | 0.060 | 0.045 | 0.103 |
| vref_error_pct | 0.11 | 0.12 | 0.29 |
| state_error_pct | 0.0003 | 0.0000003 | 0.00003 |
| a_minus_c_mv | 91.43 | 70.27 | 124.08 |
| atest_drive_pct | 13.7 | 14.9 | 12.0 |
| release_faults | 0 | 0 | 0 |

A later `signoff sim` at tt, on the rebuilt cells, found an operating point with VREF at 1.367 V and 110 uA from VDD, settled at 1.33 V in the transient, and read ATEST up to 594 mV off its node. The guard set read_error_mv to 1200 mV as intended. A hand run on the rebuilt cells found no operating point at all (time step too small in the npn array). Neither has been traced yet.

## Supply sequences

benches/power_sequence.sp holds nine copies of the chip ramped with VDDD at 0 (each shifter's latch preset wrong in turn, and all eight at once), one copy in test mode at code 15 whose VDDD is removed in 1 us at 100 us, and a reference copy on board.inc at code 16. At the time of writing the transient stops at 7.04 us with a time step too small at xdut.hold_n, so the deck gives no figures yet.
