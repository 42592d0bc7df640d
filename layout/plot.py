#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200
GAP_UM = 20.0


# The leaves are placed side by side for the picture only; the core is not assembled in layout.
def tiled(paths):
    layout = db.Layout()
    tops = []
    for path in paths:
        if not Path(path).is_file():
            sys.exit(f"{path}: no such file")
        layout.read(str(path))
        name = Path(path).stem
        top = layout.cell(name)
        if top is None:
            sys.exit(f"{path}: no cell named {name}")
        tops.append(top)
    picture = layout.create_cell("leaves")
    x = 0.0
    for top in tops:
        box = top.dbbox()
        picture.insert(db.DCellInstArray(top.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout, picture


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py OUT.png LEAF.gds [LEAF.gds ...]")
    out = Path(sys.argv[1])
    layout, picture = tiled(sys.argv[2:])
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "leaves.gds"
        layout.write(str(gds))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        box = picture.dbbox()
        height = max(200, int(WIDTH * box.height() / box.width()) + 40)
        view.save_image(str(out), WIDTH, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
