#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 900


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py OUT.png LEAF.gds [LEAF.gds ...]")
    out = Path(sys.argv[1])
    for gds in sys.argv[2:]:
        if not Path(gds).is_file():
            sys.exit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for gds in sys.argv[2:]:
        index = view.load_layout(gds, True)
        view.active_cellview_index = index
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), SIZE, SIZE)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
