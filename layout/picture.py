# ----------------------------------------------------------------------------
# picture.py : generates the PNG of the drawn cells
# ----------------------------------------------------------------------------
"""Generates doc/layout_core.png: the drawn cells side by side, each named
below it, in the kit's layer colours.

    python3 layout/picture.py OUT.png CELL.gds [CELL.gds ...]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP       = 6.0           # um between cells
TEXT      = (999, 0)      # layer of the cell names, which the kit does not use
WIDTH     = 1600          # pixels
HEIGHT    = 700
SIZE_CAP  = 200_000       # bytes


def combine(paths):
    """One layout holding each GDS's top cell, left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn")
    text = layout.layer(*TEXT)
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        tops = list(part.each_top_cell())
        if len(tops) != 1:
            raise SystemExit(f"picture: {path} has {len(tops)} top cells")
        source = part.cell(tops[0])
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        name = db.DText(source.name, db.DTrans(x + box.width() / 2, -2.0))
        name.halign = db.HAlign.HAlignCenter
        name.valign = db.VAlign.VAlignTop
        name.size = 3.0
        top.shapes(text).insert(name)
        x += box.width() + GAP
    return layout, top


def render(layout, top, out):
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.cellview(index).cell = top
    if not LAYER_PROPERTIES.exists():
        raise SystemExit(f"picture: no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.add_missing_layers()
    for node in view.each_layer():
        if node.source_layer == TEXT[0] and node.source_datatype == TEXT[1]:
            node.frame_color = node.fill_color = 0x000000
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), WIDTH, HEIGHT)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 layout/picture.py OUT.png CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    out, paths = Path(argv[0]), [Path(p) for p in argv[1:]]
    for path in paths:
        if not path.exists():
            print(f"picture: {path} is missing", file=sys.stderr)
            return 2
    layout, top = combine(paths)
    render(layout, top, out)
    size = out.stat().st_size
    if size > SIZE_CAP:
        print(f"picture: {out} is {size} bytes, above {SIZE_CAP}", file=sys.stderr)
        return 1
    print(f"picture: wrote {out}, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
