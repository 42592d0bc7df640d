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

## VREF dips when the VREF test gate closes

The test follower's input is held at VSS while it is off, so closing a test gate dumps the pair's gate charge onto the selected node. With VREF selected at ss_cold, VREF fell from 1.201 V to 0.874 V at the moment the gate closed, below the start-up's re-arm level of 0.913 V, so the start-up acted again and VREF was back within 3 mV after about 4 us (`benches/vddd_removed.sp` at ss_cold with ATEST and VREF written out). The part recovers, but a read of VREF disturbs the output a tester or a running ADC sees. The dip is mended in the test path ("VREF dip when a test gate closes" below).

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

## Rise margin without I4 thin at the cold corner

`loop_sweep` gave a least tap-minus-B of 0.81 mV at ss_cold (commit d4c7242), and 0.77 to 0.82 mV over 10 seeds (`--samples 10`), against an offset sigma of about 0.43 mV at the amplifier's inputs. The low end of the window, VREF near 0.6 V at -40 C, is where the core's diodes have only just turned on, so both legs are still close to plain dividers of X. In a normal start-up the steer acts there, and no start-up run failed, but a part with 0.8 mV of adverse offset would have had only the steer to carry it. A sink of about 60 nA from Z while I4 is held off (MZS, MZC in `bias_mirror`) pulls B down through Rc, which gave 9.93 mV at ss_cold and 9.31 to 10.64 mV over the same 10 seeds (commit 334f022). The sink stops as I4 enters. The rows `rise_margin` and `rise_margin_mismatch` hold the margin at 2.5 mV or more.

## VREF departs on a 1 us supply step

`line_step` settles the chip at 2.7 V, then steps VDD to 3.6 V and back in 1 us each. On commit 334f022 VREF departed by 47.5% (tt), 99.4% (ss_cold) and 49.9% (ff_hot) on the rising step and by 29.9 to 37.0% on the falling one, and was back within 0.1% after 7.5 us (tt), 50.7 us (ss_cold) and 5.8 us (ff_hot).

The waveforms at tt show the cause. 0.3 us into the rising step B had risen by 83 mV and the tap by 31 mV, so the amplifier saw about 50 mV of wrong-way input and slewed G down by 0.8 V through its Miller capacitor. The input pair has its n-well on VDD, and a step couples the same charge into both inputs through the gate-to-well capacitance of 1600 um2 of gate a side. B has the higher impedance of the two inputs, so it moves more. The falling step does the reverse and lifts VREF to 1.6 V. PBIAS tracked VDD within 5 mV through the edge, and RUN stayed high at tt and ff_hot, so the bias and the start-up do not move VREF. At ss_cold VREF fell to 0.6 V with I4 still on, below the trap ceiling, and kept falling while B lagged the tap. The start-up re-armed about 3 us after VREF passed its re-arm level, and the core restarted from zero, which is the 50.7 us.

Four changes in the amplifier and the core were tried, the first three on copies of the run decks and the fourth on a copy of the project. None is in the tree, because those cells belong to the amplifier and the core.

1. Pair bodies on TAIL: 0.40% and 2.5 us at tt, 0.42% and 2.6 us at ss_cold. At ff_hot the core did not work (21% from its code-16 value), because TAIL sat at 1.09 V and D1 at 1.07 V, so the pair left saturation, as the amplifier notes found before.
2. Pair bodies on their own well node, fed from VDD through 10 MOhm of rhigh with 2 pF to VSS: 1.18% (tt), 0.96% (ss_cold) and 1.79% (ff_hot), with 41 to 81 us of recovery, because the slowly moving well still couples a current into the unequal inputs, which the loop sees as an input offset.
3. The feed-forward capacitor across Rb raised from 2 to 8 pF: 25.0% (tt) and 24.9% (ss_cold), recovery about 20 us.
4. Pair bodies on TAIL as in attempt 1, with the load mirror ML1 and ML2 widened from 8u/40u to 32u/40u and the second stage MS from 6u/8u to 24u/8u, so that D1 drops and V(D1) still equals V(D2). At ff_hot and 2.7 V this left TAIL at 0.92 V and D1 at 0.75 V. `line_step` gave 0.26%, 0.25% and 0.31% with 2.7, 2.9 and 2.7 us of recovery at tt, ss_cold and ff_hot. The same copy gave a loop phase margin of 75.1, 77.1 and 70.6 degrees, 40.9 dB of loop gain at 1 kHz at tt (41.0 dB before), and a PSRR at 1 kHz of 91.2, 86.8 and 80.1 dB (`signoff sim signoff/crivet.toml line_step psrr loop --corner CORNER`).

On that copy the start-up rows held at every corner as well: `startup` 40.6 us, `startup_offset` 41.0 us, `startup_inner` 36.4 us, `startup_trap` 34.1 us and `restart` 17.3 us at worst, all at ss_cold. Attempt 4 is now in the amplifier, and the series input resistor of the next note was taken out with it. On the core with its legs at twice the current, `line_step` gives 1.06%, 1.10% and 1.00% with 4.0, 4.3 and 3.7 us of recovery at tt, ss_cold and ff_hot, and PSRR at 1 kHz is 75.0, 73.3 and 76.9 dB (`signoff sim signoff/crivet.toml line_step psrr --corner tt,ss_cold,ff_hot` on the merged amplifier, schematic). The departure is just over the 1% aim, so `line_step_departure` stays a stretch row. What moves VREF by the last 1% was not traced further.

## Rows that passed on a dead core

`supply` measured the supply current without looking at VREF, and a core at rest at zero draws about 16 uA (the bias cell and the start-up), well inside the 60 uA row. `loop` had no check of its operating point, and `stress` and `readout` none of the transient's end state (the second read of `readout` could fall dead and still cancel the first). Every bench that makes a row now checks the working state as `startup` does and prints a failing figure otherwise (`doc/simulation.md`). On scratch copies of the per-run decks with the follower gate G held at VSS inside crivet_core, `supply` printed 1000 uA (16.3 uA drawn), `noise` 1e6 uVrms with all three checks reporting, `readout` 1000 mV (the two dead reads alone differ by 0.0047 mV, which would pass), `stress` 100 V and `test_gates` 1000 for each figure. `loop` with G held at VSS printed 0 deg.

## npn_vce stayed at the corner's temperature

`stress` set `option temp` and then `reset`, which reloads the `.temp` card of the deck that signoff writes, so the -40, 27 and 125 C runs of each corner were the same run three times (0.62895 V at tt, to ten digits). The bench now sets `option temp` before each transient without a reset, and fails unless V_BE of Q1 spreads by more than 150 mV over the three runs. At 3.6 V the largest V_CE was 0.730 V at tt, 0.734 V at ss_cold and 0.729 V at ff_hot, each node A (Q1) at -40 C, with V_BE spreads of 251, 248 and 253 mV (`signoff sim signoff/crivet.toml stress --corner CORNER`; ss_cold on the test path of commit d4c7242, the others on commit 90c5e0f). The start-up's QA reached 0.69 V and QB 0.58 V. A scratch copy of the tt deck with the old `reset` put back after `option temp` ran all three at 27 C (node A at 0.610163 V each time) and printed 100 V.

## VREF dip when a test gate closes

With VREF selected at ss_cold, VREF fell from 1.201 V to 0.874 V as the gate closed and the start-up acted again. `test_gates` (each gate closed in turn through the pins, shifters and decoder) showed the same dip for every gate at ss_cold and code 0, 304 to 323 mV, down to 0.843 V, with 6 to 13 us to come back within 1 mV. The input charge was only part of it. The follower switched its bias by connecting its local gate PG, held at VDD while off, onto the shared PBIAS, which jumped from 2.23 to 2.73 V and starved the error amplifier, so G and VREF fell for about 1 us. Three changes in the test path mend it:

- The follower mirrors PBIAS through an always-on 0.25 uA branch into a local NMOS diode, and only the local nodes switch, so PBIAS no longer moves (2.2328 V through every event in a scratch run).
- The follower input rests at node A through an NMOS of about 600 kOhm while no gate is closed, instead of at VSS.
- The follower raises READY about 10 us after EN, once it has settled on its input's rest level, and the decoder closes a gate only on READY. READY falls as soon as EN falls.

The test gates were also made 0.6/3 um on both sides, so that the larger follower load behind a closed gate is isolated from the core node and the two channel charges roughly cancel. A first try with 0.3/5 um and 0.6/5 um gates kicked node B, the amplifier input, hard enough to move VREF by 27 mV. With the three changes `test_gates` gives departures of 2.4 to 28.2 mV over the three corners at codes 0 and 16, recovery within 1 mV in 10.4 us at most, and no re-arm (`doc/notes_test_follower.md`). The largest is node B at ff_hot and code 16.

## Loop bench on ideal levels, blind to its operating point

`loop` tied the trim lines to VDD and VSS through 1 kOhm, covered only normal mode at code 16, and did not check the operating point that its AC runs used. At one corner it had analysed a dead point with -66 dB of loop gain and failed only because no crossing was found. The bench now places the chip's own leaves (VDDD monitor, eight shifters, core and test path) with the loop opened at the output follower, drives the pins at the VDDD level, and checks each case's operating point: output near its code's value, A - C above 50 mV, start-up released with I4 on, every shifter at its pin's level and exactly the selected gate conducting. A case that fails prints 0 deg. On a scratch copy at ff_hot with I4's gate forced high the core sat at 1.249 V (4% high at code 16, within the 5% window) with 91 dB of loop gain, and only the release check caught it. With G forced to VSS the case printed 0 deg with -241 dB at 10 Hz.

The first whole-chip version also placed an unbroken chip beside the probed copy to check the copy against `crivet`. Each case then took about 2 min at tt, and the test-mode operating points fell back to slow transient operating points, so the bench ran out of its 10 minutes. Without the second chip, and with nodesets for the decoder, the gates and the follower, a case takes about 25 s.

With node B selected the margin is lowest, because the follower's input pair hangs on the amplifier input through the test gate: 56.6 deg at ff_hot with 0.3/0.55 um gates and 57.2 deg with the 0.6/3 um gates.

## Output rising above 100 C

At tt and code 16 the first cut's VREF fell to 1.19978 V at 100 C and then rose to 1.20187 V at 125 C, so the box TC was 10.6 ppm/C where -40 to 100 C alone gave about 5 ppm/C (run S2 of the README). Q2 ran at 3.9 nA a unit, and the collector-substrate junction of each npn13G2 (reverse-biased by V_BE, IBCIP at 1.12 eV) leaks about 86 pA a unit at 125 C, so the 256 collectors took 2.2% of leg B and delta-V_BE rose by 0.76 mV more than with the substrate tied to the collector. The legs now run at twice the current with every core resistor halved, which halves the leakage share, and Rtop, R1 and Rc were re-tuned on a temperature sweep of the core at code 16 (`doc/notes_arrays.md`). The trim string was regraded for the new leg resistance. A first re-tune also moved Rb, which dropped the leg ratio from 4 to 3.5 and put the tester's die temperature 9 K low (A - C at code 0 read 88.4 mV), so Rb was put back and R1 re-tuned instead.

## Trim span short after the regrade

Halving the string with the legs gave -3.63% and +3.60% at tt (`trim_span`), and a first scale of 1.0935 still gave -3.95% and +3.96%. The new Rtop and Rbot split gains less per step than the first cut. The string is now 1.122 times half the first grading, with Ra shortened by the added ohms, which gave -4.06% and +4.10% at tt.

## Supply reaching the amplifier input through the pair's wells

PSRR at 1 kHz was 43.6, 42.3 and 44.9 dB at the three corners (run S2). Quieting one supply pin at a time in scratch copies of `psrr` showed the amplifier as the path (70 dB with its VDD quiet), and within it the n-wells of the input pair (86 dB with only the wells quiet). VDD couples into both inputs through the gate-to-well capacitance of the weak-inversion pair, and the unequal source impedances of node B and the tap turn that into an input-referred differential signal, which the loop cannot reduce. A 35 kOhm rppd in series with INP balanced the impedances and gave 66.6 to 69.9 dB. The pair's bodies were then moved to TAIL (attempt 4 of the supply-step note above), which keeps VDD off the wells altogether. With the bodies on TAIL the resistor added little (73.0 against 73.3 dB at ss_cold with and without it), and with it the loop bench found a crossing near 3.6 MHz that the amplifier without it does not have, so it was taken out. PSRR is now 73.3 to 76.9 dB.

## VDDD monitor outside its window at the crossings

The first monitor released at 1.048 V at ss_cold, -40 C and VDD 3.6 V, close to the 1.08 V that VDDD is rated down to, and held only below 0.654 V at ff_hot, 125 C and 2.7 V (`vddd_monitor` bench on the first cell). Its load was a stack of long PMOS with their gates on VSS, whose current grows with the square of VDD - |Vtp|. The load is now a copy of a current set by an rhigh resistor from a PMOS diode, and the NMOS that senses VDDD runs in moderate inversion, where the process and temperature moves of the current and of the threshold partly cancel. The release lies between 0.784 and 0.903 V and the hold between 0.763 and 0.878 V over VDD 2.7 and 3.6 V, -40 and 125 C and the three corners (`doc/notes_test_path.md`).

That cell still missed its rows at two crossings of `benches/crossings.toml`: it released at 0.963 V at ss MOS with bcs passives (-40 C, 3.6 V) and held only below 0.683 V at ff MOS with wcs passives (125 C, 2.7 V). The resistor set the load current and the MOS corner the sensing NMOS, so a crossing of the two moved the trip most (60 to 80 mV from bcs to wcs alone). The monitor now compares the currents of one and eight equal NMOS units with their gates on VDDD, with R2 in the source of the eight and R1 under both. The resistors enter the trip only as the ratio R1/R2 and, through the current, in a logarithm. On commit 819a393 the release lies between 0.782 and 0.923 V and the hold between 0.725 and 0.874 V at all six corners (`doc/notes_test_path.md`).

Three faults of the new cell were met on the way:

- With M1's drain as the sense node, DET could fall only to the source node S, up to 0.66 V at ff_hot with VDDD at 1.32 V, and the first inverter's NMOS then drew about 0.3 uA. Both currents are now mirrored onto a node that swings from VSS to VDD.
- The first version released about 36 mV late and held about 32 mV early against its static trip on the 1 mV/us ramp, because the comparator gives only about 0.09 nA per mV of VDDD and had to charge 54 fF on DET and large mirror gates. DET now has 6 fF, the mirrors are smaller, and DET gets two copies of each current, which leaves about 16 and 14 mV.
- VDDD falling in 1 us, as in the `vddd_removed` bench, left HOLD low in scratch runs at -40 and 27 C, since the comparator's currents, including the pull-up of DET, vanish with VDDD. CK from VDDD to the gate of the pull-up mirror now turns it on when VDDD falls, and HOLD returned within 3 us in scratch runs at tt, ss and ff.

## VDDD monitor released with VDDD absent

With VDDD at 0 every sensing unit of the monitor of commit 819a393 is off, both mirrors carry only leakage, and DET rests on the balance of off currents and the benches' 1 TOhm shunts. At -40 C that balance pulled DET toward release. A DC operating point of the cell alone with VDDD at 0 and no nodeset settled with DET at 0.85 to 1.09 V and HOLD low at 9 of 10 points at -40 C over tt, ss_cold, ff_hot, ss_bcs and ff_wcs at 2.7 and 3.6 V, and at ss, 27 C and 3.6 V, which would release the shifters with no logic supply. The first inverter then drew 1.1 to 4.2 uA. The transient benches missed it because they ramp VDD with DET held high by C1.

A keeper now sources 0.2 to 0.6 nA into DET from a PMOS mirror whose bias (a PMOS diode and a 5000 um rhigh resistor) depends on VDD alone. It is not switched by HOLD_N, since a keeper that acts only in hold leaves the released state as a second DC solution with VDDD at 0. The keeper moves release and hold up by 1.5 to 3.1 mV and costs 0.08 to 0.33 uA. DC operating points now give HOLD at VDD at every corner, supply and temperature with VDDD at 0 and 0.6 V, also when a nodeset starts DET at 0. `benches/vddd_monitor.sp` prints `hold_faults_dc` for this case (`doc/notes_test_path.md`).

## Shifter latch at the wrong code in the whole-chip TC sweep

The trim bench now sweeps temperature on the whole chip, with the chosen code on the TRIM pins through the level shifters, instead of the core with ideal select levels (`benches/parts/core_static.inc`, now removed). Each point checks that every trim shifter sits at its rail for the code. At ff_hot the operating point ahead of the sweep put the bit-4 latch at the wrong state (S4 at 0.025 V with code 17), and the bench stopped. The nodesets in `benches/parts/nodeset.inc` steered only the shifter outputs, not the two latch nodes, so the solver was free to settle the latch either way. The nodesets now set X and Y of every shifter from the code, the enable and the select, and an operating point at ff_hot and code 17 then gave every shifter at its rail.

## Operating point of the loop bench in test mode

The loop bench is meant to give the phase margin with each test gate closed as well as in normal mode. Once the core at twice the leg current, the new VDDD monitor and the I4-off sink were in, the operating point of the whole chip with a test gate closed no longer converged at any corner: gmin and source stepping fail, and ngspice's transient fallback starts the pins from their values at time zero, so it ends with every shifter at test off. Normal mode at codes 16 and 0 converged, and for a while `loop_stability` judged only that. Swapping back either the earlier VDDD monitor or the earlier bias cell made the test-mode point converge at ss_cold, so the failure depends on the starting point rather than on one block. Three attempts did not restore it:

1. Nodesets for both latch nodes of every shifter, from the code, the enable and the select, as the trim bench has them: no change.
2. Nodesets for the VDDD monitor (PB, DET, H), the bias cell (SU, I4D, IREP), the amplifier (TAIL, D1, D2) and the test follower (DLY, ENB, READY, TAIL, NM), from a converged normal-mode point: no change.
3. The pins as plain DC sources with `optran 0 0 0 50n 60u 10u`, so that the transient fallback ramps them with the supplies: the state checks then passed (node A selected at code 0, VREF 1.1657 V at ss_cold), but the AC analysis around that point gave -155 dB of loop gain at 10 Hz, which is no usable point.

The nodesets had no effect because the direct Newton step of every operating point of the chip fails. The 96 unbiased npn13G2 of the extracted array, with all four terminals on VSS, keep the kit's self-heating (`doc/notes_layout.md`), and the step gives them a NaN (ngspice prints "The temperature limiting function received NaN"). A lone npn13G2 with its terminals on VSS does the same, and with `selft=0` its direct step still fails, without the NaN. Dynamic gmin stepping then restarts every node from zero with 1 mS to ground, and nodesets act only in its first iterations, so they are lost.

4. Each case was settled in a transient from the supply ramp (150 us, TEST_EN rising at 50 us, pins from `benches/parts/pins.inc`), and the voltages of all 1423 named nodes at its end were given as nodesets. Normal mode gave the same point, but its operating point took 45 s instead of 5 s at tt, and with node A selected the operating point had not converged after 9 minutes. The same voltages as `.ic` with `optran 0 0 0 100n 10u 0`, whose transient starts from the initial conditions, stopped at once on a singular matrix at the array's inner nodes and a NaN, because that start leaves the unbiased devices' inner nodes at zero.

What holds is to tie the settled voltage of every node outside the resistor network, the trim string and the npn array (254 nodes) to its node through 100 kOhm in series with 1e12 H, and to skip the direct Newton step (`option noopiter`). The ties steer the operating point to the settled state and hold it there. At DC they carry at most 7 pA in test mode, and 2.2 to 2.7 nA on ATEST in normal mode, where the tester's 100 pF is still discharging through its 10 MOhm. From 10 Hz up each tie is above 6e13 Ohm. The bench rejects a point with more than 10 nA in any tie. On scratch copies with node B selected at tt, a tie holding one shifter latch node at the wrong rail carried 32 uA, and a tie holding VREF 50 mV high carried 0.49 uA. In normal mode the tied bench gives the margins of the untied one to 0.001 deg (75.588 and 73.230 deg at tt).

The tie strength and the direct step were settled on scratch runs:

- Ties of 1 MOhm without `noopiter` converged in every case, with 2 pA to 2.4 nA in the ties and the same margins as the 100 kOhm ties, but the operating point with node C selected at ff_hot took 75 s, because dynamic gmin stepping after the NaN failed and true gmin stepping took over, and the bench ran 18 minutes at ff_hot against its 20.
- Skipping the direct step cut that point to 1.6 s and halved the settling transients (103 s to 54 s of analysis at ff_hot, with the same iteration count). With 1 MOhm ties the point with VREF selected at tt then failed to converge (gmin and source stepping, stopped after 8 minutes), also with `itl2=200`. With 100 kOhm ties it converged in 92 iterations.
- Ties of 100 MOhm left the point with node A selected at tt unconverged, and without ties skipping the direct step alone does not help (nodes B and C at ff_hot, still in source stepping after 4 minutes).

The test-mode margins are in `doc/notes_test_follower.md`.

## Overlapping port pins in the test follower

xschem exited with code 10 on `cells/test_follower.sch`, and `make netlist` stopped there. Its log reported READY shorted to VDD, because the READY and VDD port pins stood on the same point of the sheet after the new ports were added. The netlist it wrote still kept the two nets apart, so no simulation had used a short. The pins now stand 40 units apart, xschem exits 0, and the netlist is unchanged.

## Layout slips met while drawing the leaves

- LVS found the first npn array's substrate untied, because the units' own p+ rings carry no contact. A contacted substrate ring on VSS now surrounds the array.
- Via1 painted on the substrate ring's diffusion made Magic turn the whole strip into one large contact, which broke Cnt.c and Cnt.g2 1,437 times. The vias now sit on a Metal1 strap beside the ring.
- Magic writes rppd without EXTBlock, so LVS saw no resistor at all in the trim string. `layout/extblock.py` draws it over pSD and the salicide block, as the kit's PCell does. With it, segments 0.4 um apart broke EXTB.b (0.31 um), so they are now 0.8 um apart.
- The amplifier's layout, while it still had the series input resistor RIN, shorted NZ to INPR, because the end lines of RZ and RIN fell on the same y. Each resistor now sits 1 um lower than the one before.
- After the amplifier's mirror was widened, our own LU.b check found the lower half of the NMOS row more than 20 um from any tie (4 polygons), which the kit's deck passes because it flags only an area that no sized tie touches. A tie strip under the row mends it.

## Singular matrix at the extracted npn dummies

Once the whole-chip benches took the drawn leaves extracted, the trim bench stopped at ss_cold and ff_hot on "singular matrix" at one dummy of the npn array, with ngspice's "temperature limiting function received NaN" just before it. The extracted npn13G2 devices keep the kit's default self-heating (`selft=1`), which the schematic turns off. A single npn13G2 with every terminal on ground gives the same NaN and singular matrix in a one-device deck with each of the hbt_typ, hbt_wcs and hbt_bcs libraries, and gmin stepping then solves the point. The reads in that run were good (VREF 1.1563 V at code 0). The bench had treated any singular-matrix warning as fatal, and now stops only when no gmin or source stepping completes after it.

The same self-heating also brought back the transient stalls of the npn array. `startup` at ss_cold, 0 C and 2.7 V made no progress for 15 minutes on the extracted array, and the same deck with `selft=0` on the 400 extracted devices finished in 58 s with VREF settled at 35.6 us. `make pex` now writes that netlist from signoff's extraction (`layout/selft_off.py`), and `signoff/crivet.toml` names it as the array's extraction, so the chip simulates the drawn array with the schematic's model settings.

## DC temperature sweep leaving the working state at code 0

`make tc-codes` sweeps the whole chip from 27 C down to -40 C in 1 K steps at codes 0, 16 and 31. At ss_cold the sweep at code 0 ended at -40 C with VREF at 0.11 V, and the run stopped on its working-state check. The transient start-up at ss_cold, -40 C and code 0 settles at 1.1656 V (`startup_code0` in CI), so the working point exists there, and a DC continuation that steps into the zero state is the likely cause. The trim bench's own sweeps at the chosen codes have not met it. The cause was the operating point at the start of the sweep, and the sweep now starts from a settled chip (*Sweep from a bare operating point* below).

## Offset of the wrong sign in the model-based tester

The first cut of the model-based tester passed the die's B - A read to the model as its amplifier offset. The model's offset is TAP - B, and at code 0 the tap is node A, so the read enters with the opposite sign. A die whose B sits 0.1 mV above the tap, whose VREF is 0.9 mV higher for it, was taken as one 0.9 mV lower, which is a quarter of a code step for each 0.1 mV. `tests/test_tester.py` caught it before any bench ran (`test_core_offset_read_enters_the_model`, on reads made by the synthetic core solved with that offset). The tester now gives the model a - b.

## Model away from the code it was fitted at

The model fitted at code 16 followed the transistors within 0.17 mV at that code, but a core sweep at code 0 departed by 1.26 mV at 125 C and one at code 31 by 0.98 mV at 119 C (tt, drawn leaves extracted, a scratch run of the model bench's core deck at those codes on the circuits of commit 6df5cdf). Node Z was off by +1.15 mV at code 0 and -1.01 mV at code 31 at 27 C and right at code 16. The model held I4 at the value of the code-16 sweep, while the replica Mz sets I4 from its own source voltage, which follows G and so VREF, by about 4% from code 16 to either end. That is V_T ln 1.04, about 1 mV, on Q4's V_BE, which reaches VREF through Rc and Rb. The bias block now also gives REPL, and the model moves I4 by I4/REPL for each volt of VREF. The same sweeps then agree with the model of commit 6ee07db within 0.33 mV at code 0 and 0.18 mV at code 31, and within 55 uV at 27 C at every code. The model bench now also prints its agreement at code 0, where the tester solves the model. A fault that moved the trim code to 31 had failed `model_agreement` for this reason alone, not for the slip.

## Model bench refusing a working part

The R1 slip of `tests/faults/r1_length.patch` lowers the untrimmed output by about 4%. Under it the model bench stopped with "not the working state" instead of giving a figure: at tt its new code-0 sweep sat 5.0% below code 0's design output at 89 C, and at ff_hot the fit sweep at code 16 5.0% below at 99 C (`signoff run signoff/crivet.toml --only faults` in a scratch tree on commit 6ee07db). A crash is no catch, and the part was working: the start-up had released and the legs were biased. The state check of the model's sweeps took the design's output within 5% as its test, so a slip of that size looked like a dead core. It now rejects what a dead or trapped core shows: a start-up that has not released, A - C below 50 mV, or VREF more than 15% from the expected output (the design's before the fit and the model's after it), since a trapped core rests below 0.8 V (`trap_ceiling`). The rows that judge the part are unchanged.

## Whole-chip operating point failing for one seed at code 13

In the 50-seed population, seed 40's tester chose code 13, the lowest code of the run. The trim bench's temperature sweep starts from a bare operating point of the whole chip, and at code 13 that operating point failed with "timestep too small" at the npn array after gmin and source stepping, so the seed has no TC and no model figures (`make population` on commit 6ee07db, `doc/population.md`). Its ATEST reads, code and verify read ran as transients and finished. The kit's note on such points is to start a DC sweep from a transient-settled state of the same chip, which the trim bench now does (next note). The population has not been rerun, so the seed stays in the record as a miss.

## Sweep from a bare operating point

The trim bench's DC temperature sweep began with an operating point of the whole chip at 27 C, steered only by the nodesets of `benches/parts/nodeset.inc`. At ss_cold that point fails at some codes. At code 15 dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed, the last with "timestep too small" at an npn of the array, and the deck stopped. At code 0 the transient fallback finished, but in the zero state (VREF 0.034 V at 27 C), and the cold half of the sweep then ended at 0.113 V at -40 C, which is the `make tc-codes` failure above. Both were seen with `benches/trim.py --codes 15` and `--codes 0` at ss_cold on commit 59d8e2e.

The sweep now starts from the chip settled from the supply ramp at its code in normal mode at 27 C (150 us). Every node outside the resistor network, the trim string and the npn array (261 nodes) is tied to its settled voltage through 100 kOhm in a B source that conducts at 27 C only, and the direct Newton step is skipped, as in the loop bench. Dynamic gmin stepping then converges at once, and the points away from 27 C follow the chip alone. The largest tie current at 27 C is 2.19 nA on ATEST, whose 100 pF is still discharging through 10 MOhm, and the tied VREF equals the settled one to the microvolt. The population's probed sweep starts the same way, but has not been run since.

On commit 2a84f50 at ss_cold:

| Run | Code | VREF at 27 C | TC |
|---|---|---|---|
| `--codes 15`, the deck that stopped | 15 | 1.203174 V | 14.47 ppm/C |
| the trim bench at 27 C, its code forced from 14 to 15 in a scratch copy | 15 | 1.203174 V | 14.51 ppm/C |
| `tc_codes`, codes 0, 16 and 31 | 0 | 1.156339 V | 126.59 ppm/C |
| | 16 | 1.206309 V | 23.50 ppm/C |
| | 31 | 1.253505 V | 153.61 ppm/C |

The two code-15 runs are the same sweep, since the trim bench divides its box by 1.200 V and `--codes` by the code's own VREF at 27 C. At code 0 the sweep gives 1.1656 V at -40 C, the value at which the transient start-up settles there.

## VREF collapses when the ADC returns charge

The signed-off chip drove VREF with an NMOS follower alone, whose only pull-down was the core network (about 17 uA). With 20 uA ramped into VREF in 2 us and held 30 us at code 16, VREF rose to 1.336 V while G fell to 0.029 V, then fell to 0.441 V when the current stopped, and the start-up re-armed: `returned_current` printed a departure of 63.2% at tt (the bench run on the circuits of commit 59d8e2e). The same chip re-armed when VREF was pulled to VSS for 0.5 us (`glitch`, 14.2 us to recover). The output is now class-AB, with a PMOS sink whose gate follows G through a translinear loop, and the start-up re-arms only when VREF stays low for about 2 us (`doc/notes_output_stage.md`).

## Ramp error of the first class-AB cut

The first cut kept MO at 40/1 um and used an 8/1 um sink, both in moderate inversion (MO at 12 uS/uA). A 20 uA ramp of 2 us then lifted VREF by 2.7% at tt and 3.9% at ss_cold. The error of a loop of crossover f_c against a ramp of slope S is about S/(g_out 2 pi f_c), so we widened MO to 160/1 um and MP to 64/1 um (near weak inversion, 23 uS/uA), raised the rest current of MP from 1.5 to 6.9 uA, and cut the Miller capacitor from 1.95 to 1.30 pF, which moved the crossover from 280 to 400 kHz at tt. The ramp then lifts VREF by 0.62% at tt and 0.82% at ss_cold, with 51 degrees left at 100 pF (scratch runs of the uncommitted tree before commit 3399b2d).

## I4 followed the load

In that cut the replica MZ still took its gate from G, and G moves with the load (42 mV at tt for 20 uA returned). With 20 uA held, VREF sat 0.37 mV above its level at tt and 0.43 mV at ff_hot, from I4 through Q4. MZ now copies the VGS of a diode MA on VREF fed from the bias cell, and the shift under the held load is 0.002 mV at tt and 0.0015 mV at ff_hot (`load_step` at ff_hot and the returned-current scratch bench at tt, commit 3399b2d against its parent cut).

## Supply rejection at 1 MHz

With the test follower parked and the class-AB output, the chip rejected 28.0 to 29.2 dB of supply ripple at 1 MHz, below the 30 dB aim. Above the crossover PBIAS no longer follows VDD, so the PMOS sources of the bias cell, the amplifier's tail and its second-stage load inject ripple into G (`doc/notes_supply_rejection.md`). A cap_cmim of 36 x 36 um from PBIAS to VDD gave 28.9 dB at tt, and 50 x 50 um (3.8 pF) gives 31.7 to 32.6 dB at the three corners. The larger capacitor slows the bias cell's start-up, so the start-up from the 10 us ramp at ss_cold and -40 C took 50.2 us against 44.3 us (`signoff sim` of the `startup` deck at ss_cold, before commit ce78189), and at tt VREF is within 1% from 32.0 us against 24.3 us before (`make plots` on commits ce78189 and 147bc27). The shape of the start-up is the same, shifted later. With the re-arm capacitor tied to VDD instead of VSS, so that the start-up acts from the first ns of the ramp, the start-up at tt took 32.4 us, so the re-arm delay is not what slows it (scratch run, not kept).

## Start-up peak grew with the wider follower

From the 10 us ramp, VREF now peaks at up to 1.487 V at tt, 1.466 V at ss_cold and 1.510 V at ff_hot over the start-up rows (run S8), against 1.342 V at tt and 27 C before the class-AB output (`make plots` on commit 147bc27), where the same run now gives 1.383 V (`make plots` on commit f93498f). G rests at VDD while the start-up holds the amplifier, and the four times wider MO charges VREF faster while the amplifier slews D1 up after the release. The peak under 1.26 V stays an aim in `signoff/pending`. A clamp of G to VREF plus two thresholds was considered and not tried.

## Re-arm delay moved the release level

The first cut of the re-arm delay starved the pull-up of the inverter that GOOD drives (120 nA from the bias cell) and put 0.15 pF from RUN_N to VSS. Three faults came out of it:

- RUN_N started at 0 V, so RUN was high (released, I4 on) for the first microseconds of every supply ramp. The `release` bench took that as the release and printed 0.3 to 0.6 uV, and `start_release` and `start_rearm` failed in a CI run on commit ce78189 (64 of 66 rows).
- With the weak pull-up, the inverter switched when GOOD passed about 0.5 V instead of about 1.3 V. At ff_hot GOOD rests near 0.54 V with VREF at 0.80 V, so the start-up released there (`release` at ff_hot with the capacitor moved to VDD).
- GOOD recovers slowly after a deep dip. After a 0.5 us pull of VREF to VSS it stayed near 1.0 V for about 2 us, so the delay of 0.15 pF re-armed the start-up at tt (`glitch`, after the inverter was restored).

Now a normal inverter pair restores GOOD to full swing before the slow stage, and CQ is 0.3 pF and tied to VDD. The delay is then 2.2 to 3.0 us (`restart` in run S8). `release` gives 1.009, 1.042 and 0.969 V for the release and 0.890, 0.911 and 0.868 V for the re-arm at tt, ss_cold and ff_hot, and `glitch` gives no re-arm at any corner.
