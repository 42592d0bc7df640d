# Bias and start-up

## Bias

The bias cell `bias_mirror` has two parts that share nothing.

- A self-biased constant-gm reference sets PBIAS for the error amplifier (tail one unit, second-stage load two units), the test follower and the start-up. MP1 and MP2 are a 1:1 sg13_hv PMOS mirror at 4u/4u, half a unit, so a unit device (8u/4u) carries twice the branch current. MN1 is the NMOS diode (2u/4u) and MN2A to MN2D are four repeated copies of it over a 68 kOhm rppd source resistor RS. Nothing on PBIAS depends on G, VREF or the start-up, so the amplifier keeps its bias whatever the loop does.
- The cell's own start-up is the leaker ML (0.3u/100u, gate at VSS), MS4 and MS3. While the cell is off, SU sits near VDD and MS3 conducts from PBIAS into NBIAS. Once the cell runs, MS4 holds SU at a few millivolts and MS3 is off.
- I4 comes from the replica Mz alone. Mz's drain current (VREF/RZ, about 4 uA) goes into its own PMOS diode MPR, and MP4 copies it 1:1 into Q4 through the switch MPS, whose gate is I4_N. I4 is zero while G is low and off until the start-up releases.
- While I4 is held off, MZS and MZC (0.3u/20u from NBIAS, about 60 nA at tt) sink a small current from Z. It flows from B through Rc, so B sits a few millivolts lower and the tap leads B by more while the loop rises without I4. MZS has I4_N on its gate, so the sink stops as I4 enters and nothing of it is left in operation. Its only trace on Z in operation is the drain junction of a 0.5u/0.5u switch beside the 4 uA of I4, which the whole-chip rows at ff_hot include.

The unit current follows the cell, not VREF (`signoff sim signoff/crivet.toml release --corner CORNER`):

| Corner | Unit current | SU |
|---|---|---|
| tt | 3.90 uA | |
| ss_cold | 2.93 uA | 4.4 mV |
| ff_hot | 5.75 uA | |

The leaker itself carries 0.2 to 0.3 uA, which MS4 sinks for as long as the part is on.

## Start-up

The start-up cell holds I4 off and steers the amplifier until VREF passes a bandgap-like release level, and it acts again whenever VREF falls below its re-arm level while VDD is up.

- **Detector.** QA (four unit npn13G2 instances) and QB (four instances of eight emitters) share their bases on VREF. QB has the emitter resistor RE (1.6 MOhm rhigh), and both return through R2A and R2H (5.6 MOhm together). The PMOS mirror MPA/MPB (2u/20u) compares the collector currents, about 33 nA each at the threshold, so GOOD rises once QA's current passes QB's. RUN and RUN_N come from GOOD through two minimum inverters. RUN closes MNH across R2H for about 30 mV of hysteresis.
- **Cascodes.** MCA and MCB sit between the npn collectors and the mirror. Their gate VCAS is VREF plus one PMOS source-gate drop (MPF, well on its source, fed with about 30 nA by MPFC), so each npn's V_CE tracks V_BE and never follows G or VDD.
- **Steer.** While RUN is low, MKS and MKC take 0.3 uA out of the amplifier's first-stage output D1. With VREF near zero both amplifier inputs sit at VSS, and only the amplifier's offset would decide where G goes. The steer outweighs an offset of a few millivolts, so the second stage turns off and G rises on its PMOS load. Once the loop controls VREF, the first stage outweighs the steer with a few millivolts at its input, so the steer cannot drive VREF past its final value.
- **VREF near zero.** Below about 0.3 to 0.7 V both npn are off and GOOD would hold its last level. MNLV (gate on VREF) then lets MPLV's 30 nA lift LOWV, and MNG pulls GOOD down, so a fast collapse of VREF re-arms the start-up at once.
- **I4 release.** MPR holds I4_N at VDD while RUN is low. After release, MNC discharges the 0.5 pF capacitor CD with about 60 nA, so I4 enters about 10 us later.
- **Default.** MNL bleeds a few nA from GOOD so that it stays low while both npn are off and VDD ramps.

We chose the steer on D1 over a current into node A, which the review of this plan proposed, because it puts no switch junction on a core node, and those junctions leak at 125 C.

## Levels and currents

From `signoff sim signoff/crivet.toml release --corner CORNER`, with VREF swept at 1 mV/us. The levels include the detector's lag at that rate, which is most of the hysteresis.

| Corner | Release | Re-arm | Idle current after release |
|---|---|---|---|
| tt | 1.009 V | 0.892 V | 0.20 uA |
| ss_cold | 1.042 V | 0.913 V | 0.14 uA |
| ff_hot | 0.969 V | 0.870 V | 0.36 uA |

Over 30 mismatch seeds at tt (`--samples 30`) the release level has a sigma of 14.5 mV (0.967 to 1.042 V). In an earlier sizing with a single QA and a 1u/10u mirror it was 35 mV (0.973 to 1.152 V), which reached the code-0 output.

The re-arm level stays above the highest false rest point with I4 on (`loop_sweep`, row `trap_ceiling`), and the release level below the code-0 output at every corner.

## Rise margin without I4

Between the release and the moment I4 enters, and wherever the steer is not acting, the loop must rise on its own. The figure is `loop_sweep.rise_margin_mv`, the least tap-minus-B over VREF from 0.6 to 1.1 V with I4 off and the loop open. At ss_cold it is thinnest at the low end of that window, where the core's diodes have only just turned on, and before the sink it was 0.81 mV against an offset sigma of about 0.43 mV at the amplifier's inputs. The sink lowers B there by about 9 mV.

| Corner | Without the sink (d4c7242) | With the sink (334f022) |
|---|---|---|
| tt | 16.83 mV | 18.39 mV |
| ss_cold | 0.81 mV | 9.93 mV |
| ff_hot | 17.50 mV | 19.86 mV |
| ss_cold, 10 seeds | 0.77 to 0.82 mV (sigma 0.018 mV) | 9.31 to 10.64 mV (sigma 0.54 mV) |

From `signoff sim signoff/crivet.toml loop_sweep --corner CORNER`, and with `--samples 10` for the seeds. The figure holds the mismatch of Q1, Q2, the resistors and the sink, but not the amplifier's own offset. Most of the seed spread is the sink's current, which moves the margin by about 5% a sigma, so the margin stays above 7 mV at five sigma. The project rows `rise_margin` (every corner) and `rise_margin_mismatch` (10 seeds at ss_cold) hold it at 2.5 mV or more.

The sink shifts the loop's rest point without I4 upwards, so the core reaches the release level sooner. At ss_cold with the sink (commit 334f022) `startup` settled in 47.1 and 28.9 us at -40 and 125 C (49.6 and 30.4 us before), `startup_offset` in 49.8 us at worst (52.5 us), `restart` in 23.7 us (24.3 us) and `startup_trap` in 43.8 us (46.5 us), and `release` gave 1.042 V, 0.913 V and 0.14 uA as before.

## Supply steps

The brown-out detector compares a divided VDD with VREF, so VREF must hold while VDD moves within its range. `line_step` settles the whole chip at 2.7 V, steps VDD to 3.6 V at 150 us and back at 250 us, each in 1 us, and prints the largest departure of VREF from its level before each step (`departure_pct`) and the time until it stays within 0.1% of its new level (`recovery_us`). A core that ends a window outside 5% of its code-16 value, without delta-V_BE or with the start-up held, prints 100% and 1000 us.

| Corner | Rising step | Falling step | Recovery |
|---|---|---|---|
| tt | 47.5% | 33.9% | 7.5 us |
| ss_cold | 99.4% | 29.9% | 50.7 us |
| ff_hot | 49.9% | 37.0% | 5.8 us |

From `signoff sim signoff/crivet.toml line_step --corner CORNER` on commit 334f022. The bias and the start-up do not cause the departure. PBIAS follows VDD within 5 mV through the edge, and RUN stays high at tt and ff_hot. The step couples through the gate-to-well capacitance of the amplifier's input pair, whose n-well is on VDD, and moves B more than the tap (`doc/failures.md`). At ss_cold the dip reaches the false rest point with I4 on, and the start-up then restarts the core from zero, which sets the 50.7 us.

On a copy of the project with the pair's bodies on TAIL, the load mirror at 32u/40u and the second stage at 24u/8u, the same bench gave 0.26%, 0.25% and 0.31% with under 3 us of recovery at tt, ss_cold and ff_hot, and the start-up never re-armed. That change belongs to the amplifier. Until it lands, `line_step_departure` is a stretch row and `line_step_recovery` holds the recovery at 100 us.

## Benches

| Bench | What it shows |
|---|---|
| `startup` | whole chip from a 10 us ramp at -40 and 125 C, at code 16 and at code 0 (`startup_code0`), in the working state with the start-up released and I4 on |
| `startup_trap` | whole chip started from G at 0, VREF at 0.75 V, Z at 0.59 V and I4 on |
| `startup_offset` | core leaves with 2 mV of either sign in series with the amplifier input, at -40 and 125 C |
| `restart` | whole chip whose VREF is pulled towards VSS for 10 us after it has settled; the start-up must re-arm and VREF recover |
| `release` | bias and start-up cells alone: release and re-arm levels, unit current, start-up idle current |
| `stress` | every npn's V_CE through start-up and over temperature at 3.6 V |
| `line_step` | whole chip settled at 2.7 V, then VDD steps to 3.6 V and back in 1 us each: largest departure of VREF and recovery to 0.1% |
