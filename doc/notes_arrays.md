# Regular arrays: npn array, trim string and trim mux

The three regular cells of the core are typed out by `cells/make_arrays.py`, which is plain Python 3 with the standard library. It writes `npn_array.sch`, `trim_string.sch` and `trim_mux.sch` beside itself, and every file carries a text line saying that it is generated. We edit the generator and rerun it from the project root:

```
python3 cells/make_arrays.py
make build/cells/npn_array.spice build/cells/trim_string.spice build/cells/trim_mux.spice
```

The output is deterministic. Two runs gave identical files.

## npn array

The array holds the diode-connected npn13G2 devices of the core. Collector and base of each device are tied to its node, and emitter and substrate go to VSS. Every device is a unit instance (Nx=1) with no m=, because the kit draws the area factor of each instance separately with a 10% sigma and only separate instances average.

| Port | Devices | Role |
|---|---|---|
| A | Q1, 32 units | bottom of the trim string |
| C | Q2, 256 units | bottom of R1 |
| Z | Q4, 16 units | curvature transistor |
| VSS | 96 dummies, all emitters and substrates | ground |

The planned placement is the comment block at the top of the generator, and the generator reads it from there to place the schematic, so the schematic and the plan cannot drift apart. The plan is a 20 x 20 grid at one device pitch:

- The inner 18 x 18 holds the 304 active devices and 20 dummies. It is mirrored about both centre lines, so Q1, Q2 and Q4 each have their centroid at the array centre. The generator checks the counts and the centroids every time it runs.
- The 20 inner dummies cut off the corners of the active area (five per corner), where stress and etch gradients are worst.
- Q1 and Q4 are spread over the array so that their second moments are close to those of Q2. The mean squared distance from the centre line is 23.3 (Q1), 23.8 (Q4) and 24.8 (Q2) pitches squared.
- A ring of 76 dummies surrounds the grid.

Instance names give the place in the grid (`Q1_4_1` is row 4, column 1), which the layout can use directly.

### Wire load

We estimated the routing of each net from the grid. Each row that contains a net gets a Metal2 track from its first to its last device of that net, the row tracks are joined by one trunk, and each device has a 4 um strap to its track. The pitch was taken as 8 um (the kit's npn13G2 cell is 6.7 x 7.1 um) and the capacitance as 0.1 fF/um. That figure lies between a 0.3 um Metal2 line over field (0.075 fF/um) and over Metal1 (0.12 fF/um), both from the area and fringe coefficients of the kit's Magic extraction rules.

| Net | Estimated length | Wire load |
|---|---|---|
| A | 1320 um | 132 fF |
| C | 3416 um | 342 fF |
| Z | 728 um | 73 fF |

These loads are several times larger than a first guess of a few tens of fF, because the common-centroid spread makes every net cross the whole array. The poles they make with the emitter resistances (6.6 kOhm on A, 26 kOhm on C) are above 15 MHz, well clear of the loop's crossover near 250 kHz.

A quick operating point of the array alone (hbt_typ, 27 C, 4 uA into A and Z, 1 uA into C) gave A - C = 91.7 mV, against the 91.3 mV that NF(T) V_T ln 32 predicts without emitter resistance.

### Current per unit

The legs carry 7.1 uA (Q1, 222 nA a unit) and 1.8 uA (Q2, 6.9 nA a unit) at tt and 27 C. The first cut ran half of that, with Q2 at 3.9 nA a unit, and VREF rose by 2.1 mV from 100 to 125 C at code 16. The cause is the collector-substrate junction of every npn13G2. With base and collector tied, the kit's VBIC card reverse-biases it by V_BE, and its saturation current (IBCIP, emission coefficient 1, 1.12 eV) reaches about 86 pA a unit at 125 C. The 256 collectors of Q2 take about 22 nA from node C, which was 2.2% of leg B in the first cut, so Q2 ran short of current and delta-V_BE rose. The leakage doubles about every 7 K, much faster than any term that the curvature branch can cancel.

We measured the departure of delta-V_BE from NF(T) V_T ln 32 on the array's devices alone (scratch deck, ideal current sources, hbt_typ, reltol 1e-7), once with the substrate on VSS as drawn and once with the substrate tied to the collector, which removes the leakage:

| Q1 / Q2 current a unit | 95 C | 110 C | 125 C | 125 C without the leakage |
|---|---|---|---|---|
| 125 nA / 3.9 nA (first cut) | 0.78 mV | 0.98 mV | 1.62 mV | 0.86 mV |
| 222 nA / 6.9 nA (now) | 0.76 mV | 0.90 mV | 1.29 mV | 0.86 mV |
| 1 uA / 31 nA | 0.77 mV | 0.85 mV | 0.98 mV | 0.89 mV |

The leakage share falls as 1/I. We doubled the leg currents (every core resistor at half its value, at twice the width, so the matching area grows) and re-tuned Rtop, R1 and Rc for the curvature. Going further costs supply current (the supply row is 60 uA). Two other ways were checked and not taken: Q2 as 32 instances of Nx = 8 leaks only 46% less, since IBCIP scales as Nx to the power 0.7, and would raise the Q2 share of the untrimmed sigma about three times. The kit's npn13G2 has a fixed emitter (Nx = 1 to 10 only), so a smaller unit is not possible. The leakage that remains on the core's other nodes at 125 C is far below this: one test gate on node B or C leaks at most 11 pA at ff (0.0006% of leg B), and the trim mux's diffusions sit on the taps of leg A, which carries 7 uA.

The trim bench (tester procedure at 27 C, then the whole chip swept from -40 to 125 C at the chosen code) gave these figures on the schematic, `signoff sim signoff/crivet.toml trim --corner CORNER` on commit c8ae2df:

| Corner | Code | Output error at 27 C | VREF at 100 C | VREF at 125 C | Box TC | Box TC, first cut |
|---|---|---|---|---|---|---|
| tt | 16 | 0.0002% | 1.1992 V | 1.2000 V | 4.4 ppm/C | 10.6 ppm/C |
| ss_cold | 14 | 0.006% | 1.1991 V | 1.2001 V | 5.0 ppm/C | 12.1 ppm/C |
| ff_hot | 17 | 0.046% | 1.1984 V | 1.1990 V | 5.5 ppm/C | 8.8 ppm/C |

The row `hot_rise` holds VREF at 125 C less VREF at 100 C to 1.5 mV at every corner. The first cut rose 2.1 mV there at tt.

The 50-seed untrimmed sigma is 4.19 mV (`signoff sim signoff/crivet.toml mismatch --corner tt --samples 50` on commit 9f99854, before the last re-tune of R1 and Rc by 0.3%, against 4.10 mV for the first cut), the supply current at 3.3 V and 27 C is 42.2 uA (34.7 uA for the first cut), and the largest npn collector-emitter voltage at 3.6 V is 0.74 V (`stress` at ss_cold).

## Trim string

The string is 32 rppd segments in series. Segment k (k = 1 to 31) runs from T(k-1) up to Tk, and segment 32 runs from T31 to TOP. T0 is node A of the core.

| Port | Connection |
|---|---|
| TOP | top of segment 32, towards Ra |
| T31 ... T0 | taps, T0 at the bottom |
| VSS | rppd body |

The target resistance of every segment is the list `SEGMENT_OHMS` in the generator, graded from 60.1 ohm (segment 1) down to 43.6 ohm (segments 31 and 32), so that every code moves VREF by the same step. The grading came from a sweep of the ideal-amplifier core at 27 C. With the legs at twice their first current, the list was halved and then scaled until `trim_span` gave at least 4% each side at tt (1.122 against the first grading), and Ra gave up the added ohms so that the leg ratio stayed at 4. The length is solved from R = 260 l / (w + 6 nm) + 2 x 35e-6 / w, which is the kit's own value expression, and snapped to the 5 nm grid. Every segment is 32.5 um wide, so the two contact heads stay under 5% of the smallest segment. Each tap carries a 1 fF wire load.

The heads are 2.2 ohm at 32.5 um, 4.9% of the smallest segment. The model must still include them.

`signoff sim signoff/crivet.toml trim_span --corner tt` on the string of commit 89e4c7e gave -4.06% and +4.10%, a mean step of 0.263% and a largest step error of 0.010 LSB.

## Trim mux

The mux is a binary tree of 62 sg13_hv_nmos pass gates (w = 1 um, l = 0.45 um, bulk on VSS) that connects T(code) to TAP, with code = S4 ... S0 and S0 the least significant bit. The first level has 16 pairs switched by S0 and S0_N, and the levels above are switched by S1 to S4. The taps sit between 0.40 and 0.95 V and the gates are driven from VDD, so NMOS alone conducts. TAP only drives the gate of the error amplifier's input, so no DC current flows and the on-resistance matters only for settling. The gates are kept small to keep the load on the select lines and the leakage low.

| Port | Direction | Description |
|---|---|---|
| T0 ... T31 | input | taps of the trim string |
| TAP | output | selected tap, to the error amplifier |
| S4, S4_N ... S0, S0_N | input | code and its complement, VDD levels |
| VSS | ground | bulk of every pass gate |

Every inner node has a wire load that grows with the span of its level, 1 fF plus 0.1 fF/um over 6 um per tap: 2, 3, 4 and 6 fF on levels 1 to 4 and 11 fF on TAP.

### Testbench

`benches/trim_mux.sp` drives the taps from an rppd ladder (33 segments of about 1 kOhm between a 0.95 V and a 0.40 V source, so the taps run from 0.417 to 0.933 V). The select lines are pulse sources at VDD levels with 10 ns edges through 1 kOhm, and TAP is loaded with one side of the amplifier's input pair (sg13_hv_pmos 80/20 um in four fingers, channel inverted). Each code is held for 10 us and TAP is compared with its tap 100 ns before the next code. A code is wrong when the two differ by more than 1 mV. A measure that finds nothing leaves its error at 1 V, so it counts as a wrong code.

The committed bench was run with plain ngspice from `build/run/trim_mux` (`PDK=ihp-sg13g2 ngspice -b ../../../benches/trim_mux.sp`), and through `signoff sim` at the three corners from a scratch configuration that lists only this bench. Both gave the same figures at tt.

| Corner | wrong_codes | worst_error_uv |
|---|---|---|
| tt, 3.3 V, 27 C | 0 | 3.8e-5 |
| ss_cold, 2.7 V, -40 C | 0 | 8.1e-6 |
| ff_hot, 3.6 V, 125 C | 0 | 0.0032 |
| tt, 3.3 V, 125 C (scratch copy with `.temp 125`) | 0 | 0.0040 |

The leakage error at 125 C is below 4 nV at every code, with the junction areas that the kit's MOS subcircuit computes from w. It is negligible against a trim step. The error grows steadily from code 0 to code 31.

TAP settles to within 1 mV of its tap at most 340 ns after a select edge at tt and 260 ns at ss_cold (scratch copies with a settling measure). The worst error is so small that a limit set in uV may flag it as a missing unit prefix, and the figure then belongs in the bench's `as_printed`. Each code's measure is also printed as `tap_error_v`, which `signoff sim` lists as a range.

Three checks of the bench itself were also run in scratch copies. With S0 and S0_N swapped at the mux it reported 32 wrong codes, and with one first-level gate moved to the wrong select line it reported the two affected codes. With the sample times moved past the end of the run, every measure failed and it reported 32 wrong codes and a worst error of 1e6 uV.

## Not done

- No mismatch run of the string alone. The graded steps were checked through the chip's `trim_span` bench.
- Symbols for the three cells were not drawn.
- The wire loads are estimates and will be replaced by extraction once the cells are drawn.
