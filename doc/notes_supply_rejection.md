# Supply rejection above the loop's crossover

The reference loop crosses over near 250 kHz, so above a few tens of kHz the supply rejection is set by the paths that carry VDD into VREF directly, not by the loop gain. This note records which devices those are at tt, after the test follower's input was parked away from node A, and what could be done about each.

## Test follower parked

The test follower is off in normal mode, but until now its input rested on node A through MIN. The pair's n-wells sit on VDD, so VDD drove a current through the gate-to-well capacitance into node A, and the amplifier multiplied it by about ten. The follower now parks IN on its own bias node NBL while TEST_EN is low, and the rest path to node A is opened (notes *Test follower*, section *Input and bias in test mode*).

`signoff sim signoff/crivet.toml psrr --corner tt`, whole chip, code 16, 1 V on VDD behind the board's 2 Ohm (trim mux at w 1u in both runs):

| Frequency | Input on node A | Input parked |
|---|---|---|
| 1 kHz | 75.1 dB | 90.4 dB |
| 10 kHz | 55.2 dB | 77.4 dB |
| 100 kHz | 36.0 dB | 48.5 dB |
| 1 MHz | 25.0 dB | 24.4 dB |
| 10 MHz | 31.9 dB | 31.9 dB |

The aim of 40 dB at 100 kHz was missed with the input on node A and is met with it parked. At 1 MHz nothing changed, because other paths set it there. Parking IN on VSS instead of NBL gave the same rejection, but it added about 9 mV to the VREF departure when TEST_EN rises, because the pair's charge was then drawn from node A (test_gates at tt, code 0, node A: 11.0 mV against 3.3 mV with NBL).

## Method

Every VDD terminal of every device in the chip's netlist (the extracted leaves included) was given its own net, joined to VDD through a 0 V source. One AC run per group of terminals puts 1 V on that group alone. The runs are linear about the same operating point, so their complex sum equals the response to VDD as a whole, which we checked at every frequency (within 0.1 dB). A single group's figure is only meaningful together with the groups whose currents cancel it. The PMOS sources that share PBIAS cancel to first order when VDD moves as one, so they are grouped together. The scratch decks are in `build/w/ana/` and are not part of the benches.

## Paths at tt, input parked

Response at VREF for 1 V on each group, in dB (trim mux at w 1u):

| Path | 1 kHz | 10 kHz | 100 kHz | 300 kHz | 1 MHz | 3 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|
| Whole chip | -90.4 | -77.4 | -48.5 | -31.4 | -24.4 | -26.8 | -31.9 |
| PMOS sources on PBIAS (bias cell MP1 and MP2, amplifier tail and second-stage load, start-up, follower bias, PBIAS wiring) | -91.1 | -71.0 | -45.2 | -29.6 | -24.5 | -27.8 | -33.1 |
| Mo drain | -82.1 | -72.1 | -52.6 | -44.1 | -43.1 | -47.4 | -50.8 |
| Level shifters, through the gates of the trim mux | -94.9 | -74.9 | -55.3 | -49.1 | -54.1 | -60.3 | -62.9 |
| Amplifier wiring to VDD (extracted) | -133.3 | -102.2 | -62.9 | -46.8 | -43.3 | -48.4 | -55.6 |
| I4 mirror (MPR, MP4, MPS) | -79.7 | -79.6 | -78.6 | -73.4 | -66.0 | -60.5 | -56.4 |
| Test path (decoder and transmission-gate wells) | -122.9 | -102.9 | -83.3 | -77.1 | -82.7 | -91.1 | -96.8 |

Above 30 kHz the PMOS sources on PBIAS set the rejection, within 3 dB of the whole chip at 100 kHz and within 0.1 dB at 1 MHz. PBIAS is the gate of the bias cell's PMOS diode MP1, and it follows VDD only as far as the diode's conductance outweighs the capacitance from PBIAS to VSS. Above that the tail MT and the second-stage load MP of the amplifier see VDD as gate-source drive, and MP's current goes straight into G, which the loop no longer corrects. The next paths sit 19 dB lower at 1 MHz: the drain of Mo, and the extracted wiring of the amplifier to VDD (27 fF on the tail, 30 fF on PBIAS, 2.5 fF on G). The two halves of the I4 mirror give -24 dB each alone and cancel to -66 dB or less up to 1 MHz.

The four transmission gates' PMOS n-wells on VDD and the decoder outputs that hold G_N at VDD add at most -83 dB, 35 dB below the whole chip at 100 kHz, so the gates were left as they are. A gate without its PMOS would remove even that, but the VREF gate would then pass 1.2 V through an NMOS alone at 2.7 V, which was not checked.

## Trim mux width

The trim mux's pass gates rank third in the output noise (8% of the power to 100 kHz). A wider gate has more gate capacitance from its select line, and the on gates' select lines are at VDD through the level shifters, so the widening moves the level-shifter path up by the width ratio:

| Switch width | PSRR 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | Noise to 100 kHz | to 1 MHz | to 10 MHz |
|---|---|---|---|---|---|---|---|---|
| 1 um | 90.4 dB | 77.4 dB | 48.5 dB | 24.4 dB | 31.9 dB | 118.7 uVrms | 271.7 uVrms | 295.5 uVrms |
| 2 um | 88.3 dB | 71.2 dB | 47.8 dB | 24.6 dB | 32.0 dB | 116.3 uVrms | 268.6 uVrms | 292.6 uVrms |
| 4 um | 83.9 dB | 64.8 dB | 45.0 dB | 24.9 dB | 32.3 dB | 115.2 uVrms | 267.1 uVrms | 291.1 uVrms |

The drain junctions of the wider switches on the taps do not move the trimmed output. `signoff sim signoff/crivet.toml trim_span --corner ff_hot` (27 C) gave a mid-code output of 1.1947 V, -4.0614% and +4.1033% at 1 um and 1.1947 V, -4.0614% and +4.1032% at 2 um. Scratch copies of the same decks with the temperature set to 125 C gave 1.192987 V, -5.4482% and +5.5003% at 1 um, and 1.1929875 V, -5.4481% and +5.5003% at 2 um, with the largest step error 0.0106 and 0.0109 LSB.

We kept 2 um. It halves the mux's share of the noise for 2 dB at 1 kHz and 0.7 dB at 100 kHz, while 4 um buys 1 uVrms more for another 4.4 dB at 1 kHz.

## Noise in the ADC's band

`benches/noise.sp` integrates 10 Hz to 100 kHz, 100 kHz to 1 MHz and 1 to 10 MHz in three runs and adds them in power. Most of the noise above 100 kHz comes from a peak near the crossover. Shares of the output noise power at tt, from the device spectra of the same runs (trim mux at w 1u):

| Band | Total | Error amplifier | Core resistors | Bias cell | Trim mux | npn array |
|---|---|---|---|---|---|---|
| 10 Hz to 100 kHz | 118.7 uVrms | 51% | 34% | 3% | 8% | 8% |
| 100 kHz to 1 MHz | 244.8 uVrms | 33% | 17% | 44% | 4% | 4% |
| 1 to 10 MHz | 116.6 uVrms | 33% | 1% | 64% | 1% | 0.3% |

The bias cell's own noise (MP1, RS, MN1, MP2) reaches VREF above 100 kHz by the same path as the supply, through PBIAS and the amplifier's PMOS sources. The rppd resistors make noise in `.noise`: a 99.0 kOhm rppd alone gave 40.51 nV/sqrt(Hz) against 40.5 for 4kTR at 27 C, and the extracted core resistors carry 34% of the noise to 100 kHz above.

## Candidate fixes

The first is now in the design, with 50 x 50 um (3.8 pF) to hold the 30 dB aim at 1 MHz beside the class-AB output (`doc/notes_output_stage.md`); run S8 of the README gives 55.0 to 56.7 dB at 100 kHz and 32.3 to 33.1 dB at 1 MHz. The others were not tried.

- A capacitor from PBIAS to VDD, so that PBIAS follows VDD above the diode's corner. A scratch copy with a 36 x 36 um cap_cmim (about 2 pF) from PBIAS to VDD in the bias cell gave 90.4, 77.5, 52.2, 32.9 and 37.7 dB at 1 kHz, 10 kHz, 100 kHz, 1 MHz and 10 MHz, against 90.4, 77.4, 48.5, 24.4 and 31.9 dB without it (psrr deck at tt, trim mux at w 1u). That meets the aim of 30 dB at 1 MHz. It should also lower the bias cell's noise above 100 kHz, which was not simulated. The bias cell's start-up and stability with the capacitor were not checked.
- The class-AB output moves the Mo drain path. A cascode on Mo's drain or a separate filtered drain supply would remove it, at the cost of headroom at 2.7 V.
- Routing the amplifier's tail and PBIAS away from VDD, or shielding them with VSS, removes the wiring path (-43 dB at 1 MHz).
- The trim mux's gate coupling could only be lowered by quieter select levels, for example select lines that sit at an internal regulated level rather than VDD. It sets the rejection at 1 kHz with 4 um switches.

## Not run

The tables above are at tt only, on the circuit before the class-AB output. The psrr bench at every corner and the noise bench at tt on the final circuit are in run S8.
