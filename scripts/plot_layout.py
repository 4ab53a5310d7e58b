#!/usr/bin/env python3
"""Core layout picture"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["replica", "interp", "pmirror", "nmirror"]
GAP = 20.0


def assemble(folder):
    layout = db.Layout()
    top = layout.create_cell("tintap_core")
    x = 0.0

    # Place the cells side by side, interp on top of the replica as drawn
    replica_box = None
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        if name == "interp" and replica_box is not None:
            origin = db.DVector(replica_box.left - box.left, replica_box.top - box.bottom)
        else:
            origin = db.DVector(x - box.left, -box.bottom)
            x += box.width() + GAP
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
        if name == "replica":
            replica_box = box.moved(origin)
        print(f"plot_layout: placed {name}, {box.width():.1f} x {box.height():.1f} um")
    return layout, top


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    layout, top = assemble(folder)
    gds = output.with_suffix(".gds")
    layout.write(str(gds))

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: {colours} is missing")
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 900, 700)
    gds.unlink()
    print(f"plot_layout: wrote {output}")


if __name__ == "__main__":
    main()
