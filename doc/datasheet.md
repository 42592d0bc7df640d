# CRIVET datasheet

CRIVET is a curvature-corrected 1.200 V bandgap reference on IHP SG13G2 for the ADC and the brown-out detector of a 3.3 V microcontroller. It runs from VDD (2.7 to 3.6 V) and takes its trim code and test controls at the MCU's core supply level (VDDD, 1.08 to 1.32 V). After one trim at 27 C its output holds its value from -40 to 125 C over the whole supply range. A serial key puts it in test mode, where one analog pin (ATEST) brings out the inner nodes that the trim needs.

## Description

The core is a Kuijk cell of npn13G2 transistors (Q1 32 units, Q2 256 units, 1:8 emitter ratio) and rppd resistors, closed by a two-stage Miller amplifier with an sg13_hv PMOS input pair. A class-AB source follower inside the loop drives VREF: an NMOS source (MO) and a PMOS sink (MP) whose gate follows the amplifier output through a translinear loop, so VREF takes back the charge that the ADC returns and the kick of the brown-out comparator. A curvature branch (Q4 at a temperature-independent current, joined to node B through Rc) cancels the T ln T term of V_BE. A 5-bit graded rppd tap string in leg A trims the output by about 4% each way in equal steps.

A self-biased constant-gm cell biases the amplifier, the test follower and the start-up. The start-up steers the amplifier and holds the curvature current off until VREF passes about 1.0 V, and it acts again whenever VREF stays below about 0.9 V for about 2.5 us with VDD up, so a fast dip from an ADC sample never restarts the core.

The trim code and the test controls arrive on VDDD and reach the VDD domain through eight level shifters. A VDDD monitor holds every shifter at its default (test off, tap 16) while VDDD is low or absent. In test mode a decoder closes one of four sg13_hv transmission gates and a unity-gain follower drives node A, node B, node C or VREF onto ATEST. The serial test logic `crivet_test_ctrl` (SystemVerilog, on VDDD) decodes the tester's frames into the test enable and the 2-bit select.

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

Four leaves of the core are drawn in Magic (`npn_array`, `core_res`, `trim_string`, `error_amp`), and they are DRC and LVS clean in run S8. The other leaves and the level above them are not drawn yet, so the macro has no outline, pin placement or abstract view. The test logic goes through the stock OpenROAD flow as a block of its own, 125.1 by 125.1 um with 129 cells (notes *Test logic through the OpenROAD flow*). The leaf areas below are from commit 18b2ce9 (notes *Layout of the core leaves*, section *What was checked*).

![The four drawn core leaves side by side, from left: npn_array, trim_string, core_res, error_amp](layout.png)

| Leaf | Area |
|---|---|
| npn_array | 27,893 um2 |
| trim_string | 11,006 um2 |
| core_res | 53,687 um2 |
| error_amp | 43,462 um2 |

## Figures and their sources

Every figure below is from a simulation. The Source column gives the level of the netlist and the run:

| Mark | Level |
|---|---|
| E | whole chip or core with the four drawn leaves extracted (capacitance only) and every other leaf from its schematic |
| S | the block alone, from its schematic |
| M | the Python model of the core, fitted at the same corner from block simulations of the extracted leaves |

| Run | What it is |
|---|---|
| S5 | CI run S5, the whole `.ci/run` on a clean clone of commit 5caa890, before the class-AB output, the parked test follower and the two's-complement trim pins |
| S6 | CI run S6, the whole `.ci/run` on a clean clone of commit 644908d, with the model-based tester procedure, on the circuits of S5 |
| S8 | CI run S8, the whole `.ci/run` on a clean clone of commit 4393052, with the class-AB output, the rated load and the two's-complement trim pins |
| P | `make plots` on commit f93498f, the runs behind the plots of this datasheet (three runs at a time) |
| Pop | `make population` on commit 6ee07db, 50 mismatch seeds at tt with the model-based tester, 49 with figures (document *Trimmed population*) |
| Grid | `make startup-grid` on commit 8f86689, 7 temperatures by 3 supplies at each corner (document *Start-up over the temperature and supply grid*) |
| X | `make crossings` on commit 6352d72 (document *Crossings of the ranges*) |
| TC | `make tc-codes` on commit c0a15ec at tt, as recorded in the design review |
| TR | the trim bench at tt with the die at 17 and 37 C on commit 54afe39 and at 27 C on commit 6ee07db, same circuits and procedure (notes *Tester procedure*, section *Reads away from 27 C*) |
| TF | follower bench with the cell of commit 7c08040, and loop bench on commit 85fa61d (notes *Test follower*, sections *Results* and *Reference loop in test mode*) |
| TP | monitor benches on commit cb7ad4a (notes *Test path: logic, level shifters, VDDD monitor, decoder and switches*, section *VDDD monitor*) |

Grid, X, Pop, TC, TR, TF and TP ran before the class-AB output, the parked test follower and the two's-complement trim pins of run S8, and Grid before the last change of the VDDD monitor (commit cb7ad4a). Their figures describe those earlier circuits and are to be rerun on the final one. Where a quantity was never simulated, the table says that it is not characterised.

## Pins

The analog macro `crivet`:

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply |
| VSS | ground | | common ground |
| VDDD | supply | 1.08 to 1.32 V | MCU core supply, feeds the level shifter inputs and is watched by the VDDD monitor |
| VREF | analog output | VDD domain | reference output, 1.200 V after trim |
| ATEST | analog output | VDD domain | test follower output, high impedance outside test mode |
| TRIM4 to TRIM0 | input | VDDD | trim word in two's complement, TRIM4 as the MSB, tap code = TRIM + 16 modulo 32 (section *Trim*); tap 16 while the VDDD monitor holds |
| TEST_EN | input | VDDD | test enable, from `test_en` of the test logic |
| SEL1, SEL0 | input | VDDD | test select, from `sel[1:0]` of the test logic |

The test logic `crivet_test_ctrl`, on VDDD:

| Pin | Direction | Description |
|---|---|---|
| RST_N | input | asynchronous reset, active low, clears test mode |
| TST_CSB | input | frame select, active low |
| TST_SCK | input | serial clock, data sampled on the rising edge |
| TST_SDI | input | serial data, MSB first |
| test_en | output | to TEST_EN of the macro |
| sel[1:0] | output | to SEL1 and SEL0 of the macro |

| sel | Node on ATEST | Meaning |
|---|---|---|
| 0 | node A | V_BE of Q1, the bottom of the trim string |
| 1 | node B | top of R1, the amplifier's inverting input |
| 2 | node C | bottom of R1, V_BE of Q2 |
| 3 | VREF | the output |

## Operating conditions

CRIVET is designed for VDD from 2.7 to 3.6 V, VDDD from 1.08 to 1.32 V and a die temperature from -40 to 125 C. Its figures come from three corners:

| Corner | MOS | Resistors, capacitors, HBT | VDD | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.20 V | 27 C |
| ss_cold | ss | wcs | 2.7 V | 1.08 V | -40 C |
| ff_hot | ff | bcs | 3.6 V | 1.32 V | 125 C |

Min and max in the tables below are the extremes over these three corners, and typ is tt, unless the conditions say otherwise. They are corner figures, not statistical limits, except where seeds are named. Temperature sweeps for TC run from -40 to 125 C inside their benches at each corner. Every bench that places the chip or the core loads VREF with 20 pF and 1.2 MOhm, and ATEST with the tester's 10 MOhm and 100 pF.

## Electrical characteristics

### Output

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, untrimmed | code 16, -40 to 125 C, 2.7 to 3.6 V at each corner | 1.1946 | 1.2001 | 1.2087 | V | E, Grid |
| VREF sigma, untrimmed | code 16, 27 C, tt, 50 seeds | | 4.04 | | mV | E, S8 |
| VREF error after the tester's trim | 27 C | 0.0158 | 0.0371 | 0.0385 | % | E, S8 |
| VREF error after trim, 49 seeds | 27 C, tt (mean, worst) | | 0.068 | 0.154 | % | E, Pop |
| Code chosen by the tester | 27 C | 14 | 16 | 17 | | E, S8 |
| Code chosen, 50 seeds | 27 C, tt | 13 | | 19 | | E, Pop |
| Box TC after trim | -40 to 125 C | 4.8 | 6.9 | 7.4 | ppm/C | E, S8 |
| Box TC after trim, 49 seeds | tt (mean, worst) | | 7.6 | 14.8 | ppm/C | E, Pop |
| Box TC at code 0 and code 31 | tt, no trim | | 146.7, 136.8 | | ppm/C | E, TC |
| VREF at 125 C less VREF at 100 C | after trim | 0.87 | 0.98 | 1.08 | mV | E, S8 |
| Output noise | 10 Hz to 100 kHz, code 16, whole chip | | 117.0 | | uVrms | E, S8 |
| Output noise, core alone | 10 Hz to 100 kHz, trimmed code | 103.9 | 117.0 | 132.2 | uVrms | E, S8 |
| Noise density, core alone | tt, code 16, at 10 Hz, 1 kHz and 100 kHz | | 1988, 402, 372 | | nV/sqrt(Hz) | E, P |
| Output noise | 10 Hz to 1 MHz, code 16, whole chip | | 251 | | uVrms | E, S8 |
| Output noise | 10 Hz to 10 MHz, code 16, whole chip | | 284 | | uVrms | E, S8 |

The TC at codes 0 and 31 shows what an untrimmed part gives if its trim pins are left at an end code. At ss_cold that run stopped when its DC sweep at code 0 left the working state at -40 C, so the other corners have no figure.

The box TC is (max - min) of VREF over -40 to 125 C divided by 1.200 V and 165 K. The specification's limits are 0.25% for the trimmed error, 30 ppm/C for the trimmed TC and 8 mV for the untrimmed sigma. The stretch aim of 12 ppm/C at tt is met. The stretch aim of 50 uVrms of noise is missed.

![VREF against temperature after trim at the three corners, model beside the extracted core](vref_temperature.png)

The model and the extracted core agree within 0.18 mV from -40 to 125 C at the trimmed code at every corner (0.17, 0.17 and 0.18 mV at tt, ss_cold and ff_hot), and within 0.37 mV at code 0, where the tester solves it (M against E, S8). The model gives a box TC of 7.3, 7.7 and 5.7 ppm/C against the transistors' 6.9, 7.4 and 4.9 ppm/C (S8). Fitted to each die of the population, it gives the die's trimmed error within 0.0033% and its TC within 0.9 ppm/C (M against E, Pop).

![Trimmed error and TC over 50 mismatch seeds at tt](population.png)

![Output noise density of the core at tt](noise.png)

### Trim

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Span at code 0 | against the mean of codes 15 and 16, 27 C | -4.07 | -4.05 | -4.04 | % | E, S8 |
| Span at code 31 | the same | 4.07 | 4.09 | 4.11 | % | E, S8 |
| Mean step | 27 C | 3.134 | 3.146 | 3.161 | mV | E, P |
| Largest step error | 27 C | 0.008 | 0.010 | 0.011 | LSB | E, S8 |
| VREF with TRIM at 00000 | 10 us ramp, no frame, corner temperature | 1.1956 | 1.2004 | 1.2043 | V | E, S8 |
| Settling after a code change | | | | | | not characterised |

The specification's limits are at least 4% each way for the span and 0.5 LSB for the step error.

![VREF against trim code at 27 C and the step error](trim_code.png)

The word on TRIM4 to TRIM0 is a two's-complement step count from the nominal tap, and the tap code is that word plus 16 modulo 32. A cleared register (00000) therefore selects tap 16, the mid-code output, as a hold of the VDDD monitor does. Codes elsewhere in this datasheet are tap codes.

| TRIM4 to TRIM0 | Register value | Tap code | Output at 27 C |
|---|---|---|---|
| 10000 | 16 (-16) | 0 | lowest, about -4% |
| 11111 | 31 (-1) | 15 | one step below nominal |
| 00000 | 0 | 16 | nominal |
| 00001 | 1 | 17 | one step above nominal |
| 01111 | 15 | 31 | highest, about +4% |

The trim bench holds each code for 20 us and averages the last 5 us, which is the only settling that has been simulated.

### Supply

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VDD current, normal mode | 3.3 V, 27 C, tt | | 50.3 | | uA | E, S8 |
| VDD current, normal mode | ss_cold | 34.3 | | | uA | E, X |
| VDD current, normal mode | ff_hot (3.6 V, 125 C) | | | | | not characterised |
| VDD current, normal mode | ff MOS, bcs passives, 2.7 V, 125 C | | | 55.1 | uA | E, X |
| Extra VDD current in test mode | the test follower on | 24.9 | 26.1 | 27.1 | uA | S, TF |
| VDDD current | | | | | | not characterised |
| PSRR | 1 kHz | 79.3 | 79.4 | 79.9 | dB | E, S8 |
| PSRR | 100 kHz | 55.0 | 55.0 | 56.7 | dB | E, S8 |
| PSRR | 1 MHz | 32.3 | 33.1 | 33.1 | dB | E, S8 |
| PSRR | 10 MHz | 25.3 | 25.8 | 26.4 | dB | E, S8 |
| Recovery to 0.1% after a 1 us VDD step | 2.7 to 3.6 V and back | 3.2 | 3.4 | 3.5 | us | E, S8 |
| VREF departure on that step | | 0.28 | 0.34 | 0.40 | % | E, S8 |

The specification's PSRR limit is 40 dB at 1 kHz. The departure on a supply step has an aim of 1%, which is missed at every corner. It grew from 1.00 to 1.10% in run S3 to about 1.4% in run S4, when the drawn leaves were extracted and the VDDD monitor was redesigned, and the shares of the two changes have not been separated.

![PSRR against frequency at the three corners](psrr.png)

### Start-up

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Start-up time to 1% of final | 10 us VDD ramp, -40 and 125 C, codes 0 and 16 | 20.1 | | 53.0 | us | E, S8 |
| Start-up time to 1% of final | the whole grid, codes 0 and 16 | 11.1 | 24.3 | 40.4 | us | E, Grid |
| VREF peak during start-up | tt, 3.3 V, 27 C, code 16 | | 1.383 | | V | E, P |
| VREF peak during start-up | every start-up row, -40 to 125 C, 2.7 to 3.6 V | 1.260 | | 1.510 | V | E, S8 |
| Release level of the start-up | VREF rising at 1 mV/us | 0.969 | 1.009 | 1.042 | V | S, S8 |
| Re-arm level | VREF falling at 1 mV/us, after the re-arm delay | 0.868 | 0.889 | 0.910 | V | S, S8 |
| Start-up current after release | VREF at 1.25 V | 0.14 | 0.20 | 0.36 | uA | S, S8 |
| Recovery after VREF is pulled to VSS for 10 us | -40 and 125 C | 4.5 | | 16.6 | us | E, S8 |
| Re-arm delay | VREF pulled to VSS, -40 and 125 C | 2.2 | | 3.0 | us | E, S8 |
| Start-up from the trapped state | | 13.4 | 26.5 | 44.8 | us | E, S8 |

The specification's limit is 100 us for the start-up from a 10 us ramp. The start-up settled at all 126 points of the grid on commit 8f86689, before the class-AB output (Grid), and with 2 mV of either sign at the amplifier input it takes at most 53.0 us (S8). At tt VREF peaks at 1.383 V about 14 us after the end of the ramp and stays within 1% of its final value from 33.3 us on (P). The 3.8 pF that holds PBIAS to VDD delays the bias cell, so the start-up takes about 9 us longer than before it. The peak is above the plan's aim of 1.26 V at every corner, and it stands in the project's open list. A brown-out detector must therefore not judge VDD against VREF until VREF has settled.

![VREF and VDD during start-up at tt](startup.png)

### Stability

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Reference loop phase margin | 20 pF, worst of normal mode, 20 uA returned and the four test selects | 60.9 | 65.5 | 68.6 | deg | E, S8 |
| Reference loop phase margin | the same cases with 100 pF | 47.4 | 52.8 | 55.5 | deg | E, S8 |
| Reference loop phase margin | normal mode, code 16 | 70.8 | 75.6 | 78.4 | deg | E, TF |
| Test follower phase margin | into 10 MOhm and 100 pF | 65.2 | 73.3 | 80.3 | deg | S, S8 |

The specification's limit for both loops is 50 deg at the rated 20 pF, and the project's row holds 45 deg at 100 pF. The loop bench loads the amplifier with the output follower, the rated load and the test path, and the test-mode cases are read at code 0, where the tester reads.

### Rated load

VREF is rated for the loads below, as an MCU's internal reference is when its ADC samples it as an input channel and its brown-out comparator watches it. Each row is a whole-chip bench at code 16 with the 20 pF and 1.2 MOhm static load.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Departure with current returned into VREF | 20 uA ramped in 2 us, held 30 us, ramped off in 2 us, from the end of the first ramp | 0.47 | 0.64 | 0.84 | % | E, S8 |
| Recovery to 0.1% after a load step | 20 uA drawn or returned in 10 ns, and let go, worst of the four edges | 1.01 | 1.01 | 1.40 | us | E, S8 |
| First departure on a load step | set by the output stage's own conductance | 28.8 | 32.1 | 36.1 | mV | E, S8 |
| Shortest sampling time for 12-bit settling (146 uV) | 5 pF left at VSS or at VDD, switch of about 1 kOhm | 2.06 | 2.87 | 2.87 | us | E, S8 |
| VREF swing while a sample is taken | 5 pF from VSS, 5 pF from VDD | 1.037 | | 1.569 | V | E, S8 |
| Phase margin, 20 pF on VREF | worst of normal mode, 20 uA returned and the four test selects | 60.9 | 65.5 | 68.6 | deg | E, S8 |
| Phase margin, 100 pF on VREF | the same cases | 47.4 | 52.8 | 55.5 | deg | E, S8 |
| Start-up re-arms | any of the above, and VREF pulled to VSS for 0.5 us | | never | | | E, S8 |
| Capacitance on VREF | stable | 20 | | 100 | pF | E, S8 |

The stated sampling time is 4 us, which the project's row `adc_sample_time` holds at every corner. A longer sample is always allowed. VREF returns to its level without the start-up acting, because the start-up re-arms only when VREF stays below about 0.9 V for about 2.5 us.

The brown-out detector may compare VDD against VREF once VREF has settled after power-up. On a brown-out with VDD falling at 1 V/ms, VREF holds within 0.1% down to the VDD given below, and on the way back it overshoots by at most the figure given (`brownout`, run S8).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VDD where VREF leaves 0.1% | VDD from 3.3 V down to 1.5 V at 1 V/ms | 2.036 | 2.122 | 2.211 | V | E, S8 |
| Overshoot on the way back | VDD back to 3.3 V at 1 V/ms | 0.23 | 0.98 | 1.36 | % | E, S8 |

### Test path

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| ATEST read error | ATEST against the inner node, whole chip with its logic | 0.041 | 0.064 | 0.113 | mV | E, S8 |
| Delta-V_BE error from two ATEST reads | A - C, each into 10 MOhm and 100 pF | 0.0010 | 0.0015 | 0.0043 | mV | E, S8 |
| Test follower offset, systematic | input 0.6 V | -0.089 | -0.058 | -0.048 | mV | S, TF |
| Test follower offset, random | | | | | | not characterised (0.27 mV sigma by estimate) |
| ATEST leakage, test off | ATEST at 0 V or VDD | 0.008 | 0.011 | 1.46 | nA | S, TF |
| VREF departure while a test gate closes | each gate, codes 0 and 16 | 9.8 | 13.8 | 20.5 | mV | E, S8 |
| Recovery of VREF to 1 mV after a gate closes | | 7.9 | 10.2 | 11.0 | us | E, S8 |
| VDDD monitor release, VDDD rising | 2.7 and 3.6 V, -40 and 125 C, worst | | 0.86 | 0.90 | V | S, S8 |
| VDDD monitor release, 20 seeds | ss_cold, 125 C, 3.6 V, worst | | | 0.918 | V | S, S8 |
| VDDD monitor hold, VDDD falling | the same, worst | 0.75 | 0.79 | | V | S, S8 |
| VDDD monitor hold, 20 seeds | ff_hot, -40 C, 3.6 V, worst | 0.733 | | | V | S, S8 |

The specification's limits are 1 mV for the read error and 0.05 mV for delta-V_BE, and the project's rows allow 40 mV of departure and 15 us of recovery while a gate closes. At the crossings of the ranges the monitor released at 0.926 V at worst (0.942 V over 20 seeds) and held down to 0.727 V (0.710 V over 20 seeds), both with slow MOS against fast passives or the reverse (X). The start-up never re-armed while a gate closed (S8).

## Test interface

### Frames

A frame is 16 bits on TST_SDI, sampled on the rising edges of TST_SCK while TST_CSB is low, MSB first. The upper 12 bits are the key 0xC5A and the low 4 bits the command.

| Command | Frame | Gate that closes | sel | test_en after the sequence |
|---|---|---|---|---|
| 0 | 0xC5A0 | none, test mode off | 0 | 0 |
| 1 | 0xC5A1 | node A | 0 | 1 |
| 2 | 0xC5A2 | node B | 1 | 1 |
| 3 | 0xC5A3 | node C | 2 | 1 |
| 4 | 0xC5A4 | VREF | 3 | 1 |

The logic has no clock of its own, so every accepted frame must be followed by exactly three more TST_SCK rising edges with TST_CSB high. The first edge drops test_en, the second loads sel and the third raises test_en again (it stays low for command 0). The gates therefore break before they make, and the decoder gates every switch with the enable, so at most one gate conducts.

These frames change nothing:

- a wrong key, a command from 5 to 15, or any number of edges other than 16 between the fall and the rise of TST_CSB
- a low pulse on TST_CSB with no clock edge, which clears the frame asynchronously
- closing edges beyond the third

A frame that starts before the three closing edges of the previous one are done drops the pending change, with test_en left low. A later frame with its own three edges restores test mode. RST_N low clears the frame, the sequence, test_en and sel at once.

### Timing

| Parameter | Value | Source |
|---|---|---|
| TST_SDI and TST_CSB | change while TST_SCK is low | rule of the logic |
| TST_CSB edge to any TST_SCK rising edge | at least 100 ns | rule of the logic |
| TST_SCK period, timed | 50 ns, with 18.55 ns of setup and 0.103 ns of hold slack at the slow and fast corners with a 5% derate | routed layout, S8 |
| TST_SCK period, simulated with the chip | 500 ns with 5 ns edges, 150 ns from TST_CSB high to the first closing edge | E, S8 |
| RST_N | applied and released while TST_SCK stands still | rule of the logic |
| READY after TEST_EN | about 10 us, then the selected gate closes | S, TF |
| ATEST read after the third closing edge | averaged from 18.75 to 19.75 us in the whole-chip bench | E, S8 |

The logic was timed in its routed layout only at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The routed GDS was not run through the kit's DRC deck, and no LVS or gate-level simulation of it was run.

## Tester procedure

The part is trimmed once at a single temperature near 27 C, with the Python model of the core fitted at the part's corner from block simulations (notes *Python model of the core*). The procedure is `model/tester.py`, and its command line takes a file of reads and the model that the model bench saves.

Set-up:

- VDD 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, RST_N high, TRIM4 to TRIM0 at 10000 (tap 0).
- ATEST to a meter of at least 10 MOhm with at most 100 pF of cable and fixture.
- The die near 27 C. The procedure finds the die temperature itself and carries the reads to 27 C.

Steps:

1. At tap 0 (pins 10000), read node A, node B, node C and VREF through ATEST (commands 1 to 4, each followed by its three closing edges and the settling of ATEST).
2. Check the reads. A die is rejected when a V_BE read (A, B, C) lies outside 0.2 to 1.0 V, the VREF read outside 0.9 to 1.5 V, A - C outside 40 to 160 mV, or B - A beyond 10 mV, so a swapped or missing selection is caught.
3. Take B - A as the amplifier's offset, and the voltage across the delta-V_BE resistor R1 as B - C. The die temperature is where the model's B - C at tap 0, solved with that offset, equals the read.
4. Compute VREF at 27 C for every code with the model, scaled by the ratio of the VREF read to the model's VREF at the die temperature, and pick the code nearest 1.200 V.
5. Write that code's pin word (the tap code less 16 modulo 32, which the procedure prints as `pins`) on TRIM4 to TRIM0 and read VREF once more.
6. Move one code where the model, shifted by the verify read's departure from its prediction, puts the neighbour nearer 1.200 V at 27 C.
7. Send command 0 and keep the final pin word on the trim pins.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Die temperature found, less the true one | 27 C | 0.009 | 0.010 | 0.010 | K | E, S8 |
| Verify read less the model's prediction | 27 C | 0.019 | 0.022 | 0.023 | steps | E, S8 |
| Code chosen, die read at 17, 27 and 37 C | tt | | 16, 16, 16 | | | E, TR |
| VREF at 27 C after that trim, die read at 17, 27 and 37 C | tt | | 1.200074 | | V | E, TR |

Under mismatch the die temperature is read less well, because the area mismatch of Q1 and Q2 moves delta-V_BE (document *Trimmed population*). It enters the code only through the TC, a few ppm/C times the error, so it does not change the chosen code.

## Application notes

### VREF load

The output is a class-AB source follower inside the loop, so it sources and sinks. VREF may feed the brown-out comparator and be sampled by the ADC as an input channel, within the rated load of section *Rated load*: 20 to 100 pF, 20 uA returned or drawn, and a 5 pF sample left at VSS or VDD by the previous channel. The ADC should sample VREF for at least 4 us. A load that draws or returns more than 20 uA, or capacitance beyond 100 pF, has not been characterised.

### Decoupling

The benches feed VDD through 2 Ohm and VDDD through 10 Ohm. VREF is stable from 20 to 100 pF, so a capacitor up to 80 pF may be added beside the 20 pF of the load. Capacitance above 100 pF has not been simulated (by estimate 1 nF leaves 21 to 25 degrees of phase margin) and should not be added. The PSRR falls by about 20 dB a decade from a few kilohertz, is 55.0 dB or more at 100 kHz and 32.3 dB or more at 1 MHz, and is lowest near 10 MHz (about 25 dB), so ripple on VDD above a few MHz reaches VREF with little rejection and should be filtered on VDD.

### Power sequence

VDD and VDDD may come up in either order. While VDDD is below the monitor's release level, or absent, every level shifter is held at test off and tap 16, so no test gate can close and VREF starts at the mid code. Whole-chip runs with VDDD held at 0 during the VDD ramp, with each shifter latch preset wrong in turn, found no failed check at any corner, and neither did runs where VDDD and every pin fall in 1 us while VREF is selected in test mode (S8, rows `supply_sequence` and `vddd_removed`).

Once VDDD passes the release level the shifters follow the pins. A cleared trim register (00000) keeps tap 16, so VREF stays within the untrimmed spread until the firmware writes the part's pin word.

The registers of the test logic are defined only after a reset, and a test_en that powers up high would enter test mode when the monitor releases. RST_N must therefore be held low while VDDD comes up. The whole-chip bench releases it 10 us after the supplies have settled.

### VDDD monitor

The monitor compares VDDD with a threshold made from matched NMOS units in the VDD domain. It releases the shifters below 0.95 V and holds them again above 0.7 V at every corner and crossing, which the project's rows `vddd_release` and `vddd_hold` require because VDDD is rated down to 1.08 V. It draws 0.08 to 0.33 uA from VDD with VDDD absent and up to 1.04 uA with VDDD present (S, TP). In hold a ninth unit joins the comparator, which gives 17 to 30 mV of hysteresis from -40 to 125 C, and on a 1 mV/us ramp HOLD fell once and rose once with no chatter (TP).

### Test mode

In test mode the follower draws about 26 uA more from VDD, and VREF departs by up to 20.5 mV each time a gate closes and recovers within 1 mV in at most 11.0 us (S8). The ADC and the brown-out detector should not rely on VREF in test mode. Outside test mode ATEST is high impedance but still shows about 15 pF to VSS, the follower's compensation capacitor (notes *Whole-chip bench with the test logic*, section *Figures*).

### Not provided

CRIVET has no power-down input. The netlist contains no ESD devices, so ESD protection of every pin that reaches a pad is the SoC's. Absolute maximum ratings, ESD robustness and ageing have not been characterised.
