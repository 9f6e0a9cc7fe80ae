# ----------------------------------------------------------------------------
# implants.py : resistor implants added to a Magic GDS
# ----------------------------------------------------------------------------
"""Magic's IHP output writes rhigh without nSD (7/0) and both rhigh and
rppd without EXTBlock (111/0), so the kit's decks and Magic's own GDS reader
see no resistor there.

Each resistor is its body on PolyRes (128/0) with the GatPoly heads that
touch it. The GDS cannot tell rhigh from rppd, so the layout script lists
each resistor's model and instance box in CELL.resistors, one
'model x1 y1 x2 y2' (um) a line. EXTBlock, and nSD for rhigh, are added as
the body grown by 0.18 um (Rhi.c, Rhi.e, Rppd.d). The pSD that Magic wrote
over a resistor must already be the same shape (Rhi.b); the script fails
otherwise, and on a body in no listed box or a box with no body, and leaves
the file as it was. A GDS without PolyRes is left untouched.

    python3 layout/implants.py CELL.gds [CELL.resistors]
"""

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
GROW     = 0.18           # um, Rhi.c, Rhi.e and Rppd.d
ADDED    = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


class ImplantError(ValueError):
    """A GDS whose resistors cannot be marked."""


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def read_list(text):
    """[(model, db.DBox)] from the lines of a CELL.resistors file."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 5 or words[0] not in ADDED:
                raise ValueError
            x1, y1, x2, y2 = map(float, words[1:])
        except ValueError:
            raise ImplantError(f"resistor list line {number} is garbled: {line!r}") from None
        found.append((words[0], db.DBox(x1, y1, x2, y2)))
    return found


def mark(layout, top, resistors=None):
    """Adds EXTBlock, and nSD over rhigh, to every resistor of the top cell; returns {model: count}."""
    polyres = region(layout, top, POLYRES)
    if polyres.is_empty():
        if resistors:
            raise ImplantError(f"the resistor list names {len(resistors)} resistors, the GDS has none")
        return {}
    if resistors is None:
        raise ImplantError("the GDS holds resistors but no resistor list tells rhigh from rppd")
    bodies = (polyres + region(layout, top, GATPOLY).interacting(polyres)).merged()
    grown = {model: db.Region() for model in ADDED}
    held = [0] * len(resistors)
    for body in bodies.each():
        box = body.bbox().to_dtype(layout.dbu)
        owners = [n for n, (_, frame) in enumerate(resistors) if frame.enlarged(1e-3, 1e-3).contains(box.p1)
                  and frame.enlarged(1e-3, 1e-3).contains(box.p2)]
        if len(owners) != 1:
            raise ImplantError(f"the resistor body at {box} lies in {len(owners)} listed boxes, not 1")
        held[owners[0]] += 1
        grown[resistors[owners[0]][0]].insert(db.Region(body).sized(round(GROW / layout.dbu)))
    if 0 in held:
        raise ImplantError(f"the listed box {resistors[held.index(0)][1]} holds no resistor body")
    every = (grown["rhigh"] + grown["rppd"]).merged()
    psd = region(layout, top, PSD).interacting(every)
    if not (psd ^ every).is_empty():
        raise ImplantError("pSD over the resistors is not the resistor grown by "
                           f"{GROW} um; its nSD could not be identical (Rhi.b)")
    for layer in (NSD, EXTBLOCK):
        if not region(layout, top, layer).is_empty():
            raise ImplantError(f"layer {layer[0]}/{layer[1]} is already drawn")
    for model, layers in ADDED.items():
        for layer in layers:
            top.shapes(layout.layer(*layer)).insert(grown[model].merged())
    return {model: grown[model].merged().count() for model in ADDED}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 layout/implants.py CELL.gds [CELL.resistors]", file=sys.stderr)
        return 2
    path = argv[0]
    layout = db.Layout()
    try:
        layout.read(path)
        resistors = None
        if len(argv) == 2:
            with open(argv[1]) as handle:
                resistors = read_list(handle.read())
    except (RuntimeError, OSError) as error:
        print(f"implants: cannot read {error}", file=sys.stderr)
        return 2
    except ImplantError as error:
        print(f"implants: {argv[1]}: {error}", file=sys.stderr)
        return 2
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        print(f"implants: {path} has {len(tops)} top cells", file=sys.stderr)
        return 2
    try:
        counts = mark(layout, layout.cell(tops[0]), resistors)
    except ImplantError as error:
        print(f"implants: {path}: {error}", file=sys.stderr)
        return 1
    if counts:
        layout.write(path)
    print(f"implants: {path}: nSD and EXTBlock over {counts.get('rhigh', 0)} rhigh, "
          f"EXTBlock over {counts.get('rppd', 0)} rppd")
    return 0


if __name__ == "__main__":
    sys.exit(main())
