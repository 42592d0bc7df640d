# Design failures

Each note gives what was seen, the cause as far as it is known, and the fix or the state it is left in. Figures are on the schematic, from `signoff sim signoff/crivet.toml BENCH --corner CORNER` unless another run is named.

## Start-up collapses at -40 C (open)

At tt and -40 C the output rises with the supply ramp, the comparator releases at about 1.05 V, and VREF overshoots to about 1.3 V because the pull-up keeps driving the follower gate G during the comparator's delay. The amplifier then pulls G far down to bring VREF back. G sinks below the cascode gates' useful range, so the comparator goes blind, and the replica Mz, whose gate is G, starves the whole bias mirror. With I4 on, VREF passes below the trap ceiling (0.70 V at ss_cold in `loop_sweep`) and the core settles at zero. The `startup` bench prints 1000 us for this case, and `startup_trap` (started from G at 0, VREF at 0.75 V, I4 on) prints 1000 us at tt and 27 C.

Three attempts are recorded:

1. Pull-up PMOS on G, comparator cascodes on G, I4 released with RUN. Passes at 27 and 125 C, collapses at -40 C as above.
2. Comparator cascodes on a VDD-derived bias near 2.2 V, a few nA of leak on the comparator output so that it defaults to "not released", no delay capacitor. The comparator then stays awake while G is low, but the loop and the start-up chatter (release, overshoot, restart) and never settle, at 27 C as well as at -40 C.
3. Attempt 1 with I4 released through a 0.5 pF capacitor discharged by a copy of a 50 nA bias, so that I4 enters about 10 us after the release. This is the circuit now in `cells/startup.sch`. It passes at 27 and 125 C and still collapses at -40 C, because the overshoot recovery alone starves the bias before I4 is on.

The cause common to all three is that the bias depends on G, and the start-up has no control over the overshoot. The next attempt should take the bias from a node that the amplifier cannot pull away (for example a minimum bias current that survives a low G), and release the pull-up before VREF reaches its final value. The rows `startup`, `startup_from_trap` and `npn_vce` stay in `signoff/pending` until then.

## npn collector-emitter voltage in the start-up comparator (open)

The start-up comparator's npn QA sees 1.64 V from collector to emitter at 3.6 V (`stress` at tt), against the 1.5 V limit. Its cascode gate is G, which the pull-up drives to VDD during start-up. A cascode gate from a fixed bias (attempt 2 above) brings it under 1.1 V but brought the chatter. The row `npn_vce` is pending.

## Transient stalls in the npn array

Transients stopped with "timestep too small" on npn13G2 instances of Q2, at 7 to 13 us into the supply ramp, when the shifters released or I4 switched. Setting `selft=0` on every npn13G2 cured the stalls at 125 C but not all of them at 27 C. The kit's self-heating network adds nothing at these powers (under 5 uW a device, below 0.1 K). The rest went away with `trtol=3 abstol=1e-13 chgtol=1e-16` in `[spice] options`. With those options `readout` gave the same figures as with reltol 5e-5, to the last digit printed (91.5636 mV read, 91.5618 mV inside). The symbol passes only Nx, so `selft=0` rides in the Nx value in the schematics.

## Operating point at rest at zero

Operating points of the whole chip (psrr, noise) converged to the zero state or failed once the start-up gained its bias chain. The nodesets in `benches/parts/nodeset.inc` now steer the bias chain and the I4 gate as well. Every operating-point bench checks that VREF is within 60 mV of 1.200 V and prints a failing figure otherwise, since an operating point at zero gives a perfect PSRR and no noise.

## Test follower input floating up with VDD

With every test gate off, the follower input SENSE floated up to within a few hundred mV of VDD through the gate area of its PMOS pair over the n-well. Selecting node B or C then dumped that charge into the core: B jumped from 0.68 to 0.94 V and the loop fell to zero (seen in the trim bench's reads at tt, code 0, B selected, and in `readout` with C selected, where node C read 0.2 mV). An NMOS in `test_follower` now holds its input at VSS while EN is low. `readout` then read A - C within 1.8 uV at tt.

## Trim span short

The first graded string gave -3.96% and +3.96% at tt (`trim_span`). The grading came from an ideal-amplifier core, and the real loop gains a little less per step. Every segment was scaled by 1.0106, which gave -4.02% and +4.02% with a largest step error of 0.003 LSB.
