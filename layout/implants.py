# ----------------------------------------------------------------------------
# implants.py : rhigh's nSD and EXTBlock added to a Magic GDS
# ----------------------------------------------------------------------------
"""Magic's IHP output writes rhigh without nSD (7/0) and EXTBlock (111/0),
so the kit's decks and Magic's own GDS reader see no resistor there.

Each resistor is its body on PolyRes (128/0) with the GatPoly heads that
touch it. Both layers are added as that shape grown by 0.18 um (Rhi.c,
Rhi.e). The pSD that Magic wrote over a resistor must already be the same
shape (Rhi.b); the script fails otherwise and leaves the file as it was.
A GDS without PolyRes is left untouched.

    python3 layout/implants.py CELL.gds
"""

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
GROW     = 0.18           # um, Rhi.c and Rhi.e


class ImplantError(ValueError):
    """A GDS whose resistors cannot be marked."""


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def mark(layout, top):
    """Adds nSD and EXTBlock over every rhigh of the top cell; returns the count."""
    polyres = region(layout, top, POLYRES)
    if polyres.is_empty():
        return 0
    body = (polyres + region(layout, top, GATPOLY).interacting(polyres)).merged()
    grown = body.sized(round(GROW / layout.dbu))
    psd = region(layout, top, PSD).interacting(grown)
    if not (psd ^ grown).is_empty():
        raise ImplantError("pSD over the resistors is not the resistor grown by "
                           f"{GROW} um; its nSD could not be identical (Rhi.b)")
    for layer in (NSD, EXTBLOCK):
        if not region(layout, top, layer).is_empty():
            raise ImplantError(f"layer {layer[0]}/{layer[1]} is already drawn")
        top.shapes(layout.layer(*layer)).insert(grown)
    return grown.count()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 layout/implants.py CELL.gds", file=sys.stderr)
        return 2
    path = argv[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"implants: cannot read {path}: {error}", file=sys.stderr)
        return 2
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        print(f"implants: {path} has {len(tops)} top cells", file=sys.stderr)
        return 2
    try:
        count = mark(layout, layout.cell(tops[0]))
    except ImplantError as error:
        print(f"implants: {path}: {error}", file=sys.stderr)
        return 1
    if count:
        layout.write(path)
    print(f"implants: {path}: nSD and EXTBlock over {count} rhigh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
