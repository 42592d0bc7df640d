#!/usr/bin/env python3
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


# Magic writes its rppd cells without EXTBlock, which the kit needs to see a resistor there. The kit's own
# PCell draws it over the pSD of the heads and the salicide block of the body, and so does this.
def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    target = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        cover = db.Region()
        for layer in (PSD, SALBLOCK):
            index = layout.find_layer(*layer)
            if index is not None:
                cover += db.Region(cell.shapes(index))
        cover.merge()
        if cover.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no pSD or salicide block")
        cell.shapes(target).clear()
        cell.shapes(target).insert(cover)
        marked += 1
    layout.write(path)
    print(f"{path}: EXTBlock drawn in {marked} resistor cells")


if __name__ == "__main__":
    main()
