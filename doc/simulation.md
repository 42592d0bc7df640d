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

Operating points of the whole chip can rest at zero, so `benches/parts/nodeset.inc` steers the loop, the start-up's bias chain, the I4 gate and the shifters. Every bench that uses an operating point (psrr, noise, offset_gain) or reads a settled chip (startup, system, readout, trim_span, trim) checks that VREF is in its working range and prints a failing figure otherwise. The loop bench does not: an `op` ahead of its AC runs changed the operating point that the AC runs found, and the check is left for the next change of that bench. The trim bench sweeps temperature on the core and test path alone at the chosen code (`benches/parts/core_static.inc`), because an operating point of the whole chip away from 27 C often lands at zero.
