# Error amplifier

## Design

The error amplifier is a two-stage Miller amplifier on 12 uA. OUT rises when INP is above INN.

| Port | Direction | Meaning |
|---|---|---|
| INP | input | non-inverting input (V_BE level, 0.40 to 0.90 V) |
| INN | input | inverting input |
| OUT | output | drives G, the gates of the output follower MO and its level shift MB |
| D1 | output | first-stage output, pulled down by 0.3 uA from the start-up while it holds the core |
| PBIAS | input | gate of the shared sg13_hv PMOS bias from the constant-gm cell (8u/4u per 4 uA at tt) |
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | |

- The tail MT is one reference unit (8u/4u, 4 uA).
- The input pair is eight separate sg13_hv PMOS instances, MA1 to MA4 on INP and MB1 to MB4 on INN, each w=80u l=5u in four fingers, for common-centroid placement. Each side has 1600 um2 of gate, which gives 0.16 mV of pair offset sigma at 4.5 mV um.
- The pair bodies are tied to TAIL, so the wells follow the inputs and not VDD (see supply rejection). Without the body effect TAIL sits lower, so the load mirror is wide enough to keep D1 and D2 low: at ff, 125 C and 2.7 V TAIL sits at 0.92 V and D1 at 0.75 V, and the pair stays in saturation.
- The load is a long NMOS mirror ML1/ML2 (32u/40u). The long channel keeps the load's share of the offset small. The width was raised from 8u when the bodies moved to TAIL, to bring D1 and D2 down.
- The second stage MS (24u/8u) is a common source with the PMOS source MP (16u/4u, 8 uA) from PBIAS. It grew with the mirror so that V(D1) still equals V(D2).
- Compensation is CC, two cap_cmim of 30u x 15.6u in parallel (1.46 pF; 30u x 21.6u, 1.95 pF, in the first cut, cut down with the class-AB output so that the loop crosses over near 370 kHz, `doc/notes_output_stage.md`; the largest that Magic draws is 30 um a side), with RZ, a 1u x 150u rppd (about 39 kOhm) in series. RZ is larger than 1/gm of MS, so the Miller zero sits in the left half plane.

The amplifier is drawn (`layout/error_amp.tcl`, `doc/notes_layout.md`), so its wiring comes from extraction and the schematic carries no wire loads.

The Miller capacitor is about 2 pF rather than 4 pF. The pair gives gm1 = 44 uS at 2 uA per side, which is close to the weak-inversion limit of I/(n V_T) (about 57 uS), so the 75 uS assumed in the architecture's loop section cannot be reached at this tail current. With 4 pF the gain-bandwidth would be about 1.75 MHz, and the loop gain at 1 kHz would drop by about 6 dB, to near 40 dB. We sized CC for a gain-bandwidth of about 3.5 MHz instead.

The input pair is 320u/5u per side rather than the 80u/20u of the architecture, at the same gate area. At 80u/20u the pair runs in moderate inversion with gm1 = 18 uS, and the NMOS mirror's threshold mismatch, referred to the input through gm_load/gm1, pushed the estimated offset sigma to 0.5 to 0.9 mV. The weak-inversion pair more than doubles gm1 and brings the estimate down to 0.19 mV.

## Supply rejection

In weak inversion much of each input device's gate capacitance goes to its well. With the wells on VDD, VDD drove a small current into both inputs, and the two inputs see very different source impedances, node B about 46 kOhm (Rb beside R1 and Q2) and the tap about 10 kOhm (the mux on-resistance and Q1). The same current then gave a differential, input-referred signal that the loop gain does not reduce. It set the chip's PSRR at 1 kHz near 50 dB and moved VREF by 47 to 99% on a 1 us supply step (`doc/failures.md`). With the pair's wells in a scratch copy on a quiet supply, PSRR was 86 dB, while a quiet tail source or a quiet follower drain changed it by less than 1 dB.

Two mends were tried. A 35 kOhm rppd in series with INP balanced the impedances and gave 66.6 to 69.9 dB. The bodies on TAIL, with the wider mirror and second stage above, take VDD off the wells altogether and also hold VREF through a supply step. The series resistor added nothing once the bodies were on TAIL (73.0 against 73.3 dB at ss_cold) and was taken out.

| Corner | PSRR at 1 kHz | Loop phase margin, normal mode | VREF departure on a 1 us, 0.9 V supply step |
|---|---|---|---|
| tt | 75.0 dB | 75.6 deg | 1.06% |
| ss_cold | 73.3 dB | 78.4 deg | 1.10% |
| ff_hot | 76.9 dB | 70.8 deg | 1.00% |

The figures are from `signoff sim signoff/crivet.toml psrr line_step loop --corner tt,ss_cold,ff_hot` on the merged amplifier with the bodies on TAIL. `psrr` and `line_step` place the whole chip and so simulate the schematics; `loop` places the leaves itself and simulates the four drawn leaves extracted.

## Offset

The offset sigma was estimated from the operating point, not from a mismatch run. Using the threshold terms only, 4.5 mV um for the PMOS pair and 7 mV um for the NMOS load referred through gm_load/gm_pair (8.7 uS and 43.6 uS), it is 0.19 mV. Current-factor mismatch is not included. A fixed-seed mismatch run was not made.

## Testbench

`benches/error_amp_ac.sp` loads OUT with the real gates of the first cut's follower Mo (w=20u l=1u ng=2) and its replica Mz (w=10u l=1u). OUT now drives the class-AB output (MO 160/1 um, MB 7/1 um, `doc/notes_output_stage.md`), and this block bench was not rerun with that load; the loop bench judges the loop with the real output. Their sources sit at about 1.2 V through rppd resistors, with 20 pF (cap_cmim) and 1.2 MOhm on the follower output. A divider from the follower output to INN closes the loop. Its rppd resistors total 100 kOhm, and a cap_cmim across the top resistor (1.2 pF or 0.54 pF) flattens the divider against the input capacitance of the pair, standing in for the feed-forward capacitor of the core. INP is fed from a 0.65 V source through a 10 kOhm rppd. Two copies run side by side, one with a feedback factor of 0.15 (highest crossover, least phase margin) and one with 0.07 (least loop gain). Each has its own bias diode.

The loop gain is read with a Middlebrook double-injection probe (a series voltage source and a shunt current source at INN, two AC runs). The open-loop gain is -v(OUT)/v(INN) from the voltage-injection run, with the real load on OUT. A measure that finds nothing stops the run with exit code 1.

Command, from the project root after `make build/cells/error_amp.spice`:

```
mkdir -p build/run/erramp && cd build/run/erramp
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b ../../../benches/error_amp_ac.sp
```

## Results at typical (tt, 3.3 V, 27 C)

| Figure | Value |
|---|---|
| gain_dc_db (0.1 Hz) | 125.7 dB |
| gain_1k_db | 71.0 dB |
| gbw_mhz (from the gain at 1 kHz) | 3.55 MHz |
| ugf_mhz (0 dB crossing, loaded) | 1.94 MHz |
| standin_crossover_khz (feedback 0.15) | 372 kHz |
| standin_pm_high_beta_deg (feedback 0.15) | 63.9 deg |
| standin_pm_low_beta_deg (feedback 0.07) | 74.6 deg |
| standin_loop_gain_1k_db (feedback 0.07) | 45.7 dB |
| headroom_v (VDD - OUT) | 1.16 V |
| vout_v | 2.14 V |
| idd_ua | 11.97 uA |
| systematic_offset_mv | 0.005 mV |

The 0 dB crossing of the open-loop gain is lower than the gain-bandwidth, because above about 500 kHz the gain falls faster than 20 dB per decade (second stage and mirror poles, with the follower gates on OUT). It costs the reference loop little at its 170 to 470 kHz crossover. The real loop is measured by benches/loop.py, where the node-B pole adds lag that this stand-in does not have.

## Quick look at other corners

These runs used scratch copies of the bench with the corner sections, supply, V_BE and `.temp` edited by sed in `build/run/erramp`. They are not part of the bench.

| Corner | VDD | V_BE | PM, 0.15 | PM, 0.07 | Loop gain at 1 kHz, 0.07 | Headroom | Idd |
|---|---|---|---|---|---|---|---|
| ss, wcs, -40 C | 2.7 V | 0.90 V | 61.3 deg | 72.5 deg | 46.2 dB | 0.49 V | 11.92 uA |
| ff, bcs, 125 C | 3.6 V | 0.40 V | 63.4 deg | 74.7 deg | 44.7 dB | 1.54 V | 12.01 uA |
| ff, bcs, 125 C | 2.7 V | 0.40 V | 63.6 deg | 75.0 deg | 44.6 dB | 0.64 V | 11.97 uA |
| ss MOS, res bcs, 125 C | 2.7 V | 0.40 V | 66.9 deg | 77.0 deg | 42.4 dB | 0.52 V | 11.95 uA |
| ff MOS, res wcs, -40 C | 2.7 V | 0.90 V | 57.2 deg | 70.0 deg | 48.3 dB | 0.60 V | 11.93 uA |

Headroom at ss, -40 C, 2.7 V is 0.49 V, against the 0.3 V needed. The loop gain at 1 kHz with a feedback factor of 0.07 drops to 42.4 dB with slow MOS at 125 C, below the 45 dB that the PSRR row needs, so the hot end of the PSRR row has little or no margin if the real feedback factor is near 0.07.

## Problems met

- With the second stage at the mirror's 40 um length, its 4 pF of gate on D1 pulled the second pole near 1 MHz, and the stand-in loop at a feedback factor of 0.15 had 50 deg of margin. A 6u/8u second stage raised this to 67 deg.
- At 125 C and 0.40 V input the pair left saturation (D1 and TAIL within 10 mV) and the loop railed. The pair bodies were moved from TAIL to VDD.
- The offset target and the mirror pole pull against each other. By our estimate from the operating point, any NMOS mirror long enough to bring its share of the offset well under 0.1 mV with the 80u/20u pair put its pole in the 100 to 600 kHz range, right at the loop crossover. The weak-inversion pair was the way out.

## Not run

- Mismatch (offset sigma is the estimate above), noise, PSRR of the amplifier alone, transient and slew.
- The real reference loop with node B, the trim tap and the test path as load.
