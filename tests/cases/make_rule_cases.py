#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def new_case():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("CASE")


def tie_at(distance):
    # tap at the given distance from the far edge of the N+ square
    layout, cell = new_case()
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, ACTIV, -distance + 2 - 1, 0, -distance + 2, 2)
    box(cell, layout, PSD, -distance + 2 - 1.2, -0.2, -distance + 2 + 0.2, 2.2)
    return layout


def tie_on_diagonal(distance):
    # tap corner at the given distance from the far corner of the N+ square, along the diagonal
    layout, cell = new_case()
    corner = 2 - distance / math.sqrt(2)
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, ACTIV, corner - 1, corner - 1, corner, corner)
    box(cell, layout, PSD, corner - 1.2, corner - 1.2, corner + 0.2, corner + 0.2)
    return layout


def lines(layer, width, run, space, length=None):
    # one line of the given width and a narrow neighbour beside it, facing over the given run
    layout, cell = new_case()
    length = length or run
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    box(cell, layout, METAL[layer], 0, 0, length, width)
    box(cell, layout, METAL[layer], 0, width + space, run, width + space + narrow)
    return layout


def cases():
    made = {}

    # LU.b
    made["lub_clean"] = tie_at(10.0)
    made["lub_inside"] = tie_at(19.9)
    made["lub_outside"] = tie_at(20.1)
    made["lub_diagonal_inside"] = tie_on_diagonal(19.95)
    made["lub_diagonal_outside"] = tie_on_diagonal(20.05)
    layout, cell = new_case()
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    made["lub_no_tie"] = layout
    layout, cell = new_case()
    box(cell, layout, NWELL, -1, -1, 3, 3)
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    made["lub_in_well"] = layout

    # WIDE METAL
    made["m1_space_inside"] = lines("Metal1", 0.5, 2.0, 0.225)
    made["m1_space_outside"] = lines("Metal1", 0.5, 2.0, 0.215)
    made["m1_width_at_limit"] = lines("Metal1", 0.3, 2.0, 0.2)
    made["m1_width_above_limit"] = lines("Metal1", 0.31, 2.0, 0.2)
    made["m1_run_at_limit"] = lines("Metal1", 0.5, 1.0, 0.2, length=3.0)
    made["m1_run_above_limit"] = lines("Metal1", 0.5, 1.1, 0.2, length=3.0)
    made["m2_space_inside"] = lines("Metal2", 0.5, 2.0, 0.245)
    made["m2_space_outside"] = lines("Metal2", 0.5, 2.0, 0.235)
    made["m3_wide_inside"] = lines("Metal3", 11.0, 12.0, 0.605)
    made["m3_wide_outside"] = lines("Metal3", 11.0, 12.0, 0.595)
    made["tm2_inside"] = lines("TopMetal2", 6.0, 60.0, 5.05)
    made["tm2_outside"] = lines("TopMetal2", 6.0, 60.0, 4.95)
    return made


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "rules"
    folder.mkdir(parents=True, exist_ok=True)
    for name, layout in cases().items():
        layout.write(str(folder / f"{name}.gds"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream file")


if __name__ == "__main__":
    main()
