# Test follower

## Design

The test follower is a two-stage Miller amplifier with OUT tied to the inverting gates inside the cell, so it buffers IN onto the ATEST pin. It runs on about 26 uA in test mode, and draws 0.25 uA for its bias branch when disabled.

| Port | Direction | Meaning |
|---|---|---|
| IN | input | node under test through the test transmission gate, 0.35 to 1.30 V |
| OUT | output | ATEST, high impedance when disabled |
| EN | input | enable, VDD-domain logic, high is on |
| PBIAS | input | gate of the shared sg13_hv PMOS bias from the constant-gm cell (8u/4u per 4 uA at tt) |
| REST | input | level that IN rests at in test mode while no gate is closed, node A in the chip |
| REST_EN | input | high holds IN at REST while EN is high, FEN_N of the decoder in the chip |
| READY | output | rises about 10 us after EN, falls at once with EN, enables the decoder |
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | |

- PBIAS drives only MBC, an always-on 1u/8u PMOS that feeds 0.25 uA into the local NMOS diode MND. MNM mirrors it to about 4 uA, and through the switch MES (gate EN) into the local PMOS diode MPD, which has the size of the shared bias reference. Its gate PG biases the tail and the output source. When EN is low, MES is open and MPU pulls PG to VDD. Only local nodes move when EN switches, so PBIAS, which also biases the error amplifier, sees a constant load.
- The tail MT is 8u/8u (2 uA). It is long for its output resistance, which sets how the offset moves with the input level.
- The input pair is four separate sg13_hv PMOS instances, MA1/MA2 on IN and MB1/MB2 on OUT, each w=80u l=5u in four fingers, 800 um2 per side in weak inversion. The bodies are tied to VDD so that the body effect lifts TAIL at the 0.35 V end.
- The load is the NMOS mirror ML1/ML2 (12u/40u, long for mismatch).
- The output stage MS (100u/2u, four fingers) carries 20 uA from MP (40u/4u). Its wide, short channel gives gm2 near 300 uS, which puts the output pole for 100 pF near 500 kHz.
- MOFF holds D1 low when EN is low, so MS is off as well and OUT is high impedance.
- Compensation is CC, a 100u x 100u cap_cmim (about 15 pF), with RZ, a 1u x 100u rppd (about 26 kOhm), so the crossover sits near 200 kHz, well below the output pole.
- MIN (0.3/40 um, about 600 kOhm) and MINE (1/2 um, gate EN) in series tie IN to REST while REST_EN and EN are both high. The resistance of MIN keeps the pair's gate capacitance off node A at the loop's frequencies. MINE opens the path outside test mode.
- MPK (0.5/2 um, gate ENB) parks IN on NBL, the gate of the always-on NMOS diode, while EN is low. The pair's n-wells sit on VDD, and the current that VDD drives through the gate-to-well capacitance must not reach the core. NBL is chosen over VSS because it sits within a few hundred mV of node A, so the step when IN moves to node A at the next EN is small. The long channel keeps its leakage off the node being read.
- MDP (1u/8u on PG, about 0.25 uA) charges CD (32u x 32u cap_cmim, about 1.5 pF) once the follower is biased, and MDR clears it as soon as EN falls. Two inverters, the first with 2 um channels to limit its current while the ramp crosses, give READY.

Each inner net carries a cparasitic estimate of 2 to 5 fF.

The offset sigma estimated from the operating point, using the threshold terms only (4.5 mV um for the pair, 7 mV um for the load referred through gm_load/gm_pair of 6.7 uS and 21.3 uS), is 0.27 mV. A mismatch run was not made.

## Input and bias in test mode

The pair's gates are about 4 pF. Until the test path was reworked, the input was held at VSS while off and the follower's bias gate at VDD, and both were thrown onto the core when a gate closed. The bias step dominated: PBIAS jumped by 0.5 V and starved the error amplifier, and VREF fell by about 0.32 V at ss_cold whatever node was selected. The sequence is now:

1. EN rises. MPK lets go of IN, the follower wakes on its own bias branch with IN pulled from NBL to node A through MIN and MINE, and settles ATEST there.
2. About 10 us later READY rises, the decoder closes the selected gate and releases MIN. IN moves from node A to the selected node, by 0.1 V or less for B and C at code 0 and by about 0.45 V for VREF.
3. EN falls. READY and the gate fall within a few ns, the follower turns off, MINE opens and MPK returns IN to NBL, so the pair's charge goes into the follower's own bias node rather than node A.

The gates are 0.6/3 um on both devices, 19 to 37 kOhm from 0.35 to 1.3 V at tt and up to 81 kOhm at ss_cold (a DC sweep of the cell with 1 mV across it), so the pair behind a closed gate is isolated from the core node at the loop's crossover.

## Testbench

`benches/follower.sp` feeds IN from 0.6 V through a 10 kOhm rppd for the test gate, and EN and REST_EN through 5 kOhm rppd resistors. REST sits 0.1 V below the input. The tester's load is 10 MOhm and 100 pF on OUT.

Because OUT is tied to the inverting gates inside the cell, the loop cannot be broken on the cell itself. The bench carries an open-loop copy of the cell, `follower_open`, with the inverting gates brought out on INN. Otherwise it matches the cell line for line. A further instance closes this copy outside, and the run stops with exit code 1 if it differs from the cell by more than 1 uV at DC or 1e-4 in the AC response. Widening one load device of the copy by 4% in a scratch run tripped this check (2 mV at DC).

The phase margin is printed as 0 unless the cell and each probed copy follow the input within 5 mV and the cell draws more than 5 uA, so a follower that is off or stuck at a rail cannot pass on a loop response alone.

The loop gain is read with a Middlebrook double-injection probe at INN of the copy, into 10 MOhm and 100 pF, into 100 pF alone, and into 10 pF alone. gain_db is the loop gain at 1 Hz. Two disabled cells, with OUT forced to 0 V and to VDD, give the output leakage and the supply current when off. A measure that finds nothing stops the run with exit code 1.

We tried first to read the loop gain from the closed-loop response as H/(1 - H). This gave 59 deg of margin where the probe on the open copy gives 74 deg, because the IN side reaches D1 directly while the OUT side goes through the mirror, and it gave 79 dB instead of 105 dB at DC. That method is not used.

Command, from the project root after `make build/cells/test_follower.spice`:

```
mkdir -p build/run/follower && cd build/run/follower
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b ../../../benches/follower.sp
```

## Results

`signoff sim signoff/crivet.toml follower --corner CORNER` with the cell of this commit (input 0.6 V):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg (10 MOhm and 100 pF) | 73.3 deg | 80.3 deg | 65.2 deg |
| pm_100p_deg (100 pF alone) | 73.3 deg | 80.3 deg | 65.3 deg |
| pm_10p_deg (10 pF alone) | 95.2 deg | 103.7 deg | 87.0 deg |
| crossover_khz | 206 kHz | 246 kHz | 168 kHz |
| gain_db (loop gain at 1 Hz) | 106.3 dB | 107.2 dB | 104.6 dB |
| systematic_offset_mv | -0.058 mV | -0.048 mV | -0.089 mV |
| idd_on_ua | 26.1 uA | 27.1 uA | 24.9 uA |
| off_leakage_na (OUT at 0 V and at VDD, larger) | 0.011 nA | 0.008 nA | 1.46 nA |
| idd_off_na (the always-on bias branch) | 262 nA | 268 nA | 263 nA |

The bias branch raises the chip's supply current at tt from 34.7 to 35.0 uA (`signoff sim signoff/crivet.toml supply --corner tt`).

## Quick look at other corners

Scratch copies of the bench in `build/run/follower`, with the corner sections, supply, input and `.temp` edited by sed. They are not part of the bench, and were made on the cell of commit d4c7242, before the bias branch, REST and READY were added. They were not repeated.

| Corner | VDD | Input | PM, 10 MOhm and 100 pF | PM, 10 pF | Loop gain at 1 Hz | Offset | Off supply current |
|---|---|---|---|---|---|---|---|
| ss, wcs, -40 C | 2.7 V | 0.35 V | 79.8 deg | 102.9 deg | 106.1 dB | -0.053 mV | 0.00001 nA |
| ss, wcs, -40 C | 2.7 V | 1.30 V | 80.1 deg | 103.0 deg | 107.3 dB | -0.040 mV | 0.00001 nA |
| ff, bcs, 125 C | 2.7 V | 0.35 V | 65.8 deg | 87.6 deg | 103.2 dB | -0.108 mV | 4.0 nA |
| ff, bcs, 125 C | 2.7 V | 1.30 V | 66.3 deg | 87.7 deg | 105.1 dB | -0.086 mV | 4.1 nA |
| ff, bcs, 125 C | 3.6 V | 0.60 V | 65.7 deg | 87.6 deg | 104.8 dB | -0.091 mV | 6.4 nA |
| ss, wcs, 125 C | 2.7 V | 0.35 V | 75.3 deg | 95.0 deg | 102.4 dB | -0.106 mV | 3.1 nA |
| tt, 27 C | 3.3 V | 0.35 V | 73.2 deg | 95.2 deg | 105.5 dB | -0.063 mV | 0.014 nA |
| tt, 27 C | 3.3 V | 1.30 V | 73.5 deg | 95.3 deg | 106.7 dB | -0.051 mV | 0.014 nA |

The offset moves by 12 uV from 0.35 V to 1.30 V at typical and at ss, -40 C, and by 22 uV at ff, 125 C. That is 93 to 98 dB of rejection over the input range, finite gain included. The disabled output leakage stays under 1.5 nA. The disabled supply current reaches 6.4 nA at ff, 125 C and 3.6 V, which is within the 10 nA limit but not by much.

## Reference loop in test mode

In test mode the selected gate puts the follower's input on node A, B (the amplifier input), C or VREF. `benches/loop.py` places the chip's leaves with the loop opened at the output follower and the pins at the VDDD level. Each case settles in a transient from the supply ramp, and its operating point is held at the settled state by ties that are open at the AC frequencies (`doc/simulation.md`). The reads are taken at code 0, as the tester makes them, and normal mode at codes 16 and 0. The bench prints each case's margin and the worst as `phase_margin_deg`.

Figures from `signoff sim signoff/crivet.toml loop --corner CORNER` on commit 85fa61d (phase margin in deg):

| Case | Code | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Normal | 16 | 75.6 | 78.4 | 70.8 |
| Normal | 0 | 73.2 | 76.1 | 68.4 |
| Node A | 0 | 73.4 | 76.3 | 68.6 |
| Node B | 0 | 66.5 | 69.6 | 61.3 |
| Node C | 0 | 72.9 | 75.8 | 68.0 |
| VREF | 0 | 72.8 | 75.7 | 67.9 |
| phase_margin_deg | | 66.5 | 69.6 | 61.3 |

The loop gain at 10 Hz is 39.1 to 39.3 dB at tt, 41.3 to 41.6 dB at ss_cold and 36.7 dB at ff_hot in every case, and the crossover lies between 241 and 314 kHz. Node B is lowest, 6.5 to 7.2 deg below normal mode at the same code, because the follower's input pair hangs on the amplifier's input through the closed gate and adds lag near the crossover, which it also lowers by 8 to 9 kHz. Every case holds the 50 deg row, node B at ff_hot by 11 deg. The bench took 5.6 to 7.6 minutes a corner on a shared machine, two runs at a time.

## Gate closing on the chip

`benches/test_gates.sp` runs the whole chip from a 10 us supply ramp with the trim pins at the code under test. From 100 us it selects node A, B, C and VREF in turn through the TEST_EN and select pins (VDDD level through 1 kOhm, the select moving 2 us before TEST_EN rises and 2 us after it falls), each for 30 us with 10 us of test off between. For each gate it prints the largest departure of VREF from its level just before TEST_EN rises, over the read and the 10 us after it, and the time from VREF first leaving 1 mV of that level until it stays within 1 mV. It also counts a re-arm if RUN falls below half of VDD at any time from 100 us. The core must be in its working state at 90 to 99 us, or every figure is printed as 1000. The rows are `test_gate_departure` (40 mV max), `test_gate_recovery` (15 us max) and `test_gate_rearm` (0), at codes 0 and 16.

Figures from `signoff sim signoff/crivet.toml test_gates --corner CORNER --at trim=0,16` on the test path of commit 90c5e0f (departure in mV, recovery in us, worst gate in brackets):

| Corner | Code | A | B | C | VREF | Recovery | Re-arms |
|---|---|---|---|---|---|---|---|
| tt | 0 | 5.6 | 14.3 | 10.8 | 17.4 | 9.4 (B) | 0 |
| tt | 16 | 5.1 | 18.9 | 10.3 | 18.4 | 9.4 (B) | 0 |
| ss_cold | 0 | 2.6 | 13.5 | 7.0 | 13.3 | 10.3 (B) | 0 |
| ss_cold | 16 | 2.4 | 16.8 | 6.7 | 13.7 | 10.4 (B) | 0 |
| ff_hot | 0 | 7.5 | 21.4 | 16.4 | 21.3 | 7.5 (C) | 0 |
| ff_hot | 16 | 6.9 | 28.2 | 15.8 | 22.5 | 7.6 (B) | 0 |

With the test path of commit d4c7242 (input held at VSS, bias switched onto PBIAS) the same bench at ss_cold and code 0 gave 304, 315, 312 and 323 mV, VREF down to 0.843 V, and 6.4 to 13.2 us from the close to within 1 mV.

What remains is mostly the charge of the follower's pair and of the gate's channels on node B, which the amplifier multiplies by about ten, and the pair's charge draining into node A (the tap at code 0) when the VREF gate opens. A precharge of the follower input to the selected node through a weak gate before the main gate closes would remove most of it, and was not tried.

## Input parked outside test mode

With the input resting on node A in normal mode, VDD reached node A through the gate-to-well capacitance of the pair, and the chip's supply rejection at tt was 75.1 dB at 1 kHz and 36.0 dB at 100 kHz. With IN parked on NBL it is 90.4 and 48.5 dB (notes *Supply rejection above the loop's crossover*). The rest path to node A is kept for the wake in test mode. `signoff sim signoff/crivet.toml test_gates --corner CORNER --at trim=0` (departure in mV, recovery in us):

| Input outside test mode | Corner | A | B | C | VREF | Recovery |
|---|---|---|---|---|---|---|
| on node A (before) | tt | 2.3 | 8.1 | 6.2 | 15.1 | 8.5 (B) |
| parked on VSS | tt | 11.0 | 14.7 | 9.7 | 14.9 | 9.7 (B) |
| parked on NBL | tt | 3.3 | 8.7 | 6.2 | 15.2 | 9.6 (B) |
| parked on NBL | ss_cold | 2.2 | 8.4 | 4.0 | 11.4 | 11.1 (B) |

On VSS the whole pair charge came from node A when EN rose. On NBL the step at EN is small, and the departure after EN falls dropped from 8.5 to 0.7 mV at tt, because the charge no longer drains into node A. The recovery now runs from the small departure at EN to the settling after the gate closes, which adds about 1 us. The follower bench gives the figures of the table in *Results* again at tt (73.3 deg, copy check 4.3e-6 in AC). test_gates at ff_hot and code 16, readout and system were not run with the parked input.

## Problems met

- The first bench run reported 6 dB of loop gain, because the copy check's AC input source also fed the probed loops. The loops now have their own DC input source.
- With the pair bodies on TAIL, the input at 0.35 V and 125 C (ff) left the pair out of saturation, with -18.6 mV of offset and the crossover down to 79 kHz. The pair bodies were moved to VDD and the tail lengthened from 4 um to 8 um, which also cut the offset change over the input range from 0.86 mV to under 25 uV at ss, -40 C.

## Not run

- Mismatch (offset sigma is the estimate above) and noise.
- The quick look at other input levels and supplies with the present cell.
- The follower's own state check was not seen to trip alone. In scratch runs a disabled cell stopped the run at the copy check, and probed copies driven at 3.2 V or VDD stopped it at a measure that found no crossing.
