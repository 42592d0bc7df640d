# Test logic through the OpenROAD flow

crivet_test_ctrl is taken from RTL to a routed GDS by the stock OpenROAD-flow-scripts for ihp-sg13g2, with no change to the flow itself. `flow/run.sh` (`make flow`, and the bench `flow` of `signoff/crivet.toml`) calls the flow's Makefile with our `flow/config.mk`, writes everything under `build/flow/`, and then reads the violation counts and times the final layout at the slow and fast corners. A build is reused when the RTL and every file in `flow/` hash to the same value as when it ran, and it is remade from scratch otherwise.

## Synthesis and floorplan

Yosys reads the SystemVerilog through read_slang. The logic maps to 31 sg13g2_dfrbpq_1 registers and about 80 gates (2435 um2 of cells after synthesis).

- The die is 125.1 by 125.1 um, sized by the flow for a core utilization of 30% and an aspect ratio of 1, with the platform's core margin of 17.5 um for the power ring.
- The core holds 23 rows of 187 sites. Placement density is 0.60.
- The pins are placed by the flow's I/O placer on Metal2 and Metal3.
- The tracks are made at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/tracks.tcl`), because the platform's own tracks miss the cells' grid. Global routing uses a layer adjustment of 0.3 (`flow/fastroute.tcl`).
- Only sg13g2_fill_1 and sg13g2_fill_2 fill the rows. Metal fill is not inserted.

## Clock tree and repair

The flow repairs timing at both extreme corners (CORNERS = slow fast, with the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty), with a hold margin of 0.1 ns and a setup margin of 0.5 ns. The tree is built with leaves of at most 8 sinks, because Liberty's fanout limit of 8 applies to clock nets too, and with buffers 100 um apart. The flow's own repair after the tree is skipped. `flow/post_cts.tcl` instead reads our SDC again with the clock propagated and then repairs, so that the port delays count from the built tree. The final layout has 9 clock buffers, 13 buffers from the repair and 129 cells in all, fillers aside.

## Constraints

The constraints are in `flow/crivet_test_ctrl.sdc`.

| Port | Constraint | Reason |
|---|---|---|
| TST_SCK | clock sck, 50 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold) | the only clock of the logic |
| TST_SDI, TST_CSB | input delay 0 to 5 ns after the falling edge of sck | the tester changes both while TST_SCK is low |
| RST_N | false path | asynchronous reset, which the tester must apply and release while TST_SCK stands still |
| test_en, sel[1:0] | output delay 0 to 10 ns | they drive the level shifters, which settle in microseconds |

TST_CSB is synchronous and asynchronous at once. It is sampled by the shift register and the break-before-make sequence, and it also clears frame_open asynchronously. Its input delay times both, the latter as recovery and removal at frame_open. Every input is driven by an sg13g2_buf_4, and every output carries 10 fF.

## Timing and violations

The bench times the final layout with OpenROAD's STA (`flow/timing.tcl`) in one session for each corner. Each session reads `6_final.odb`, the corner's Liberty, our SDC with the clock propagated and `6_final.spef` from the flow's OpenRCX extraction, and sets a derate of 0.95 early and 1.05 late on cells and nets. The bench fails when check_setup finds an unconstrained endpoint, an unclocked register or a loop. The violations are the detailed router's DRC markers and the antenna nets from the check after detailed routing.

These are the figures of `signoff sim signoff/crivet.toml flow --out build/w/flow` on commit c734c67, which took 48 s of wall time from an empty `build/flow/` with the flow on 2 cores.

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) | Row limit |
|---|---|---|---|
| Worst setup slack | 18.55 ns | 19.29 ns | 0 ns min |
| Worst hold slack | 0.314 ns | 0.103 ns | 0 ns min |
| Routing DRC violations | 0 | | |
| Antenna net violations | 0 | | |
| violations (flow_violations) | 0 | | 0 max |

The worst setup path runs from TST_CSB through the accept logic into the command register, and it has the 20 ns that the falling-edge input delay leaves. The worst hold path is between two registers of the step sequence at the fast corner.

The planted logic slip `tests/faults/enable_before_select.patch` swaps the last two steps of the sequence, so the enable is raised while the select still holds the previous node. The logic bench counts 358 failures with it and none without, and the `[[fault]]` entry runs it as `spec:logic_bench`.

## What was not checked

- The GDS was not run through the kit's KLayout DRC deck, and no LVS was run. The flow's `make lvs` fails as installed.
- The parasitics come from the flow's single OpenRCX rule set at both corners, not from rules for minimum and maximum RC.
- The typical corner was not timed, and no gate-level simulation of the routed netlist was run.
- IR drop was left to the flow's own report and not judged.
