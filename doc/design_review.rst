Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the plan. Each fault below came with a failing case worked by hand on the kit's model cards. The table keeps the fault, its severity, the fix taken and the run that covers it. A second reading of the plan added the last two rows. Figures quoted here are at tt from the run named, on the schematic.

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
     - The start-up pulls the follower gate up, holds I4 off until VREF passes a comparator threshold of 1.00 to 1.05 V (release) with about 0.1 V of hysteresis, and then lets I4 in over about 10 us.
     - ``loop_sweep`` (loop open at the follower gate) records the highest VREF where B sits above the tap with I4 on: 0.53 V at tt, 0.70 V at ss_cold, 0.27 V at ff_hot, all below the release. ``startup`` at -40 and 125 C. The run from the trapped state (.ic on G, VREF and Z) is not written yet and is listed as pending. The tt start-up at -40 C still collapses, see ``doc/failures.md``.
   * - 2
     - With VDDD absent every level shifter powers up by mismatch, two test gates can close together and the trim code is random.
     - serious
     - The VDDD monitor holds every shifter at test off and code 16. The select is decoded in the VDD domain behind the enable, so one gate at most can conduct.
     - ``benches/test_logic_path.sp`` (VDD ramp with VDDD at 0, no gate on, every shifter held). ``power_sequence`` holds the cases with each latch preset wrong and with VDDD removed while VREF is selected. It does not run to the end yet and is listed as pending.
   * - 3
     - A PTAT trim turns a constant amplifier offset into slope, 2.8 ppm/C per mV at VREF, which the corner rows cannot see.
     - serious
     - The input pair is 4 x 80/5 um per side (1600 um2, the same area as the planned 80/20 um in four fingers) for about 0.19 mV of offset sigma, by hand estimate.
     - The 50-seed ``mismatch`` row. The 50-seed trimmed TC run and the model's trimmed population come with the model and are pending.
   * - 4
     - NF and TNF of the kit were left out of delta-V_BE, which moves VREF by 8.7 mV in the model and the die temperature by 5.7 K.
     - serious
     - The tester procedure takes NF(T) = 1.018 (1 + 1.5e-4 (T - 300.15 K)) from the kit's npn13G2 card, and reads the offset as B - A.
     - ``tests/test_tester.py`` (91.25 mV gives 27 C within 0.5 K). ``readout`` reads A - C = 91.56 mV through ATEST at tt, 27 C. The model agreement row is pending.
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
     - ``trim`` reports TC at each corner. The model's node equations come with the model and are pending.
   * - 9
     - rppd contact heads in a trim segment cost about 1 ppm/C for every code away from the centre at 2 um width.
     - minor
     - Segments are 18.5 um wide, so the heads are under 5% of the smallest segment.
     - TC of the extracted core at codes 0, 16 and 31 comes with the drawn core and is pending.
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
