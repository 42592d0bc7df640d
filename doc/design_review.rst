Design review
=============

The plan was reviewed before any circuit was drawn, with only the requirements and the plan as input. Each fault below came with a failing case worked by hand on the kit's model cards. The table keeps the fault, its severity, the fix taken and the run that covers it. A second reading of the plan added rows 11 and 12, and the review of the first cut added row 13. Figures quoted here are at tt from the run named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Start-up rests at a false point. With I4 flowing and VREF low, node Z pulls B above the tap through Rc and the amplifier holds the follower off (trap below about 0.75 V at -40 C).
     - serious
     - The start-up steers the follower gate up, holds I4 off until VREF passes a release level of 0.97 to 1.04 V, re-arms below 0.87 to 0.91 V, and lets I4 in about 10 us after release.
     - ``loop_sweep`` (loop open at the follower gate) records the highest VREF where B sits above the tap with I4 on, held under 0.8 V by ``trap_ceiling``. ``startup`` at -40 and 125 C and at code 0, ``startup_trap`` (.ic on G, VREF and Z), ``restart`` and ``release`` at every corner.
   * - 2
     - With VDDD absent every level shifter powers up by mismatch, two test gates can close together and the trim code is random.
     - serious
     - The VDDD monitor holds every shifter at test off and code 16. The select is decoded in the VDD domain behind the enable, so one gate at most can conduct.
     - ``benches/test_logic_path.sp`` (VDD ramp with VDDD at 0, no gate on, every shifter held). ``power_sequence`` ramps the whole chip with VDDD at 0 and each latch preset wrong in turn, all eight or none, and ``vddd_removed`` removes VDDD while VREF is selected at code 15. Neither has a failed check at any corner.
   * - 3
     - A PTAT trim turns a constant amplifier offset into slope, 2.8 ppm/C per mV at VREF, which the corner rows cannot see.
     - serious
     - The input pair is 4 x 80/5 um per side (1600 um2, the same area as the planned 80/20 um in four fingers) for about 0.19 mV of offset sigma, by hand estimate.
     - The 50-seed ``mismatch`` row. ``make population`` on commit 6ee07db trims 49 of 50 seeds within 0.154% and 14.8 ppm/C with the model-based tester, and the model fitted to each die gives its trimmed error within 0.0033% and its TC within 0.9 ppm/C; seed 40 has no figures because the chip's operating point failed at code 13 (``doc/population.md``). The earlier run on commit 8f86689 gave -8.9 ppm/C per mV of read offset.
   * - 4
     - NF and TNF of the kit were left out of delta-V_BE, which moves VREF by 8.7 mV in the model and the die temperature by 5.7 K.
     - serious
     - The tester finds the die temperature by solving the model's B - C at code 0 against the read, so NF(T) and the kit's own delta-V_BE at that code's currents enter, and it takes the offset B - A into the model. NF(T) V_T ln 32 alone read the die 0.7 K off.
     - ``tests/test_tester.py`` (the temperature from B - C from -40 to 125 C, an offset of either sign taken out). ``trim`` finds the die within 0.004, 0.003 and 0.005 K at tt, ss_cold and ff_hot (row ``tester_temperature``, 0.5 K at most), and ``model_agreement`` holds at 0.17, 0.17 and 0.18 mV, in run S6 of the README. Read at 17 and 37 C at tt the procedure picks the same code as at 27 C (``doc/notes_tester.md``).
   * - 5
     - The sigma budget ignored the diodes' emitter resistance, so the gain from the amplifier input to VREF is about 10, not 8.1.
     - serious
     - Q1 is 32 instances and Q2 256, and the budget uses the solved gains.
     - ``offset_gain``: 1 mV in series with the amplifier input moves VREF by 8.7 mV at tt. The 50-seed ``mismatch`` row.
   * - 6
     - The trim rows measured the span against 1.200 V, which the HBT and rppd corners move.
     - serious
     - The span is measured against the mean of codes 15 and 16.
     - ``trim_span``: -4.02% and +4.02% at tt.
   * - 7
     - Equal segments give steps from 0.22% to 0.30%, and the trim budget was spent twice.
     - serious
     - Graded segments (107.1 down to 77.7 ohm), a verify read at the chosen code with a move to the neighbour when it is nearer, and the follower sized for 0.25 mV of offset sigma.
     - ``trim_span``: largest step error 0.003 LSB at tt. ``trim`` runs the tester procedure with its verify read.
   * - 8
     - The Rc current also shifts the leg ratio, so the curvature term is about 1.4 Rb/Rc and Rb/Rc = eta - 1 over-corrects.
     - serious
     - Rc was set from a temperature sweep of the core with an ideal amplifier (2 MOhm, Rb/Rc = 0.14 in this network).
     - ``trim`` reports TC at each corner. The model's node equations include the Rc current (``doc/notes_model.md``), and ``model_agreement`` holds at every corner in run S5.
   * - 9
     - rppd contact heads in a trim segment cost about 1 ppm/C for every code away from the centre at 2 um width.
     - minor
     - Segments are 18.5 um wide, so the heads are under 5% of the smallest segment.
     - ``make tc-codes`` (``benches/records.toml``) on commit c0a15ec, drawn leaves extracted, at tt: 146.7, 5.1 and 136.8 ppm/C at codes 0, 16 and 31. At the end codes the PTAT slope of the mis-trim hides a head term of about 1 ppm/C a code, so this run does not separate it. At ss_cold the DC sweep at code 0 left the working state at -40 C (VREF 0.11 V) and stopped the run, so ss_cold and ff_hot have no figure.
   * - 10
     - The noise budget named the wrong limit. The input pair alone gives 52 to 58 uVrms.
     - minor
     - The stretch row is not expected within 60 uA, and no supply margin is spent on it.
     - ``noise``: 124 uVrms at tt, stretch row, missed.
   * - 11
     - The start-up and corner function rows could pass on a part that settles in a wrong state, because each compares the output with its own final value or ATEST with a node that is just as dead.
     - serious
     - Every bench that reads the settled chip checks the state: VREF within 5% of 1.200 V and delta-V_BE above 50 mV, else its figure is set to a failing value. Operating-point benches (psrr, noise) check VREF of their operating point the same way.
     - ``startup``, ``system``, ``readout``, ``trim_span``, ``psrr``, ``noise``. The tt start-up at -40 C is caught this way (1000 us printed).
   * - 12
     - After a frame ends there is no clock left for the break-before-make steps, since long frames must change nothing until TST_CSB rises.
     - serious
     - Three TST_SCK rising edges with TST_CSB high step the change (enable off, select, enable on). The tester procedure sends them.
     - ``benches/logic/tb_crivet_test_ctrl.sv`` stops SCK after the three edges. ``system`` sends exactly three edges after each frame.
   * - 13
     - The bias hangs on the follower gate. The replica Mz fed the whole bias mirror, so when the amplifier pulled G down after the start-up's overshoot the amplifier lost its own tail and the core settled at zero: ``startup`` 1000 us at tt and ff_hot at -40 C, ``startup_trap`` 1000 us at tt and ff_hot, no working operating point at ff_hot for ``psrr`` and ``loop`` (``signoff run`` on commit ffa122e).
     - serious
     - A self-biased cell sets PBIAS for the amplifier, the test follower and the start-up, and the replica sets only I4. The start-up steers the amplifier with a limited current that the loop overrules, re-arms whenever VREF falls below its re-arm level, and its detector's cascodes follow VREF instead of G.
     - ``startup`` and ``startup_trap`` at every corner, ``startup_offset``, ``restart``, ``release``, ``stress`` (``npn_vce``), and the operating-point benches in the working state at every corner. The blocks are in ``doc/notes_bias_startup.md`` and the failures met on the way in ``doc/failures.md``.

Review of the revised bias and start-up
---------------------------------------

The revised plan for the bias and the start-up (a constant-gm cell for PBIAS, the replica for I4 alone, a limited pull-up of 4 uA on G, cascodes on VREF plus a PMOS drop) was reviewed before it was built, with only the requirements and the plan as input. The review worked each case by hand and on small ngspice decks of single devices and cells. The table keeps its findings and what was done with them. Figures in the last column are from ``signoff sim signoff/crivet.toml BENCH --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - With VREF at zero both amplifier inputs sit at VSS, so the amplifier's offset decides where G goes. Above about +0.09 mV of offset at tt (+0.05 to +0.14 mV at the other corners) the second stage sinks the load and the pull-up together, and the core stays at zero. That is about a third of all dice.
     - serious
     - A 0.3 uA sink on the first-stage output D1 replaces the pull-up on G while RUN is low, so G rises on the second stage's own load. The review proposed a current into node A instead, which would put a switch junction on a core node.
     - ``startup_offset`` with 2 mV of either sign at -40 and 125 C: met at every corner in 24 to 53 us (run S2 of the README). With the steer held off, +2 mV at tt and -40 C stays at zero.
   * - B2
     - Shorting R2H (10% of R2) moves the threshold by about 2 I R2H, not 0.1 V, so the stated re-arm level was wrong.
     - minor
     - The levels are measured, not stated. R2H now gives about 30 mV, and the rest of the difference between release and re-arm at 1 mV/us is the detector's lag.
     - ``release``: release 0.969 to 1.042 V, re-arm 0.870 to 0.913 V over the three corners, rows ``start_release`` and ``start_rearm``.
   * - B3
     - A single QA instance, with the kit's 10% area sigma per instance, spreads the release level by about 19 mV, and 3 sigma reaches 1.12 V at ss_cold, close to the code-0 output of 1.152 V.
     - minor
     - QA is four instances and QB four instances of eight emitters, and the detector mirror grew from 1u/10u to 2u/20u.
     - ``release --samples 30`` at tt: sigma 35 mV before (one seed at 1.152 V), 14.5 mV after (0.967 to 1.042 V).
   * - B4
     - With the cascode follower's well at VDD, QA's V_CE peaks at 1.43 V at ss, -40 C and 3.6 V with VREF near 0.5 V, 70 mV under the limit.
     - minor
     - The follower MPF has its well on its source.
     - ``stress`` (``npn_vce``) at every corner.
   * - B5
     - The bias cell's leaker (0.3u/100u) carries 0.2 to 0.3 uA, not tens of nA, so the stated budget was low.
     - minor
     - The budget is restated. MS4 holds the kick gate SU at a few millivolts against it.
     - ``release`` prints SU (4.4 mV at ss_cold). ``supply`` at tt.
   * - B6
     - A constant-gm cell's current scales as T^1.5/R^2 in strong inversion, so the plan's range of 0.75 to 1.3 times was narrow.
     - minor
     - The loop, PSRR and noise benches run with the real bias at each corner.
     - ``release``: unit current 2.93 uA at ss_cold, 3.90 uA at tt and 5.75 uA at ff_hot (0.75 to 1.47 times).

The review did not simulate transients. The release against the operating point with I4 off at code 0, a relaxation between release and re-arm, and a VREF pulled down after power-up were left to the project's benches (``startup_code0``, ``startup``, ``restart``).


Repairs of the first cut
------------------------

The review of the first cut named fourteen repairs. Each row gives the failing case that was seen, the fix and the run or row that would fail without it. Figures are from run S3 of the README (``signoff run signoff/crivet.toml`` on commit 18b2ce9) unless a row names another run; the failing cases are from the runs named in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The bias hung on the follower gate G: with G pulled low the replica starved the mirror, the amplifier lost its tail and the core rested at zero (``startup`` 1000 us at tt and ff_hot at -40 C).
     - serious
     - Constant-gm bias cell for the amplifier, the test follower and the start-up; a Brokaw start-up that steers D1 and acts again below its re-arm level (rows B1 to B6 above).
     - ``startup`` and ``startup_code0`` at -40 and 125 C, ``startup_trap``, ``startup_with_offset``, ``restart`` and ``release`` at every corner.
   * - R2
     - VREF rose from 1.19978 V at 100 C to 1.20187 V at 125 C at tt and code 16, so the box TC was 10.6 ppm/C; Q2's collector leakage took 2.2% of leg B at 125 C.
     - minor
     - Both legs at twice the current with every core resistor halved and drawn twice as wide; Rtop, R1 and Rc re-tuned; trim string regraded.
     - ``trim`` with the new row ``hot_rise`` (1.5 mV at most, 2.1 mV on the first cut): TC 4.8, 5.2 and 5.2 ppm/C and a rise of 0.81 to 1.01 mV in run S3 of the README.
   * - R3
     - The start-up detector's QA saw 2.06 V at ss_cold and 3.6 V, because its cascode gate was G.
     - serious
     - Cascodes on VREF plus a PMOS drop (row B4).
     - ``stress`` (``npn_vce``) at -40, 27 and 125 C at every corner: 0.73 V at worst.
   * - R4
     - The TC sweep and the loop ran on ideal levels in place of the shifters (``core_static.inc``), so a shifter at the wrong state went unseen; at ff_hot the bit-4 latch settled wrong once the sweep ran on the chip.
     - minor
     - ``trim`` sweeps the whole chip with the code on the TRIM pins and checks every shifter at every point; latch nodesets; ``loop`` places the chip's own shifters; ``core_static.inc`` removed.
     - ``trim`` and ``loop`` at every corner.
   * - R5
     - The phase margin was shown in normal mode only, and closing the VREF gate dumped the follower's input charge onto the node, dipping VREF to 0.843 V at ss_cold and re-arming the start-up.
     - serious
     - Always-on follower bias branch, input resting on node A, gate closed by READY 10 us after EN, gates 0.6/3 um.
     - ``test_gates`` (rows ``test_gate_departure``, ``test_gate_recovery``, ``test_gate_rearm``) at codes 0 and 16 at every corner. ``loop`` (``benches/loop.py``) settles each case in a transient and ties the chip to that point for the AC analysis, so ``loop_stability`` takes the worst of normal mode at codes 16 and 0 and the four selects at code 0: 66.5, 69.6 and 61.3 deg in run S4 of the README (``.ci/run`` on commit 136815f), node B the worst (``doc/notes_test_follower.md``).
   * - R6
     - PSRR at 1 kHz was 43.6, 42.3 and 44.9 dB; VDD reached the inputs through the pair's wells.
     - minor
     - Pair bodies on TAIL with a wider load mirror and second stage.
     - ``psrr`` and the new ``psrr_target`` (50 dB at least): 75.0, 73.3 and 76.9 dB.
   * - R7
     - ``power_sequence`` ran nine chips in one deck and ended at its time limit, so ``supply_sequence`` had no figure.
     - minor
     - One chip a deck, the latch preset swept by parameter; ``vddd_removed`` split off.
     - ``power_sequence`` over presets 0 to 9 and ``vddd_removed`` at every corner.
   * - R8
     - ``rise_without_i4`` left 0.81 mV at ss_cold against an input offset sigma near 0.43 mV.
     - minor
     - A 60 nA sink from Z while I4 is held off.
     - Rows ``rise_margin`` (2.5 mV at least) and ``rise_margin_mismatch`` (10 seeds at ss_cold); ``make startup-seeds`` in ``doc/startup_seeds.md``.
   * - R9
     - Generators typed cells that are not arrays, notes gave machine paths, and a pytest judged the logic bench's own figures.
     - minor
     - The test-path cells are edited sources, notes give commands from the project root, ``tests/test_logic.py`` removed.
     - ``make check-schematics`` compares only the three arrays with ``cells/make_arrays.py``.
   * - R10
     - ``stress`` printed the same ``npn_vce`` to ten digits at -40, 27 and 125 C, because the deck's ``.temp`` card won.
     - minor
     - ``option temp`` without a reset before each run, and a check that V_BE spreads by more than 150 mV over the sweep.
     - ``stress`` at every corner: V_BE spreads by 239 to 244 mV over -40 to 125 C in run S3.
   * - R11
     - ``supply`` passed on a dead core (0.15 uA), ``loop`` analysed a dead point at ff_hot, ``stress`` had no state check.
     - serious
     - Every bench that makes a row checks the working state as ``startup`` does.
     - Scratch runs with the core held dead print 1000 uA (``supply``), 0 deg (``loop``), 100 V (``stress``) and 1000 mV (``readout``), recorded in ``doc/failures.md``.
   * - R12
     - From a 10 us ramp the first cut stayed at zero at points inside the ranges (tt at -20 and 0 C, ff at -40 and 0 C, 3.6 V at 27 C).
     - serious
     - The revised bias and start-up (R1).
     - ``make startup-grid`` on commit 8f86689, drawn leaves extracted: 126 of 126 runs settle, at most 40.4 us (``doc/startup_grid.md``); row ``startup_inner`` at 0 and 27 C, 2.7 and 3.6 V: 35.6 us at worst in run S4.
   * - R13
     - A 0.6 V step of VDD in 1 us moved VREF by 47 to 99% and collapsed the core at ss_cold.
     - serious
     - The pair bodies on TAIL of R6.
     - ``line_step``: 1.00 to 1.10% and 3.7 to 4.3 us of recovery; ``line_step_recovery`` (100 us) binding, the 1% aim printed as a stretch row.
   * - R14
     - The VDDD monitor released at 1.048 V at ss_cold, -40 C and 3.6 V, and held only below 0.654 V at ff_hot, 125 C and 2.7 V.
     - serious
     - A monitor whose load mirrors an rhigh-defined current, with the sensing NMOS in moderate inversion. That cell still missed at the crossings of passives against transistors (0.963 V release at ss with bcs passives, 0.683 V hold at ff with wcs), so the trip now comes from matched NMOS units where the resistors enter only through a ratio and a logarithm. A keeper from a VDD-set bias holds the cell in hold while VDDD is absent, where the first form of the new cell rested on leakage.
     - ``vddd_monitor`` at VDD 2.7 and 3.6 V and -40 and 125 C at every corner, rows ``vddd_release`` (0.95 V at most), ``vddd_hold`` (0.7 V at least), ``vddd_hold_without_vddd`` (DC points with VDDD at 0 and 0.6 V) and the 20-seed ``vddd_release_mismatch`` and ``vddd_hold_mismatch``; ``make crossings`` on commit 6352d72: release 0.926 V and hold 0.727 V at the worst crossings (``doc/crossings.md``).

Review of the output as its users load it
-----------------------------------------

The signed-off chip was loaded as its users load it: the ADC samples VREF as an input channel and returns charge to it, the brown-out comparator kicks back, and the MCU's supply carries its clock. The revised design for the output (a class-AB follower whose sink follows G, a clamp on G, a start-up whose re-arm is qualified in time, the two's-complement trim pins and the parked test follower input, ``doc/notes_output_stage.md``) was reviewed before it was built, with only the requirements, the plan and that design as input. The review worked its cases by hand and on small ngspice decks of the kit's devices. It did not simulate the closed loop. The table keeps its findings and what was done with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - I4 follows the load. The replica MZ hung on G, and G moves with the load (MO from 24.3 to 8.7 uA at tt for 20 uA returned). The review put the shift of VREF under a held 20 uA at 1.1 to 1.7 mV at tt and 1.6 to 2.5 mV at ff_hot, beyond the 0.1% of the rated step.
     - serious
     - MZ copies the VGS of a diode MA whose source is on VREF and whose 1 uA comes from the bias cell, so REPL follows VREF and not G. The bench saw less than the review's estimate: with MZ on G, 20 uA held shifted VREF by 0.37 mV at tt and 0.43 mV at ff_hot, and with MA it shifts it by 0.002 mV at tt and 0.0015 mV at ff_hot.
     - ``load_step`` at ff_hot on the cut before commit 3399b2d and on 3399b2d (end of each 15 us window against the level before the steps), and the returned-current deck at tt on the same two cuts. ``load_step_recovery`` at every corner.
   * - L2
     - The re-arm delay runs on the bias cell's current. If a supply dip left the cell at zero current, RUN_N would rise in milliseconds to seconds.
     - medium
     - None in the circuit. The bias cell has its own start-up from VDD, so it restarts after any dip. Runs with VDD dipped for 10 us show it.
     - ``supply_dip`` at ss_cold with VDD at 1.2 V for 10 us: VREF within 1% 16.3 us after VDD returns, on commit 3e1de70. ``make supply-dips`` on commit f93498f: dips to 0.9, 1.2 and 1.6 V at every corner recover in 1.2 to 21.3 us (``doc/supply_dips.md``).
   * - L3
     - The clamp MCL (1/1 um) held G off VSS only below about 1 uA, while the second stage can sink hundreds of uA.
     - minor
     - MCL is 4/0.5 um. In every rated case the class-AB sink takes the current before G moves far: the lowest G is printed by ``returned_current``, ``load_step`` and ``adc_sample`` and stays at 1.90 V or above in run S8, so MCL does not conduct there. Beyond the rated load (VREF forced far above its level) G can still fall towards VSS with MCL carrying the second stage's current, which is not characterised.
     - ``g_low_v`` of those benches at every corner in run S8.
   * - L4
     - The trim span is not symmetric about the reset code. Tap 16 sits half a step (0.131%) above the mid-code output, so from pins 00000 the span is +3.93% and -4.19%.
     - minor
     - The span rows are measured about the mid-code output (``trim_span``), and the datasheet states so. The step is 0.262%.
     - ``trim_span`` at every corner.
   * - L5
     - MO's fingers were 20 um wide and MP's 32 um, above the 10 um per finger of the kit's hv MOS model.
     - minor
     - MO is 16 fingers of 10 um and MP 8 fingers of 8 um.
     - ``build/cells/out_follower.spice``.
   * - L6
     - The Miller capacitor is not 4 pF. The old plates gave 1.95 pF and the new ones 1.30 pF.
     - minor
     - The notes give 1.95 and 1.30 pF. No figure depends on the text, since the loop is measured.
     - ``loop`` at every corner.

Repairs of the chip under its users' load
-----------------------------------------

Each row gives the case that failed on the signed-off chip, the fix, and the run that fails without it. The failing cases are the new benches run on the circuits of commit 59d8e2e, unless the row names another run. Figures after the fix are from run S8 of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The output only sources. 20 uA ramped into VREF in 2 us and held 30 us lifted VREF to 1.336 V while G fell to 0.029 V, then VREF fell to 0.441 V when the current stopped and the start-up re-armed: a departure of 63.2% at tt. From VDD, a 5 pF sample took 4.2 us to settle within 146 uV.
     - serious
     - A class-AB follower: MO (160/1 um) sources, MP (64/1 um, own n-well on VREF) sinks, and a translinear loop (MB, MPD, 1 uA from the bias cell) makes MP's current rise as G falls. MO and MP work near weak inversion, and the Miller capacitor is 1.30 pF, which raises the crossover to about 400 kHz and keeps the ramp error under 1%. Supply current 50.3 uA at tt. In run S8 the departure is 0.47 to 0.84%, the step recovery 1.0 to 1.4 us, the sampling time 2.1 to 2.9 us and the margin at 100 pF 47.4 to 55.5 degrees.
     - ``returned_current`` (departure, 1% at most) and ``returned_current_rearm``, ``load_step_recovery`` (10 us at most) and ``load_step_rearm``, ``adc_sample_time`` (4 us at most) and ``adc_sample_rearm``, ``loop_stability_100p`` (45 degrees at 100 pF, with 20 uA returned among the cases), ``supply_current``, at every corner.
   * - U2
     - The start-up re-armed on any fast fall of VREF. Pulled to VSS for 0.5 us, the chip re-armed and took 14.2 us to come back within 0.1% at tt.
     - serious
     - GOOD is restored to full swing, and RUN_N is then pulled up by 120 nA from the bias cell into 0.3 pF tied to VDD, so the start-up acts only when VREF has stayed below its re-arm level for 2.2 to 3.0 us (run S8), and from the first instant of a supply ramp. Its release stays fast. Half that capacitance re-armed on a 0.5 us pull, because GOOD takes about 2 us to recover from such a dip (``doc/failures.md``).
     - ``glitch_rearm`` at every corner. ``restart`` (a pull of 10 us must still re-arm, and it prints the delay) and ``startup_trap``. ``start_release`` and ``start_rearm``, which the first cut of the delay broke.
   * - U3
     - G fell to 0.029 V under the returned current, so the amplifier had to slew it back over 2 V while VREF discharged.
     - serious
     - The class-AB sink keeps G within about 0.2 V of its level in every rated case, and MCL holds G within a threshold of VREF beyond that (row L3).
     - ``g_low_v`` of ``returned_current``, ``load_step`` and ``adc_sample``.
   * - U4
     - Supply rejection above the crossover: 36.0 dB at 100 kHz and 25.0 dB at 1 MHz at tt, because the test follower's input rested on node A and its pair's n-well on VDD coupled the supply into the core.
     - serious
     - The follower's input is parked on its own bias node outside test mode (MPK, MINE), which gave 48.5 dB at 100 kHz at tt with the old output. With the class-AB output, 1 MHz was then set by the PMOS sources on PBIAS, which no longer follows VDD there, and a 3.8 pF cap_cmim from PBIAS to VDD lifts it from 28.9 to 32.5 dB at tt. In run S8: 55.0 to 56.7 dB at 100 kHz and 32.3 to 33.1 dB at 1 MHz.
     - ``psrr_100k`` (40 dB at least) and ``psrr_1m`` (30 dB at least) at every corner. ``psrr`` also prints 10 MHz. The parking alone is in ``doc/notes_supply_rejection.md``.
   * - U5
     - Noise in the ADC's band was not printed. The chip gave 272 uVrms to 1 MHz and 297 uVrms to 10 MHz at tt, with the trim tree's pass gates third in rank.
     - medium
     - ``noise`` prints the noise to 1 MHz and 10 MHz beside the stretch row: 251 and 284 uVrms at tt in run S8, 117.0 uVrms to 100 kHz. The pass gates are 2/0.45 um; wider gates couple more VDD into the tap through their select lines. The noise to 1 MHz comes mostly from the loop's peak near its crossover.
     - ``noise`` at every corner, the stretch row ``noise_stretch`` printed.
   * - U6
     - Pins at 00000, the reset value of an MCU register, selected tap 0: VREF 1.1500 V at tt (4.17% low), 147 ppm/C.
     - serious
     - The pins are a two's-complement offset, tap = pins + 16 modulo 32: TRIM4 enters its shifter uninverted and S4 is its OUT_N. The tester writes its reads at tap 0 as pins 10000 and the trim bench checks that the shifters hold tap 0 during the reads.
     - ``reset_code`` (every pin at 0 V, VREF within 1% of 1.200 V) at every corner: 0.037, 0.357 and 0.363% in run S8; on the old top level it gives 4.17% at tt. ``tests/test_pins.py``.
   * - U7
     - From the 10 us ramp VREF peaks well above 1.26 V, and after a brown-out it overshoots by 1.1 to 1.5%, because G rests at VDD until the release.
     - minor
     - The start-up peak is not repaired: ``startup`` prints it, 1.466 to 1.510 V at worst in run S8, and the wider follower made it higher (``doc/failures.md``). The brown-out overshoot is 0.23 to 1.36% in run S8, under the aim of 5%, and is now the row ``brownout_overshoot``.
     - ``startup_peak`` in ``signoff/pending`` with its figure, ``brownout_overshoot`` at every corner.
   * - U8
     - The trim bench's sweep started from a bare operating point, which fails at ss_cold at code 15 and stopped the population's seed 40; ``vref_error_pct`` was read at the bench's temperature; the model's notes gave another collector law than its code.
     - medium
     - The sweep starts from the chip settled from its ramp, tied at the first point only; the output is judged at 27 C in normal mode; the notes state the law the code computes.
     - ``trim`` at every corner, ``tests/test_model.py``, ``doc/failures.md`` (sweep from a bare operating point).
