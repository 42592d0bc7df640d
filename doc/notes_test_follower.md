# Test follower

## Design

The test follower is a two-stage Miller amplifier with OUT tied to the inverting gates inside the cell, so it buffers IN onto the ATEST pin. It runs on about 26 uA in test mode, and draws 0.25 uA for its bias branch when disabled.

| Port | Direction | Meaning |
|---|---|---|
| IN | input | node under test through the test transmission gate, 0.35 to 1.30 V |
| OUT | output | ATEST, high impedance when disabled |
| EN | input | enable, VDD-domain logic, high is on |
| PBIAS | input | gate of the shared sg13_hv PMOS bias from the constant-gm cell (8u/4u per 4 uA at tt) |
| REST | input | level that IN rests at while no gate is closed, node A in the chip |
| REST_EN | input | high holds IN at REST, FEN_N of the decoder in the chip |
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
- MIN (0.3/40 um, about 600 kOhm) ties IN to REST while REST_EN is high. Its resistance keeps the pair's gate capacitance off node A at the loop's frequencies, and lets the pair's charge drain into node A slowly when a gate opens.
- MDP (1u/8u on PG, about 0.25 uA) charges CD (32u x 32u cap_cmim, about 1.5 pF) once the follower is biased, and MDR clears it as soon as EN falls. Two inverters, the first with 2 um channels to limit its current while the ramp crosses, give READY.

Each inner net carries a cparasitic estimate of 2 to 5 fF.

The offset sigma estimated from the operating point, using the threshold terms only (4.5 mV um for the pair, 7 mV um for the load referred through gm_load/gm_pair of 6.7 uS and 21.3 uS), is 0.27 mV. A mismatch run was not made.

## Input and bias in test mode

The pair's gates are about 4 pF. Until the test path was reworked, the input was held at VSS while off and the follower's bias gate at VDD, and both were thrown onto the core when a gate closed. The bias step dominated: PBIAS jumped by 0.5 V and starved the error amplifier, and VREF fell by about 0.32 V at ss_cold whatever node was selected. The sequence is now:

1. EN rises. The follower wakes on its own bias branch with IN held at node A through MIN, and settles ATEST there.
2. About 10 us later READY rises, the decoder closes the selected gate and releases MIN. IN moves from node A to the selected node, by 0.1 V or less for B and C at code 0 and by about 0.45 V for VREF.
3. EN falls. READY and the gate fall within a few ns, the follower turns off, and MIN drains the pair's charge into node A over a few us.

The gates are 0.6/3 um on both devices, 20 to 100 kOhm from 0.4 to 1.3 V, so the pair behind a closed gate is isolated from the core node at the loop's crossover.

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

## Results at typical (tt, 3.3 V, 27 C, input 0.6 V)

| Figure | Value |
|---|---|
| phase_margin_deg (10 MOhm and 100 pF) | 73.3 deg |
| pm_100p_deg (100 pF alone) | 73.4 deg |
| pm_10p_deg (10 pF alone) | 95.3 deg |
| crossover_khz | 207 kHz |
| gain_db (loop gain at 1 Hz) | 106.3 dB |
| systematic_offset_mv | -0.058 mV |
| idd_on_ua | 21.98 uA |
| off_leakage_na (OUT at 0 V and at VDD, larger) | 0.007 nA |
| idd_off_na | 0.014 nA |

## Quick look at other corners

Scratch copies of the bench in `build/run/follower`, with the corner sections, supply, input and `.temp` edited by sed. They are not part of the bench.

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

## Problems met

- The first bench run reported 6 dB of loop gain, because the copy check's AC input source also fed the probed loops. The loops now have their own DC input source.
- With the pair bodies on TAIL, the input at 0.35 V and 125 C (ff) left the pair out of saturation, with -18.6 mV of offset and the crossover down to 79 kHz. The pair bodies were moved to VDD and the tail lengthened from 4 um to 8 um, which also cut the offset change over the input range from 0.86 mV to under 25 uV at ss, -40 C.

## Not run

- Mismatch (offset sigma is the estimate above), noise, the enable and disable transients, and settling of a read into 100 pF.
- The whole test path with the transmission gates and the level shifters.
