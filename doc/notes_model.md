# Python model of the core

The model (`model/core.py`) computes VREF(T) of the core for every trim code from the node equations of the Kuijk core, with V_BE of each leg written over the silicon bandgap. Its parameters come from the simulations that the bench `model` (`benches/model_bench.py`) makes at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn leaves are extracted.

## Equations

The silicon bandgap is V_G(T) = 1.20595 - 2.7325e-4 T above 300 K and 1.1785 - 9.025e-5 T - 3.05e-7 T^2 below. The two meet in value and slope at 300 K, and at or above 300 K the extrapolated bandgap V_G(T) - T V_G'(T) is 1.20595 V.

V_BE follows Tsividis, "Accurate Analysis of Temperature Effects in I_C-V_BE Characteristics with Application to Bandgap Reference Sources" (section II), with the emission coefficient dividing V_BE alone, I_C = C T^eta exp((V_BE/n(T) - V_G(T) - dV_G) / V_T), which gives

V_BE(T) = n(T) [V_G(T) + dV_G + (T/Tr)(V_BE(Tr)/n(Tr) - V_G(Tr) - dV_G) - eta V_T ln(T/Tr) + V_T ln(I_C(T)/I_C(Tr))]

with n(T) = NF (1 + TNF (T - Tnom)), NF = 1.018 and TNF = 1.5e-4 at Tnom = Tr = 300.15 K. The collector current is the leg current a unit less a collector-substrate leakage that follows T^3 exp(-V_G0/V_T), with V_G0 the extrapolated bandgap. With a linear bandgap and n = 1 the expression is the classic V_G0 (1 - T/Tr) + V_BE(Tr) T/Tr - eta V_T ln(T/Tr) + V_T ln(I_C/I_C(Tr)), which a test checks.

This is the form of the kit's VBIC card, where I_C = IS(T) exp(V_BE/(n(T) V_T)) and IS(T) follows (T^XIS exp(-EA (1 - T/Tnom)/V_T))^(1/NF), so eta stands for XIS/NF and V_G + dV_G for EA/NF. The fitted values are not the card's (eta near 1.52 against XIS/NF = 2.26). The model keeps the silicon bandgap with its curvature below 300 K where the card has a constant EA, and we have not separated what else the fit takes up. We also fitted the other reading, with n(T) under the whole of V_BE - V_G - dV_G, on the same sweeps of the model bench at tt (commit 2a84f50). At the fitted values the two laws differ by up to 6 mV at -40 C and 8 mV at 125 C, and the refit absorbs most of that (eta 1.96, dV_G -180 mV), but it follows the transistors less closely:

| Law | V_BE fit error | agreement_mv | At code 0 |
|---|---|---|---|
| V_BE/n(T) in the exponent (the model) | 0.217 mV | 0.172 mV | 0.332 mV |
| (V_BE - V_G - dV_G)/n(T) in the exponent | 0.227 mV | 0.184 mV | 0.346 mV |

The node equations are solved at each temperature for X, A, B, C and Z:

- Q1 (32 units) carries (V_X - V_A)/(Ra + R_string), and Q2 (256 units) carries (V_B - V_C)/R1.
- Q4 (16 units) carries I4 + (V_B - V_Z)/Rc.
- The current through Rb equals the currents through R1 and Rc.
- The tap, V_A + f(code) (V_TOP - V_A), equals V_B plus the amplifier's offset.
- VREF = V_X + Rtop (V_X/Rbot + I_Q1 + I_Rb).
- I4 follows VREF through the replica: I4 = I4_0(T) (1 + (VREF - VREF_0(T))/V_REPL(T)), with I4_0 and V_REPL from the bias block at the fitted sweep's VREF_0.

The trim code is the one whose VREF at 27 C is nearest to 1.200 V. The TC is the box TC from -40 to 125 C at that code, and the noise is the `.noise` spectrum of the core at the corner's temperature, integrated from 10 Hz to 100 kHz.

## What is fitted from which simulation

The sweeps and the fit are in `benches/model_fit.py`, which the model bench and the trim bench share.

| Parameter | Simulation |
|---|---|
| Rtop, Rbot, Ra, Rb, R1 at each temperature | `core_res` alone, its ports held at the core sweep's node voltages (sources that follow temperature) |
| Rc | the same, with Z driven 50 mV below B, because the core puts only a few mV across Rc |
| R_string and the 32 tap fractions | `trim_string` alone between the core's V_TOP and V_A |
| amplifier offset | `error_amp` alone, INP at the core's tap voltage, PBIAS at the core's own, and OUT returned to INN around the core's G |
| I4 and V_REPL | `out_follower` and `bias_mirror` together, G and VREF at the core's own, I4 released, Z held at the core's V_Z |
| eta, dV_G, V_BE(Tr), leakage of Q1 and of Q2 | least squares over the core's DC temperature sweep at code 16 (-40 to 125 C in 1 K steps), leg currents from the node voltages and the resistors above |
| V_BE(Tr) of Q4 | least squares of V_Z over the same sweep, with Q1's eta and dV_G and I4 from the bias block |

Each leg has its own eta and dV_G. A single unit law for Q1 and Q2 left 0.5 mV in delta-V_BE at 27 C, and the PTAT gain of about 6 made that 3 mV at the output. The kit's npn13G2 is a SiGe HBT whose VBIC card has a constant activation energy instead of the silicon bandgap, so dV_G comes out near -145 mV and absorbs the narrowed bandgap of the SiGe base. Without it the fit has no constant term and cannot follow V_BE with the bandgap fixed.

I4 was first held at its value in the code-16 sweep. The replica sets it from VREF, so it moves by about 4% from code 16 to either end of the span, and the model then departed by 1.26 mV at code 0 (`doc/failures.md`). The model bench compares the model with the transistors at the model's own code and also at code 0, where the tester solves it.

The bench writes the fitted model to `model.json` in its run folder, which the tester's command line loads.

## Figures

The model bench at each corner in run S6 of the README, drawn leaves extracted, the other leaves schematic:

| Corner | Code | agreement_mv | At code 0 | eta (Q1 / Q2) | dV_G (Q1) | I4 at 27 C | TC model / sim | Noise model / sim |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 0.172 mV (at -40 C) | 0.332 mV | 1.523 / 1.567 | -145.0 mV | 4.132 uA | 5.78 / 5.13 ppm/C | 118.7 / 118.7 uVrms |
| ss_cold | 14 | 0.169 mV (at -40 C) | 0.281 mV | 1.524 / 1.567 | -145.0 mV | 3.765 uA | 5.68 / 5.40 ppm/C | 105.4 / 105.4 uVrms |
| ff_hot | 17 | 0.176 mV (at -40 C) | 0.454 mV | 1.522 / 1.566 | -145.0 mV | 4.584 uA | 5.25 / 5.00 ppm/C | 135.0 / 135.0 uVrms |

The row `model_agreement` (0.5 mV at every corner) holds. Q4's own V_BE(Tr) comes out 0.012 mV above Q1's law at every corner. The amplifier's offset in the block was -0.005 mV at 27 C at tt. The row `trim_headroom` (4 codes at least) gives 15, 14 and 14 codes, and a slip that draws R1 8.4% long takes it to 0 to 2 codes (`tests/faults/r1_length.patch`, `signoff run signoff/crivet.toml --only faults` on commit 3519bd3).

## Fit to one die

A block deck draws its mismatch anew, so a die's own resistors and offset cannot come from block simulations. For the population, `benches/trim.py --population` sweeps the whole chip at code 16 with a copy of `crivet_core` that has 0 V probes at the five ports of `core_res` and at the output of the I4 mirror. The probes draw no mismatch, so the die keeps its draws. The resistors follow from the probe currents, the taps and the offset from the node voltages, and I4 and V_REPL from the probe and the replica's source. B - Z passes through zero near 10 C, so Rc is taken as one ratio to R1, fitted over the sweep. The devices are fitted as above.

That model then predicts the die's output and TC at the code the tester chose (`doc/population.md`).
