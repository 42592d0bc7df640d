# Design failures

Each note gives what was seen, the cause as far as it is known, and the fix or the state it is left in. Figures are on the schematic, from `signoff sim signoff/crivet.toml BENCH --corner CORNER` unless another run is named.

## Start-up collapses at -40 C

At tt and -40 C the output rose with the supply ramp, the comparator released at about 1.05 V, and VREF overshot to about 1.3 V because the pull-up kept driving the follower gate G during the comparator's delay. The amplifier then pulled G far down to bring VREF back. G sank below the cascode gates' useful range, so the comparator went blind, and the replica Mz, whose gate is G, starved the whole bias mirror. With I4 on, VREF passed below the trap ceiling and the core settled at zero. `startup` printed 1000 us at tt and ff_hot at -40 C, and `startup_trap` (started from G at 0, VREF at 0.75 V, I4 on) 1000 us at tt and ff_hot (`signoff run signoff/crivet.toml` on commit ffa122e).

Three attempts did not hold:

1. Pull-up PMOS on G, comparator cascodes on G, I4 released with RUN. Passed at 27 and 125 C, collapsed at -40 C as above.
2. Comparator cascodes on a VDD-derived bias near 2.2 V, a few nA of leak on the comparator output so that it defaults to "not released", no delay capacitor. The loop and the start-up chattered (release, overshoot, restart) and never settled, at 27 C as well as at -40 C.
3. Attempt 1 with I4 released about 10 us after the release. Passed at 27 and 125 C and still collapsed at -40 C, because the overshoot recovery alone starved the bias before I4 was on.

The cause common to all three was that the bias depended on G, and the start-up had no control over the overshoot. The fourth attempt holds: the amplifier, test follower and start-up take PBIAS from a self-biased cell of their own, the replica sets only I4, the start-up steers the amplifier with a limited current that the loop overrules, and the detector's cascodes follow VREF instead of G (`doc/notes_bias_startup.md`). The figures are in the README's results table.

## Pull-up on G loses to the amplifier's offset

The first build of the revised plan kept a limited pull-up of one unit (4 uA) on G. Once the amplifier had a bias of its own, it was awake with VREF at zero, where both of its inputs sit at VSS and the loop has no gain. Its offset then decided where G went, and with B above the tap the second stage sank the pull-up and the load together. At tt and -40 C the ramp itself left B 120 mV above the tap (the input pair's gate capacitance couples the rising tail into B), and the core stayed at zero (`signoff sim signoff/crivet.toml startup --corner tt`, 1000 us at -40 C). The review of the plan found the same fault by hand, with a trip at about +0.09 mV of offset at tt.

The fix steers the amplifier instead: while RUN is low a 0.3 uA sink on the first-stage output D1 turns the second stage off, and G rises on its own PMOS load. `startup_offset` starts the core with 2 mV of either sign in series with the amplifier input. With the steer's switch held off in that deck, +2 mV at tt and -40 C stays at zero (1000 us) and -2 mV settles in 64 us. With the steer, all four cases at tt settle in 28 to 45 us.

## Detector blind to a fast collapse

A 10 us pull of VREF to VSS with VDD up (`restart`) left RUN high throughout at tt, because both detector npn turn off faster than GOOD can fall, and GOOD then holds its level on its capacitor. The core happened to recover, but the start-up had not acted. MNLV and MPLV now pull GOOD down whenever VREF is below about 0.3 to 0.7 V, and `restart` requires RUN to fall during the pull.

## Release level spread

With a single QA instance and a 1u/10u PMOS mirror, 30 mismatch seeds at tt gave the release level a sigma of 35 mV, and one seed released at 1.152 V, the code-0 output. QA is now four instances, QB four instances of eight emitters, and the mirror 2u/20u, for a sigma of 14.5 mV (0.967 to 1.042 V, `signoff sim signoff/crivet.toml release --corner tt --samples 30`).

## Operating points lost with sixteen QB instances

A first answer to the spread made QB sixteen instances of two emitters, which gave 12.9 mV. With it, no operating point of the whole chip converged at tt or ss_cold, even from nodesets taken from a settled transient, and ngspice's transient fallback left `psrr`, `noise`, `loop` and the trim sweep in unsettled or dead states (`noise` printed 9.4 uVrms and `psrr` 61.6 dB at tt from such a point). With QB as one instance of 32 emitters, or four of eight, the same decks converge at once. We did not find what in the kit's model makes the sixteen small instances fail, and kept four of eight, which costs 1.6 mV of release sigma.

## npn collector-emitter voltage in the start-up comparator

The start-up comparator's npn QA saw 1.64 V from collector to emitter at 3.6 V (`stress` at tt), against the 1.5 V limit, because its cascode gate was G, which the pull-up drove to VDD during start-up. The cascode gate now follows VREF through a PMOS whose well is tied to its source, so V_CE tracks V_BE.

## VREF dips when the VREF test gate closes (open)

The test follower's input is held at VSS while it is off, so closing a test gate dumps the pair's gate charge onto the selected node. With VREF selected at ss_cold, VREF fell from 1.201 V to 0.874 V at the moment the gate closed, below the start-up's re-arm level of 0.913 V, so the start-up acted again and VREF was back within 3 mV after about 4 us (`benches/vddd_removed.sp` at ss_cold with ATEST and VREF written out). The part recovers, but a read of VREF disturbs the output a tester or a running ADC sees. It stands with the test-mode loop and gate-closing cases that the corner work still has to show.

## Supply-sequence checks before the start-up had settled

With the new start-up the core settles 30 to 50 us after a 10 us ramp. `power_sequence` checked the chip at 40 us and `vddd_removed` read its reference at 30 us, so at ss_cold the checks saw a core still rising (3.1% against its own code-16 output) and at tt a test follower still slewing ATEST through 100 pF. The decks now check at 90 us, read the reference at 80 us, and hold test mode for 40 us before VDDD falls.

## Transient stalls in the npn array

Transients stopped with "timestep too small" on npn13G2 instances of Q2, at 7 to 13 us into the supply ramp, when the shifters released or I4 switched. Setting `selft=0` on every npn13G2 cured the stalls at 125 C but not all of them at 27 C. The kit's self-heating network adds nothing at these powers (under 5 uW a device, below 0.1 K). The rest went away with `trtol=3 abstol=1e-13 chgtol=1e-16` in `[spice] options`. With those options `readout` gave the same figures as with reltol 5e-5, to the last digit printed (91.5636 mV read, 91.5618 mV inside). The symbol passes only Nx, so `selft=0` rides in the Nx value in the schematics.

## Operating point at rest at zero

Operating points of the whole chip (psrr, noise) converged to the zero state or failed once the start-up gained its bias chain. The nodesets in `benches/parts/nodeset.inc` now steer the bias chain and the I4 gate as well. Every operating-point bench checks that VREF is within 60 mV of 1.200 V and prints a failing figure otherwise, since an operating point at zero gives a perfect PSRR and no noise.

## Test follower input floating up with VDD

With every test gate off, the follower input SENSE floated up to within a few hundred mV of VDD through the gate area of its PMOS pair over the n-well. Selecting node B or C then dumped that charge into the core: B jumped from 0.68 to 0.94 V and the loop fell to zero (seen in the trim bench's reads at tt, code 0, B selected, and in `readout` with C selected, where node C read 0.2 mV). An NMOS in `test_follower` now holds its input at VSS while EN is low. `readout` then read A - C within 1.8 uV at tt.

## Trim span short

The first graded string gave -3.96% and +3.96% at tt (`trim_span`). The grading came from an ideal-amplifier core, and the real loop gains a little less per step. Every segment was scaled by 1.0106, which gave -4.02% and +4.02% with a largest step error of 0.003 LSB.

## Output rising above 100 C

At tt and code 16 the first cut's VREF fell to 1.19978 V at 100 C and then rose to 1.20187 V at 125 C, so the box TC was 10.6 ppm/C where -40 to 100 C alone gave about 5 ppm/C (run S2 of the README). Q2 ran at 3.9 nA a unit, and the collector-substrate junction of each npn13G2 (reverse-biased by V_BE, IBCIP at 1.12 eV) leaks about 86 pA a unit at 125 C, so the 256 collectors took 2.2% of leg B and delta-V_BE rose by 0.76 mV more than with the substrate tied to the collector. The legs now run at twice the current with every core resistor halved, which halves the leakage share, and Rtop, R1 and Rc were re-tuned on a temperature sweep of the core at code 16 (`doc/notes_arrays.md`). The trim string was regraded for the new leg resistance. A first re-tune also moved Rb, which dropped the leg ratio from 4 to 3.5 and put the tester's die temperature 9 K low (A - C at code 0 read 88.4 mV), so Rb was put back and R1 re-tuned instead.

## Trim span short after the regrade

Halving the string with the legs gave -3.63% and +3.60% at tt (`trim_span`), and a first scale of 1.0935 still gave -3.95% and +3.96%. The new Rtop and Rbot split gains less per step than the first cut. The string is now 1.122 times half the first grading, with Ra shortened by the added ohms, which gave -4.06% and +4.10% at tt.

## Supply reaching the amplifier input through the pair's wells

PSRR at 1 kHz was 43.6, 42.3 and 44.9 dB at the three corners (run S2). Quieting one supply pin at a time in scratch copies of `psrr` showed the amplifier as the path (70 dB with its VDD quiet), and within it the n-wells of the input pair (86 dB with only the wells quiet). VDD couples into both inputs through the gate-to-well capacitance of the weak-inversion pair, and the unequal source impedances of node B and the tap turn that into an input-referred differential signal, which the loop cannot reduce. A 35 kOhm rppd in series with INP balances the impedances, and PSRR is now 66.6 to 69.9 dB (`doc/notes_error_amp.md`).

## VDDD monitor outside its window at the crossings

The first monitor released at 1.048 V at ss_cold, -40 C and VDD 3.6 V, close to the 1.08 V that VDDD is rated down to, and held only below 0.654 V at ff_hot, 125 C and 2.7 V (`vddd_monitor` bench on the first cell). Its load was a stack of long PMOS with their gates on VSS, whose current grows with the square of VDD - |Vtp|. The load is now a copy of a current set by an rhigh resistor from a PMOS diode, and the NMOS that senses VDDD runs in moderate inversion, where the process and temperature moves of the current and of the threshold partly cancel. The release lies between 0.784 and 0.903 V and the hold between 0.763 and 0.878 V over VDD 2.7 and 3.6 V, -40 and 125 C and the three corners (`doc/notes_test_path.md`).

## Shifter latch at the wrong code in the whole-chip TC sweep

The trim bench now sweeps temperature on the whole chip, with the chosen code on the TRIM pins through the level shifters, instead of the core with ideal select levels (`benches/parts/core_static.inc`, now removed). Each point checks that every trim shifter sits at its rail for the code. At ff_hot the operating point ahead of the sweep put the bit-4 latch at the wrong state (S4 at 0.025 V with code 17), and the bench stopped. The nodesets in `benches/parts/nodeset.inc` steered only the shifter outputs, not the two latch nodes, so the solver was free to settle the latch either way. The nodesets now set X and Y of every shifter from the code, the enable and the select, and an operating point at ff_hot and code 17 then gave every shifter at its rail.
