# Layout of the core leaves

Four leaves of the core are drawn in Magic, each by one Tcl script under `layout/` that takes its sizes from the leaf's xschem netlist (the npn placement from the plan in `cells/make_arrays.py`). `make layout` writes `build/layout/LEAF.gds`, and `make rules` runs our own LU.b and wide-metal checks on each. The other leaves of the core (trim mux, start-up, bias, output follower) and the level above them are not drawn, so the wiring between leaves is still an estimate and nothing above the leaves is extracted.

![The four drawn leaves side by side, from left: npn_array, trim_string, core_res, error_amp](layout.png)

The picture is made by `make layout-png` (`layout/plot.py`), which places the leaves side by side for the picture only.

## Placement and matching

- **npn_array.** The kit's own npn13G2 cell from sg13g2_pr.gds, read into Magic after `gds readonly true`, at an 8 um pitch on the 20 x 20 plan of `make_arrays.py`: Q1, Q2 and Q4 mirrored about both centre lines inside a full ring of dummies. Each unit is diode connected by a Metal1 bar from base to collector. Every row has its emitter rail on Metal2 and three Metal3 tracks (A, C, Z) that end on Metal4 trunks at the right. The units' own p+ rings carry no contact, so a contacted substrate ring under the VSS trunk ties the substrate.
- **core_res.** Every resistor is cut into rppd segments of about 60 um in series, all in one row. Half of each resistor's segments are spread evenly over the left half of the row, the odd ones go to the middle and the right half mirrors the left, so Rtop, Rbot, Ra, Rb, R1 and Rc share one centroid. A dummy stands at each end. Every extra segment adds a pair of contact heads, so each segment is drawn 0.27 um short for every extra pair, and the drawn resistor keeps the schematic's value. The chains are linked on Metal3 tracks above and below the row. The feed-forward capacitor is two cap_cmim of 30 x 21.6 um, because Magic draws none larger than 30 um a side.
- **trim_string.** The 32 graded segments in one column, in order from T0 to TOP, joined head to head on Metal1, with a dummy at each end tied to VSS. Every tap is labelled on the Metal2 of its head.
- **error_amp.** The input pair in two rows in common centroid (A B B A over B A A B) in one well on TAIL, the pair's body, with a tap ring and a tap strip between the rows. The NMOS mirror is split into four halves, A B B A, with a substrate tie strip under the row. The nulling resistor is folded into series segments of at most 30 um, and the Miller capacitor is two cap_cmim of 30 x 21.6 um. One Metal4 trunk a net runs down the right side.

Magic writes rppd without the EXTBlock layer that the kit needs to see a resistor, so `layout/extblock.py` draws it over the pSD and salicide block of every Magic rppd cell, as the kit's own PCell does.

## What was checked

The figures below are from `signoff run signoff/crivet_core.toml` and `make rules` on commit 18b2ce9. The same run gave `core_function` 0.0048% at tt (the core alone at code 16 from a 10 us ramp, untrimmed) and caught the planted layout slip (one Q1 unit on Q2's track) by LVS.

| Leaf | Area | Wiring capacitance | DRC | LVS | LU.b | Wide-metal spacing |
|---|---|---|---|---|---|---|
| npn_array | 27,893 um2 | 1,499 fF | no violation | 400 devices, 4 ports | 0 | 0 |
| trim_string | 11,006 um2 | 957 fF | no violation | 32 devices, 34 ports | 0 | 0 |
| core_res | 53,687 um2 | 1,981 fF | no violation | 8 devices, 7 ports | 0 | 0 |
| error_amp | 43,462 um2 | 1,216 fF | no violation | 16 devices, 7 ports | 0 | 0 |

DRC is the kit's KLayout deck through signoff, antenna and density rules aside. LVS is Magic's extraction against the schematic through netgen, also through signoff. The extraction is capacitance only. In `signoff/crivet.toml` the four leaves carry their layouts with `parasitics = "c"`, and the levels above them (`crivet_core`, `test_path`, `crivet`) are not listed, because a listed parent hides its children's layouts. The decks take those levels from `build/cells/all.spice` and the trim bench from `netlist/`, so every whole-chip bench simulates the drawn leaves extracted. Magic's npn13G2 devices come out with the kit's default self-heating (`selft=1`), which the schematic turns off, and with it whole-chip start-up transients stalled at ss_cold (one run at 0 C and 2.7 V made no progress in 15 minutes, and finished in 58 s with `selft=0`). `make pex` therefore takes signoff's extraction of the npn array and turns self-heating off on its 400 devices (`layout/selft_off.py`), and `signoff/crivet.toml` names that file as the array's extraction. `signoff/crivet_core.toml` keeps signoff's own extraction, self-heating on, for its one bench.

Our own LU.b check is stricter than the kit's deck, which flags only an N+ area that no sized tie touches at all: ours flags any part beyond 20 um. It found the lower half of the widened NMOS row of the amplifier beyond 20 um of the ring, which the kit's deck passed, and a tie strip under the row mends it.

Not checked: the antenna and density rules, the layout of the leaves that are not drawn, and the routing between leaves.
