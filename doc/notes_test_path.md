# Test path: logic, level shifters, VDDD monitor, decoder and switches

The test path lets a tester route one inner node of the core to ATEST. A serial frame on VDDD sets a 2-bit select and an enable in crivet_test_ctrl. Three level shifters carry them into the VDD domain, the decoder turns them into four one-hot gate pairs, and one of four sg13_hv transmission gates joins node A (V_BE), node B (R1 top), node C (R1 bottom) or VREF to the follower input. The VDDD monitor holds every shifter in its default state while VDDD is low or absent. Everything after the shifters uses sg13_hv devices only.

## Tester sequence

A frame is 16 bits on TST_SDI, sampled on TST_SCK rising edges while TST_CSB is low, MSB first. The upper 12 bits are the key 0xC5A and the low 4 bits the command.

| Command | Frame | Gate that closes | sel | test_en after the sequence |
|---|---|---|---|---|
| 0 | 0xC5A0 | none | 0 | 0 |
| 1 | 0xC5A1 | node A (V_BE) | 0 | 1 |
| 2 | 0xC5A2 | node B (R1 top) | 1 | 1 |
| 3 | 0xC5A3 | node C (R1 bottom) | 2 | 1 |
| 4 | 0xC5A4 | VREF | 3 | 1 |

The logic has no clock of its own, so the tester clocks the change through:

1. Pull TST_CSB low, send the 16 bits on 16 TST_SCK rising edges, then return TST_CSB high.
2. Send exactly three more TST_SCK rising edges with TST_CSB high. The first drops test_en, the second loads sel, and the third raises test_en again (it stays low for command 0).
3. Wait for the follower to settle before reading ATEST.

TST_SDI must be stable around each rising edge, and TST_CSB must change only while TST_SCK is low, at least 100 ns from any rising edge. The benches use a 500 ns clock period, 5 ns edges and at least 150 ns between TST_CSB and the next rising edge.

Because sel only changes on an edge where test_en is already low, and test_en rises one edge later, the gates break before they make. The decoder ANDs every gate with the enable, so at most one gate can conduct even while sel moves.

## Frames that change nothing

- A wrong key, a command from 5 to 15, or any count other than exactly 16 edges between the fall and the rise of TST_CSB.
- A low pulse on TST_CSB with no clock edge at all. The pin clears a frame-start flag asynchronously, so a frame broken by TST_CSB never merges with the next one, even when no closing edge comes between them.
- Closing edges beyond the third.

A frame starts at its first TST_SCK rising edge with TST_CSB low. If that happens before the three closing edges of an earlier accepted frame are done, the pending change is dropped. test_en, which the first closing edge has already pulled low, stays low, and sel keeps whatever the interrupted sequence reached. A later frame with its own three edges restores test mode. A frame that was accepted but not yet followed by any closing edge is simply lost, and test_en keeps its value.

RST_N low clears the shift register, the edge count, the pending sequence, test_en and sel at once, also in the middle of a frame. Bits sent after the release start a new frame.

## Level shifter

The shifter is a cross-coupled sg13_hv PMOS latch with sg13_hv NMOS pull-downs, fed by a core-device inverter on VDDD. The latch PMOS are 0.3/4 um, so a 1.08 V input with 0.4 V of overdrive on a 2/0.45 um NMOS wins even at ss, -40 C and VDD 3.6 V. Both pull-downs share one foot switch that is opened by HOLD, and a small NMOS then pulls the OUT_N side of the latch low. That forces OUT low and OUT_N high whatever IN and VDDD do, with no current through the latch. A 10 fF MIM capacitor from the OUT side of the latch to VDD makes the latch start in the held state during a VDD ramp before HOLD has any drive. Without it, the ff and ss corners left a switch with 0.35 to 0.48 V of gate drive for a few hundred ns early in the ramp.

| Port | Direction | Meaning |
|---|---|---|
| IN | input | logic level on VDDD |
| OUT | output | IN in the VDD domain, low in hold |
| OUT_N | output | complement of OUT, high in hold |
| HOLD | input | VDD domain, high forces the default |
| VDD | supply | 2.7 to 3.6 V |
| VDDD | supply | 1.08 to 1.32 V, may be absent |
| VSS | ground | |

Eight shifters are used: test_en, sel[1:0] and the five trim bits. The default tap code is 16, so tap bit 4 needs a high default. The trim pins are a two's-complement offset from that tap (tap code = TRIM + 16 modulo 32), which makes tap bit 4 the complement of TRIM4. The chip netlist therefore feeds TRIM4 to its shifter as it is and takes S4 from OUT_N, which is high in hold. A cleared register (pins 00000) and a hold both give tap 16, and one cell serves all eight bits.

## VDDD monitor

The monitor compares VDDD with a threshold made from its own NMOS, in the manner of a bandgap comparator, so that no absolute resistor value sets the trip. Ten equal sg13_hv NMOS units (20/4 um) have their gates on VDDD. M1 is one unit with its source on S. M2 is eight units whose source S2 reaches S through R2 (rhigh, 500 um), and R1 (rhigh, 1250 um) runs from S to VSS. While VDDD is low the eight units carry more current than M1. As VDDD rises, R2 holds M2 back, and the two currents are equal once about U_T ln 8 falls across R2. At that point:

- The current of each side, about 40 nA at tt and 27 C, is set by R2. It moves the gate-source voltage of M1 only through its logarithm, so bcs against wcs passives shift the trip by 11 to 25 mV, against 60 to 80 mV in the earlier cell.
- S sits at 2.5 times (R1/R2) the PTAT voltage across R2. This lifts the trip from the gate-source voltage of M1 (about 0.55 V) to about 0.81 V and cancels most of its fall with temperature. The trip still rises 21 to 35 mV from -40 to 125 C.
- VDD reaches the trip only through the drain voltages of long devices, within 5 mV from 2.7 to 3.6 V.

What remains is the threshold spread of the sg13_hv NMOS, about 45 mV each way between ss and ff.

MP1 and MP3 copy the M1 current into MN3, and MN4 (two units) pulls DET down with twice that current. MP2 and MP4 (two units) pull DET up with twice the M2 current. DET therefore swings from VSS to VDD, and two inverters give HOLD_N and HOLD, the first with 2 um channels to limit its current while DET crosses. The mirrors are long (40 and 50 um), so they run in strong inversion, where an offset of their thresholds moves the current less.

In hold, MPS joins a ninth unit M2H to M2. The release then needs U_T ln 9/8 more across R2, about 22 mV more on VDDD at 27 C (17 mV at -40 C, 30 mV at 125 C). On a ramp of 1 mV/us the release comes about 16 mV later and the hold about 14 mV earlier still, because the comparator drives only about 0.17 nA per mV of VDDD into DET.

The comparator's currents vanish with VDDD, so three parts keep HOLD high without it:

- The keeper MK (0.3/40 um) sources 0.2 to 0.6 nA into DET at all times. Its gate PB is set by MB, a PMOS diode of two 2/1 um units fed through RB (rhigh, 5000 um) from VDD alone, so the pull is there whatever VDDD does.
- During a VDD ramp with VDDD at 0, C1 (6 fF) and the drain junctions of MP4 hold DET near VDD while PB forms.
- When VDDD falls faster than the comparator can follow, CK (54 fF from VDDD to D2) pulls the gate of MP4 down, and MP4 charges DET. On a rise CK only lifts D2 and turns MP4 off, so it cannot release the shifters early.

Without the keeper, DET rested on leakage once VDDD was gone, and at -40 C the benches' 1 TOhm shunts outweighed the off currents of the units. A DC operating point of the cell alone with VDDD at 0 then settled with DET between 0.85 and 1.32 V and HOLD low at 9 of the 10 points at -40 C (five corners, 2.7 and 3.6 V) and at ss, 27 C and 3.6 V, with 1.1 to 4.2 uA through the first inverter. The keeper is deliberately not switched by HOLD_N. A keeper that acts only in hold is off while DET is low, so it would leave that released state standing as a second solution with VDDD at 0. A constant pull moves the release and the hold alike, by 1.5 to 3.1 mV at the corners of the table below, because the comparator gives about 0.17 nA per mV of VDDD into DET. It therefore adds no hysteresis and no chatter.

With DET forced by a source from 0 to 80% of VDD in scratch DC sweeps of the cell alone, the cell pushed at least 0.21 nA into DET with VDDD at 0 and at least 11 nA with VDDD at 0.6 V, at tt, ss_cold, ff_hot, ss_bcs and ff_wcs, 2.7 and 3.6 V and -40 and 125 C. The only point where the net current is zero lies within 0.2 V of VDD, so the hold is the one DC solution. The cell of commit 819a393 drew 0.2 to 1.5 pA out of DET at -40 C with VDDD at 0, a pull toward release, and crossed zero between 0.85 and 1.09 V. DC operating points of the new cell alone, with no nodeset, gave HOLD at VDD and HOLD_N at VSS at all 60 points (the five corners, 2.7 and 3.6 V, -40, 27 and 125 C, VDDD at 0 and 0.6 V), and so did the 40 points at -40 and 125 C with a nodeset that starts DET and HOLD at 0.

| Port | Direction | Meaning |
|---|---|---|
| VDDD | input | the core supply that is watched |
| HOLD | output | high while VDDD is below the trip |
| HOLD_N | output | complement of HOLD |
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | |

The monitor's current from VDD, from DC operating points of the cell alone at 2.7 and 3.6 V and -40, 27 and 125 C on commit cb7ad4a, is given below. RB and MB take 0.08 to 0.33 uA of it at every VDDD, and the rest flows only with VDDD present.

| Corner | VDDD at 0 | VDDD from 1.08 to 1.32 V |
|---|---|---|
| tt | 0.11 to 0.24 uA | 0.31 to 0.76 uA |
| ss_cold | 0.08 to 0.19 uA | 0.24 to 0.59 uA |
| ff_hot | 0.15 to 0.33 uA | 0.44 to 1.04 uA |
| ss_bcs | 0.14 to 0.31 uA | 0.39 to 0.97 uA |
| ff_wcs | 0.09 to 0.20 uA | 0.27 to 0.64 uA |

The cell of commit 819a393 drew 0.15 to 0.72 uA with VDDD present and below 3 nA without it while DET stayed high, and the earlier cell 0.25 to 0.95 uA at all times. `signoff sim signoff/crivet.toml supply --corner tt` gives 42.40 uA on commit cb7ad4a, against 42.23 uA on 819a393 and 42.41 uA on 2454884.

### Release and hold levels

`benches/vddd_monitor.sp` ramps VDD in 10 us, then VDDD from 0 to 1.32 V and back at 1 mV/us with VDD fixed, and HOLD drives the chip's eight shifters. It prints `release_v` (VDDD when HOLD falls) and `hold_v` (VDDD when HOLD rises again), and `hold_faults` counts HOLD low before VDDD arrives, a shifter that does not follow its input after the release, and one that is not back at its default at the end. A measure that finds nothing leaves 9.99 V in `release_v` and -9.99 V in `hold_v`. Two further copies of the monitor sit on fixed supplies with VDDD at 0 and 0.6 V, and `hold_faults_dc` counts HOLD below 90% of VDD or HOLD_N above 10% of VDD in their DC operating point, which has no nodeset (0 to 4). No row judges `hold_faults_dc` yet. A scratch copy of the bench with the cell of commit 819a393 printed 2 at tt and at ss_bcs, -40 C and 3.6 V. The rows `vddd_release` (0.95 V max), `vddd_hold` (0.7 V min) and `vddd_monitor_function` run it at VDD 2.7 and 3.6 V and -40 and 125 C at every corner. The figures below are from commit cb7ad4a, by `signoff sim signoff/crivet.toml vddd_monitor --corner CORNER` for the locked corners and `signoff sim benches/crossings.toml vddd_monitor --corner CORNER` for the crossings:

| Corner | MOS, passives | release_v, lowest / highest | hold_v, lowest / highest | hold_faults | hold_faults_dc |
|---|---|---|---|---|---|
| tt | tt, typical | 0.837 / 0.865 V | 0.786 / 0.810 V | 0 | 0 |
| ss_cold | ss, wcs | 0.879 / 0.901 V | 0.823 / 0.843 V | 0 | 0 |
| ff_hot | ff, bcs | 0.794 / 0.830 V | 0.748 / 0.780 V | 0 | 0 |
| ff_hot_low | ff, bcs | 0.794 / 0.830 V | 0.748 / 0.780 V | 0 | 0 |
| ss_bcs | ss, bcs | 0.890 / 0.926 V | 0.844 / 0.875 V | 0 | 0 |
| ff_wcs | ff, wcs | 0.784 / 0.806 V | 0.727 / 0.748 V | 0 | 0 |

The highest release is always at 125 C and 3.6 V, the lowest hold at -40 C and 3.6 V. The worst cases keep 24 mV below the release limit (ss_bcs) and 27 mV above the hold limit (ff_wcs). Against commit 819a393 every release and hold is 1.5 to 3.1 mV higher. ff_hot_low gives the same figures as ff_hot, because the bench sets its own supply and temperature and both corners take ff MOS with bcs passives. HOLD fell once and rose once on every ramp, with no chatter (scratch copies of the bench that write HOLD out, at all 20 points). A scratch copy of the cell of commit 819a393 with the sf and fs MOS sections at typical resistors gave 0.811 to 0.885 V for the release and 0.759 to 0.832 V for the hold over the same four points.

`signoff sim signoff/crivet.toml vddd_monitor --corner tt --samples 20 --at vdd=3.3 --at temp=27` on commit cb7ad4a gives a mean of 0.847 V and a standard deviation of 8.9 mV for the release, and 0.794 V and 9.0 mV for the hold (0.852 and 0.799 V without mismatch). hold_faults_dc was 0 in every sample. On commit 819a393 the same command gave 8.9 and 9.0 mV with means 2 mV lower, and 3.8 mV for the earlier cell (commit 2454884). The offset of the pair is multiplied by the lift, about seven times, and a ratio error of 1% in any mirror moves the trip by about 1.9 mV. The worst crossings therefore keep about three standard deviations.

Scratch runs of the cell of commit 819a393 alone, with VDDD falling from 1.32 V to 0 in 1, 10 and 100 us at tt, ss and ff with either passive corner, VDD 2.7 and 3.6 V and -40, 27 and 125 C, brought HOLD back at most 3 us after VDDD passed 0.66 V, and before it for the fall in 100 us. Without CK, the fall in 1 us left HOLD low at -40 and 27 C. Steps of VDDD from 0 to 0.6 and 0.75 V in 10 ns released nothing. The chip's `vddd_removed` and `power_sequence` rows pass at tt, ss_cold and ff_hot with this cell (see Figures below). At tt, `signoff sim signoff/crivet.toml BENCH --corner tt -j 2` for psrr, noise, test_gates and loop gave the figures of the README again (75.0 dB, 118 uVrms, 16.1 mV and 8.5 us, 73.2 deg), so the whole-chip operating points still converge with the new cell.

Two earlier cells failed on this bench. The first (a stack of five long PMOS with their gates on VSS as the load) released at 1.048 V at ss_cold, -40 C, 3.6 V and held only below 0.654 V at ff_hot, 125 C, 2.7 V, because its load current grew with VDD squared. The second (M1 of 0.55/6 um against a copy of 0.3 uA from an 8.9 MOhm rhigh resistor) met the locked corners but released at 0.963 V at ss_bcs and held only below 0.683 V at ff_wcs (doc/crossings.md).

## Select decoder and transmission gate

The decoder is static sg13_hv CMOS: two input inverters, one NAND3 and one inverter for each gate, and two inverters for the follower enable (FEN = EN). The inverters that drive G0 to G3 have an NMOS twice the width of their PMOS, so the switches stay open while a VDD ramp is still too low to define the decoder inputs.

| Port | Direction | Meaning |
|---|---|---|
| EN | input | test_en from its shifter OUT |
| SEL1, SEL0 | input | sel from the shifter OUT |
| G0, G0_N | output | node A switch, high and low when closed |
| G1, G1_N | output | node B switch |
| G2, G2_N | output | node C switch |
| G3, G3_N | output | VREF switch |
| FEN, FEN_N | output | follower enable and its complement |
| VDD, VSS | supply | |

The transmission gate is a 0.3/0.55 um sg13_hv NMOS beside a 0.6/0.55 um sg13_hv PMOS, small enough for low leakage and still within 5 to 20 kOhm from 0.4 to 1.3 V.

| Port | Direction | Meaning |
|---|---|---|
| A | analog | core node |
| B | analog | follower input |
| G | input | NMOS gate, high to close |
| G_N | input | PMOS gate, low to close |
| VDD | supply | PMOS bulk |
| VSS | ground | NMOS bulk |

## Results

The Icarus testbench (benches/logic, run by the `logic` bench of `signoff/crivet.toml`) wraps the logic with a reference model written from the frame rules above and compares both after every clock edge. It covers every command, wrong keys, 15 and 17 edges, commands 5 to 15, a frame split by TST_CSB with no edge between the halves, RST_N in mid-frame, interruptions after zero, one and two closing edges, extra closing edges and 400 random frames. Every rising edge is also checked for break before make (test_en low before and after any change of sel).

| Figure | Value |
|---|---|
| checks | 16882 |
| failures | 0 |
| unknown_outputs (after each reset) | 0 |

benches/test_logic_path.sp runs the logic in Icarus through d_cosim. The deck compiles the RTL into its run folder itself, so a hand run needs ROOT set to the project root in the environment. Its outputs drive sg13g2_buf_1 cells on VDDD, three level shifters, the decoder and four switches into a 300 fF follower input. It ramps VDD in 10 us and VDDD from 14 to 24 us, releases RST_N at 25 us and sends commands 1, 2, 3 and 4, a wrong key, command 5, command 2 and command 0. A second copy of the VDD domain ramps VDD with VDDD held at 0. A switch counts as conducting once one of its devices has 0.35 V of gate drive, and a wrong state must last 15 ns to count.

| Figure | tt, 3.3 V, 1.2 V, 27 C | ss, 2.7 V, 1.08 V, -40 C | ff, 3.6 V, 1.32 V, 125 C | Meaning |
|---|---|---|---|---|
| commands_ok | 6 | 6 | 6 | of 6: expected switch alone closed, ATEST input within 1 mV of the node, FEN right |
| ignored_ok | 2 | 2 | 2 | of 2: wrong key and command 5 left the state alone |
| wrong_gate_on | 0 | 0 | 0 | two switches closed, or one closed with FEN low |
| ramp_gate_samples | 0 | 0 | 0 | samples with any switch conducting, VDDD absent |
| ramp_shifters_wrong | 0 | 0 | 0 | shifters not in default after the ramp, VDDD absent |
| ramp_hold_low | 0 | 0 | 0 | HOLD low after the ramp, VDDD absent |
| hold_release_vddd | 1.200 V | 1.080 V | 1.160 V | VDDD when HOLD fell on the 10 us VDDD ramp |
| idle_current_ua | 0.48 uA | 0.24 uA | 1.05 uA | VDD current after command 0, monitor included |

The figures are from `signoff sim signoff/crivet.toml test_logic_path --corner CORNER` on commit cb7ad4a. On commit 819a393, before the keeper of the VDDD monitor, idle_current_ua was 0.32, 0.15 and 0.72 uA and every other figure the same. With the monitor of commit 89e4c7e, hold_release_vddd was 0.957, 0.969 and 0.961 V and idle_current_ua 0.50, 0.25 and 0.95 uA.

On this ramp (0.12 V/us) the monitor's small currents cannot follow VDDD, so HOLD falls at 24.7 us at tt, 28.1 us at ss and 22.8 us at ff (a scratch copy of the deck with one more measure), against 24 us when VDDD settles. That is still before the first frame, whose TST_CSB falls at 30.1 us, and the closing edges that move the shifters come later still.

Block figures from scratch runs at the corners (not benches of the project):

| Figure | tt, 3.3 V, 27 C | ss, 2.7 V, -40 C | ff, 3.6 V, 125 C |
|---|---|---|---|
| Switch on-resistance, 0.4 to 1.3 V | 6.6 to 10.8 kOhm | 6.6 to 19.4 kOhm | 7.7 to 11.2 kOhm |
| Switch off-leakage, 1.2 V to 0.4 V | below 0.1 pA | below 0.1 pA | 11 pA |

The shifter switched with VDDD at 1.08 V, ss, -40 C and VDD 3.6 V, and with VDDD at 1.32 V, ff, 125 C and VDD 2.7 V, with HOLD from the monitor. From the input of an sg13g2_buf_1 to OUT (10 fF load) it took 1.2 to 1.9 ns rising and 6.8 to 10.1 ns falling, and the VDD current in either state was the monitor's alone. The off-leakage at ff and 125 C (11 pA, 4.5 pA at tt and 125 C) loads a core node through each open switch.

## Supply sequences

Two decks run one chip each, with 2 Ohm on VDD, 10 Ohm on VDDD, 1 kOhm on every pin, the rated load on VREF and the tester's probe (10 MOhm and 100 pF) on ATEST.

benches/power_sequence.sp ramps VDD in 10 us with VDDD and every pin at 0 V. The deck parameter `preset` picks the latch that starts wrong through `.ic` lines: 0 to 7 for xls4, xls3, xls2, xls1, xls0, xlsen, xlss1 and xlss0, 8 for all eight and 9 for none. A preset latch starts with Y at the final VDD and X at 0, and every other latch starts at 0 V on both sides. The rows `supply_sequence` and `supply_sequence_vref` sweep all ten values at every corner. The deck checks the chip at 90 us, then brings VDDD up from 90 to 100 us with the pins still at 00000 (tap 16) and reads the reference VREF from 138 to 140 us. The check waits for the start-up, which takes up to 50 us at ss_cold and -40 C.

benches/vddd_removed.sp ramps both supplies in 10 us with the pins at 00000 (tap 16) and test mode off, and reads the reference VREF from 78 to 80 us. At 80 us the pins move to 11111 (tap 15) with select 3, and TEST_EN follows 1 us later. At 120 us VDDD and every pin fall to 0 V in 1 us. The deck checks test mode at 119.5 us and the held state at 145 us. The test follower takes about 15 us at ss_cold to slew ATEST onto VREF through the probe's 100 pF and settle, so the test window is 40 us long. The rows are `vddd_removed` and `vddd_removed_vref`.

| Check | power_sequence at 90 us | vddd_removed at 119.5 us | vddd_removed at 145 us |
|---|---|---|---|
| Shifter outputs, each within 10% of VDD of its rail | test off, select 0, code 16 | test on, select 3, code 15 | test off, select 0, code 16 |
| Switches, conducting from 0.35 V of gate drive | all open | VREF alone | all open |
| FEN | low | high | low |
| ATEST, the chip's share of the probe current | below 50% | above 50%, read within 1 mV of VREF | below 50% |
| Core, VREF within 5% of 1.200 V and A - C above 50 mV | at the check and the reference | | at the reference and the end |
| VREF against the reference | within 1% | | within 1% |

wrong_states counts the failed checks and vref_error_pct is the VREF departure from the reference. A dead core sets vref_error_pct to 100, and a transient that stops early prints wrong_states = 1000 and vref_error_pct = 100.

The reference is the same chip's output at code 16 with VDDD present, from the same run. The hold is meant to give that very state, so any departure is the fault we look for, and the reference shares the corner and the temperature of the case. A second chip on board.inc would have doubled the run time, and 1.200 V as the reference would add the corner's untrimmed error (1.2046 V at ss_cold).

On scratch copies of the decks, with the earlier timing (check at 40 us, removal at 50 us), we checked that each check can fail. With VDDD and the test pins up through the ramp, power_sequence counted 8 failed checks and a departure of 4.1% (code 0 against code 16). With VDD ramped to 0.5 V only it counted 12 and printed 100%. A transient cut at 50 us printed 1000 and 100. With VDDD kept after 50 us, vddd_removed counted 11 failed checks.

A preset latch does not hold its wrong state for long. At ff_hot with all eight preset, Y fell to 0.15 V within 0.25 us, the wrong outputs followed VDD up to about 0.45 V, and they were at 0 by 1.7 us, with VDD at 0.63 V.

### Figures

`signoff sim signoff/crivet.toml power_sequence vddd_removed -j 4` (power_sequence) and `signoff sim signoff/crivet.toml vddd_removed -j 3` (vddd_removed), with the checks of commit f7df454, several runs at a time on one thread each. Run S2 of the README gave the same rows to the digits shown. The core started in every run, and the worst value over the ten presets is given.

| Figure | tt, 3.3 V, 27 C | ss_cold, 2.7 V, -40 C | ff_hot, 3.6 V, 125 C |
|---|---|---|---|
| power_sequence wrong_states, presets 0 to 9 | 0 | 0 | 0 |
| power_sequence vref_error_pct, presets 0 to 9 | 1.8e-7 % | 1.3e-5 % | 1.6e-7 % |
| vddd_removed wrong_states | 0 | 0 | 0 |
| vddd_removed vref_error_pct | 1.1e-7 % | 3.4e-4 % | 4.6e-8 % |
| vddd_removed read_error_mv, ATEST against VREF in test mode | 0.051 mV | 0.036 mV | 0.099 mV |
| ATEST share of the probe current with the pin released | 13.7% / 13.8% | 14.6% / 14.9% | 25.5% / 12.0% |
| Reference VREF at code 16 | 1.2007 V | 1.2046 V | 1.1966 V |
| A - C at the reference | 91.56 mV | 70.27 mV | 124.08 mV |
| Run time of one run, four at a time | about 55 s | | |

The share with the pin released is given as power_sequence / vddd_removed. It comes from the pin's own capacitance, as in the system bench.

The rows were run again on the netlist of commit 819a393, with the new VDDD monitor, by `signoff sim signoff/crivet.toml power_sequence --corner CORNER -j 2` and `signoff sim signoff/crivet.toml vddd_removed --corner CORNER -j 2` at the three corners. wrong_states was 0 in every run, vref_error_pct at most 8.5e-6 % (power_sequence) and 6.4e-5 % (vddd_removed), and read_error_mv 0.051, 0.036 and 0.095 mV. The same rows on commit cb7ad4a, with the keeper in the monitor, gave wrong_states 0 in every run, vref_error_pct at most 8.5e-6 % (power_sequence) and 6.5e-5 % (vddd_removed), and read_error_mv 0.051, 0.036 and 0.095 mV.

## Open points

- Mismatch has been simulated for the VDDD monitor only (8.9 mV standard deviation of the trip at tt and 27 C, 20 samples).
