#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS OF SG13G2
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LIMITS, um
TIE_REACH = 20.0
# (layer, wider than, run above, space)
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_SPACING += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_SPACING += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_SPACING += [("TopMetal2", 5.0, 50.0, 5.0)]

DISK_POINTS = 256


class RuleError(RuntimeError):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius_dbu):
    # The polygon is inscribed in the circle, so a point it reaches is within the radius (at most 1.5 nm short at
    # 20 um, under the 5 nm grid).
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / DISK_POINTS))) for k in range(DISK_POINTS)]
    return db.Polygon(points)


# LU.b
def latchup_ties(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(disk(TIE_REACH / dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = n_active - reach
    far.merge()
    return [polygon for polygon in far.each()], dbu


# WIDE-METAL SPACING
def wide_metal_spacing(layout, top):
    dbu = layout.dbu
    found = []
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        wide &= metal
        if wide.is_empty():
            continue
        # Without shielding, a space is also measured through a shape in between. That only adds a marker where the
        # shape in between already breaks the rule.
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False, min_projection=round(run / dbu) + 1)
        markers = pairs.polygons(1)
        markers.merge()
        for marker in markers.each():
            found.append((name, width, run, space, marker.bbox()))
    return found, dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--list", action="store_true", help="print each violation")
    arguments = parser.parse_args(argv)
    try:
        layout, top = load(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    far, dbu = latchup_ties(layout, top)
    spacing, _ = wide_metal_spacing(layout, top)
    print(f"{top.name}: lub_violations = {len(far)}")
    print(f"{top.name}: wide_metal_violations = {len(spacing)}")
    if arguments.list:
        for polygon in far:
            box = polygon.bbox()
            print(f"  LU.b: N+ active beyond {TIE_REACH:g} um of a tie, "
                  f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        for name, width, run, space, marker in spacing:
            print(f"  {name} wider than {width:g} um over a run above {run:g} um closer than {space:g} um, "
                  f"({marker.left * dbu:.3f}, {marker.bottom * dbu:.3f}) to ({marker.right * dbu:.3f}, {marker.top * dbu:.3f})")
    return 1 if far or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
