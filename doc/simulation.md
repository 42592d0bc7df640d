# Simulation settings

The benches run under `signoff`, which supplies the kit's models for each corner, the temperature, the seed and the cells. A few settings of our own apply to every run, each for a reason met on this kit.

## Options

`[spice] options` in `signoff/crivet.toml` is `method=gear reltol=1e-4 trtol=3 abstol=1e-13 chgtol=1e-16 rshunt=1e12`.

- Gear integration and reltol 1e-4 keep the SG13G2 MOS models out of "timestep too small".
- trtol, abstol and chgtol tighten the time step around the npn array, whose Q2 units carry about 4 nA each. Without them transients stopped at 7 to 13 us into the supply ramp (see `doc/failures.md`).
- rshunt puts 1 TOhm from every node to ground. It lets operating points of the whole chip converge while the test path is off and its nodes float, and it leaks 1 pA per volt, far below every current that a row measures.

## Devices

- Every npn13G2 carries `selft=0`. Self-heating at under 5 uW a device is below 0.1 K, and the kit's thermal node stalls transients near zero current. The xschem symbol passes only Nx, so the setting rides in the Nx value.
- MOS junction areas and perimeters are left to the kit's subcircuits, which compute as, ad, ps and pd from w and ng when they are zero (`sg13g2_moshv_mod.lib`). No cell sets them by hand.
- Each inner net of a cell carries an estimated wire load (`cap_cpara`, model `cparasitic`), sized by the expected route length, until the layout exists.

## Operating points

Operating points of the whole chip can rest at zero, so `benches/parts/nodeset.inc` steers the loop, the start-up's bias chain, the I4 gate and the shifters. A core at rest in a false state still gives figures that look good (no current, no noise, perfect supply rejection, matching reads), so every bench that makes a row checks the working state before it prints its figure: the output within 5% of the value its code should give, A - C above 50 mV, and the start-up released (RUN high) with I4 on (its gate low). A bench that finds a wrong state prints a figure far past its limit (1000 us, 1000 uA, 100 V, 1e6 uVrms, 0 deg). The operating-point benches (noise, loop) apply the check to their operating point, the transient benches to the last 10 us of every run. The test follower's own bench checks that the cell and each probed copy follow the input within 5 mV on their own supply current.

The loop bench (`benches/loop.py`) places the leaves of the chip itself (shifters, VDDD monitor, core and test path, `benches/parts/probed_chip.inc`) so that the loop can be opened at the output follower, and drives the trim, TEST_EN and select pins at the VDDD level through 1 kOhm. It runs normal mode at codes 16 and 0 and each of the four selects at code 0. With a gate closed the operating point of the whole chip does not converge from scratch, so each case first settles in a transient from the supply ramp, and every node outside the resistor network, the trim string and the npn array is then tied to its settled voltage through 100 kOhm in series with 1e12 H. The ties hold the operating point at the settled state and are open from 10 Hz up. A point with more than 10 nA in any tie is rejected, as is one that fails the working-state check, which here also covers the shifter outputs, READY and the gates. These operating points skip the direct Newton step (`option noopiter`), which the unbiased npn13G2 of the extracted array turn into a NaN (`doc/failures.md`). The trim bench sweeps temperature on the whole chip with the code on the TRIM pins, and checks every trim shifter at every point.

## Temperature inside a bench

`.temp` of the deck that signoff writes sets the corner's temperature. A `reset` reloads it, so `option temp` followed by `reset` leaves every run at the corner's temperature. The stress bench sets `option temp` before each transient without a reset, and checks that V_BE of Q1 spreads by more than 150 mV over its runs from -40 to 125 C.
