# Output stage, start-up re-arm and trim pins

VREF feeds the brown-out comparator and is sampled by the ADC as an input channel, so the output must sink as well as source. We use a class-AB source follower whose sink follows G through a translinear loop, because G is the amplifier node whose level tracks the load. A standing sink large enough for a 20 uA return at ss_cold would leave MO near cut-off with its conductance, and the loop's phase margin at 100 pF, gone.

## Circuit

| Device | Size | Role |
|---|---|---|
| MO | sg13_hv NMOS 160/1 um, 16 fingers | source half, drain on VDD, about 23 uA at tt |
| MP | sg13_hv PMOS 64/1 um, 8 fingers, n-well on VREF | sink half, drain on VSS, about 6.9 uA at rest at tt |
| MB | sg13_hv NMOS 7/1 um | level shift from G to N1, copies the VGS of MO |
| MPD | sg13_hv PMOS 8/1 um, n-well on N1 | diode from N1 to P, copies the VSG of MP |
| MIB | sg13_hv NMOS 1/4 um on NBIAS | about 1 uA through MB and MPD |
| MA | sg13_hv NMOS 3.75/1 um, gate and drain on H, source on VREF | diode, H sits one VGS above VREF |
| MIH | sg13_hv PMOS 1/4 um on PBIAS | about 0.5 uA into H |
| MZ | sg13_hv NMOS 30/1 um, 3 fingers, gate on H | replica of MA at the same current density, drives RZ for I4 |
| MCL | sg13_hv NMOS 4/0.5 um, gate and drain on VREF, source on G | clamp, holds G below VREF by at most a few hundred mV more than a threshold |

The loop VGS(MO) + VSG(MP) = VGS(MB) + VSG(MPD) holds the product of the two output currents near constant, so when a returned current pulls G down, MP takes more of the current and MO less, and the output conductance stays near (I_MO + I_MP)/(n V_T). MO and MP are wide so that both work near weak inversion, where the conductance per ampere is highest. The bias of MB and MPD comes from the constant-gm cell (NBIAS), which stays up while VREF is low, so the sink never depends on the loop being up.

MCL conducts only when G falls more than a threshold below VREF. In operation G sits one VGS above VREF, so it is off. When a fast charge injection lifts VREF (a sample left at VDD), the current of the second stage flows out of VREF through MCL and G stays off VSS. The benches print the lowest G.

The replica that sets I4 no longer hangs on G. G moves with the load (by 42 mV at tt for 20 uA returned), and a replica on G moved I4 by about 3%, Q4's V_BE by up to 1.1 mV and VREF by up to 2.5 mV at ff_hot under a held load. MZ now copies the VGS of the diode MA, whose source is on VREF and whose current comes from the bias cell, so REPL follows VREF whatever the load. MA's 0.5 uA flows into VREF and returns through the output.

The wider MO lowers its VGS, which gives the second stage more headroom at 2.7 V and -40 C. With 20 uA drawn from VREF at ss_cold, MO's largest rated current, G rises to 2.218 V at most, which leaves 0.48 V on the 2.7 V supply for the second stage's PMOS load (the `load_step` deck with the highest G measured, on the circuits of commit f93498f).

The Miller capacitor of the error amplifier is cut from 2 x 30 x 21.6 um (1.95 pF) to 2 x 30 x 15.6 um (1.46 pF) of cap_cmim. With the faster buffer pole this raises the crossover from about 280 kHz to 370 kHz at tt while keeping 45 degrees at 100 pF, and the ramp error of a returned current scales with the inverse of the crossover. The read of node B in test mode sets the margin at 100 pF (47.4 degrees at ff_hot), because the test follower's input then loads the amplifier's inverting input. A cut to 1.30 pF left 45.05 degrees there.

PBIAS is held to VDD by a cap_cmim of 50 x 50 um (3.8 pF) in the bias cell. Above the loop's crossover PBIAS would no longer follow VDD, and the PMOS sources on it (the bias cell, the amplifier's tail and second-stage load) would inject the supply ripple into G.

## Start-up re-arm

The start-up's comparator output GOOD still switches on VREF in a few ns when VREF falls. A normal inverter pair restores GOOD to full swing (GOOD2), and a last stage drives RUN_N: its pull-down is immediate, and its pull-up is a 120 nA source (MPQ, 0.3/5 um on PBIAS) into 0.3 pF (CQ). RUN_N therefore reaches the next inverter's threshold, and the start-up acts, only when GOOD has stayed low for 2.2 to 3.0 us (`rearm_delay_us` of the `restart` bench in run S8, at -40 and 125 C at every corner). The release stays fast. A trapped state, or a VREF held low as the `restart` bench does for 10 us, always lasts longer than that, so it re-arms as before. A charge-sharing dip from an ADC sample lasts well under 1 us and does not reach the re-arm level at all.

With 0.15 pF a pull of VREF to VSS for 0.5 us re-armed the start-up at tt, because GOOD takes about 2 us after such a deep dip to climb back through its inverter's threshold, so CQ is 0.3 pF. A first cut starved the inverter on GOOD directly. That moved its threshold down to about 0.5 V, and at ff_hot the start-up released at 0.80 V instead of 0.97 V (`doc/failures.md`).

CQ is tied to VDD rather than VSS, so RUN_N rises with the supply ramp and the start-up acts from power-up. Tied to VSS, RUN_N started at 0 V, and RUN was high (released, I4 on) for the first microseconds of every ramp.

PBIAS comes from the constant-gm cell, which has its own start-up and restarts with VDD after any dip, so the delay exists from power-up on. The re-arm depends on that cell, and a run with the supply dipped to 0.9, 1.2 and 1.6 V shows it (`doc/supply_dips.md`).

## Trim pins

The trim pins are a two's-complement offset from the nominal tap: tap code = TRIM + 16 modulo 32. Bit 4 is no longer inverted before its shifter, and S4 is still taken from the shifter's OUT_N, so pins at 00000 and the VDDD monitor's hold both select tap 16. The tester's reads at tap 0 are written as pins 10000. Benches keep the tap code as their parameter and convert it to pins in one place.

## Test follower input

Outside test mode the test follower's input is parked away from node A, so that VDD does not couple into the core through the gate-to-well capacitance of its input pair.

## Budget at tt

| Branch | Current |
|---|---|
| MO (legs and Rtop/Rbot 17.3 uA, MP at rest, less MA's 0.5 uA) | 24 uA |
| MB and MPD | 1.0 uA |
| MA | 0.5 uA |
| MZ and its copy into Q4 | 8.2 uA |
| Error amplifier, bias cell, start-up, VDDD monitor and test follower bias | 16.6 uA |
| Total, whole chip from a transient (`supply` at tt on commit 5f68e92) | 50.3 uA |

The total is 0.3 uA above the plan's aim of 50 uA. The narrower MB (7/1 um instead of 8/1 um) raises MP's rest current and costs about 0.4 uA. With it and the 1.46 pF Miller capacitor the node B read at ff_hot keeps 47.4 degrees at 100 pF, against 45.05 degrees with 8/1 um and 1.30 pF (commit 3399b2d). The two changes were not run apart.

## Results

The rows of the rated load are in the README's results table, from run S8. The scratch runs that sized the stage, on the uncommitted trees before commit 3399b2d:

| Cut | Ramp of 20 uA in 2 us, tt / ss_cold | Phase margin at 100 pF, worst case run | Supply at tt |
|---|---|---|---|
| MO 40/1 um, MP 8/1 um, Miller 1.95 pF | 2.7% / 3.9% | | 44.9 uA |
| MO 160/1 um, MP 32/1 um, Miller 1.95 pF | 1.11% / 1.48% | 56 to 57 degrees, normal mode | 48.2 uA |
| the same, Miller 1.30 pF | 0.81% / 1.12% | 45 to 46 degrees, normal mode | 48.2 uA |
| MP 64/1 um, MB 8/1 um, Miller 1.30 pF | 0.63% / 0.82% | 51 to 52 degrees, normal mode | 49.7 uA |
