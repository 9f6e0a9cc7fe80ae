# ----------------------------------------------------------------------------
# rules.py : latch-up and wide-metal spacing checks on a GDS
# ----------------------------------------------------------------------------
"""The project's own checks of two SG13G2 rules, measured on the GDS.

LU.b   every part of an N+ area outside NWell lies within 20 um of a
       substrate tie (P+ Activ outside NWell holding a contact). The kit's
       deck flags only N+ shapes that touch no grown tie at all, so a long
       N+ area that starts near a tie passes there; here each point counts.

Wide-metal spacing, beside a line wider than the width over a parallel run
longer than the run:

    layer      wider than   run above   space
    Metal1     0.30         1.0         0.22     (M1.e)
    Metal1     10.0         10.0        0.60     (M1.f)
    Metal2-5   0.39         1.0         0.24     (Mn.e)
    Metal2-5   10.0         10.0        0.60     (Mn.f)
    TopMetal2  5.0          50.0        5.00     (TM2.bR)

    python3 -m riegel.rules CELL.gds [--cell CELL]
"""

import argparse
import math
import sys
from dataclasses import dataclass

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)

TIE_REACH = 20.0          # um, LU.b
CIRCLE    = 256           # sides of the polygon standing in for a circle


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float          # um, a line strictly wider than this
    run: float            # um, a parallel run strictly longer than this
    space: float          # um


WIDE_RULES = [
    WideRule("M1.e",   (8, 0),   0.30, 1.0, 0.22),
    WideRule("M1.f",   (8, 0),   10.0, 10.0, 0.60),
    WideRule("M2.e",   (10, 0),  0.39, 1.0, 0.24),
    WideRule("M2.f",   (10, 0),  10.0, 10.0, 0.60),
    WideRule("M3.e",   (30, 0),  0.39, 1.0, 0.24),
    WideRule("M3.f",   (30, 0),  10.0, 10.0, 0.60),
    WideRule("M4.e",   (50, 0),  0.39, 1.0, 0.24),
    WideRule("M4.f",   (50, 0),  10.0, 10.0, 0.60),
    WideRule("M5.e",   (67, 0),  0.39, 1.0, 0.24),
    WideRule("M5.f",   (67, 0),  10.0, 10.0, 0.60),
    WideRule("TM2.bR", (134, 0), 5.0,  50.0, 5.00),
]


class RuleError(ValueError):
    """A layout that cannot be checked."""


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple            # um
    detail: str


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------
def open_cell(gds, cell=None):
    """(layout, top cell) of a GDS; the only top cell unless one is named."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from error
    if cell is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells; name one")
        return layout, layout.cell(tops[0])
    if not layout.has_cell(cell):
        raise RuleError(f"{gds} has no cell {cell}")
    return layout, layout.cell(cell)


def region(layout, top, layer):
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def _box(layout, box):
    box = box.to_dtype(layout.dbu)
    return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def circle(radius, dbu):
    """A polygon inside a circle of radius um, so that a reach never grows past it."""
    import klayout.db as db
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)]
    # Rounding may push a vertex out by half a unit; pull every one in by one.
    return db.Polygon([db.Point(p.x - (p.x > 0) + (p.x < 0), p.y - (p.y > 0) + (p.y < 0)) for p in points])


def latchup(layout, top, reach=TIE_REACH):
    """Parts of N+ Activ outside NWell farther than reach um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    if nplus.is_empty():
        return []
    ties = (activ & psd - nwell).interacting(region(layout, top, CONT))
    covered = ties.minkowski_sum(circle(reach, layout.dbu)) if not ties.is_empty() else ties
    far = (nplus - covered).merged()
    return [Violation("LU.b", _box(layout, polygon.bbox()),
                      f"N+ Activ farther than {reach:g} um from a substrate tie")
            for polygon in far.each()]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, top, rule):
    """Spaces under rule.space beside the parts of rule.layer wider than rule.width."""
    import klayout.db as db
    metal = region(layout, top, rule.layer)
    if metal.is_empty():
        return []
    half = round(rule.width / 2 / layout.dbu)
    # Opening by half the width keeps the parts strictly wider than it.
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    space = round(rule.space / layout.dbu)
    run = round(rule.run / layout.dbu) + 1
    # Edges of the wide parts that are edges of the metal, against every metal
    # edge: spaces to other lines and notches of the same line alike.
    edges = wide.edges() & metal.edges()
    pairs = edges.separation_check(metal.edges(), space, False, db.Metrics.Projection, None, run, None)
    found = {}
    for pair in pairs.each():
        box = _box(layout, pair.bbox())
        found[box] = Violation(rule.name, box,
                               f"{pair.distance() * layout.dbu:.3f} um beside a line wider than "
                               f"{rule.width:g} um over a run above {rule.run:g} um; needs {rule.space:g}")
    return sorted(found.values(), key=lambda v: v.box)


# ----------------------------------------------------------------------------
# All checks
# ----------------------------------------------------------------------------
def check(gds, cell=None):
    layout, top = open_cell(gds, cell)
    found = latchup(layout, top)
    for rule in WIDE_RULES:
        found += wide_spacing(layout, top, rule)
    return top.name, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        name, found = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    names = ["LU.b"] + [rule.name for rule in WIDE_RULES]
    print(f"rules of {name}: LU.b and wide-metal spacing")
    for rule in names:
        count = sum(1 for v in found if v.rule == rule)
        print(f"{rule:8} {count:4d}")
    for violation in found:
        print(f"  {violation.rule:8} {violation.box}  {violation.detail}")
    print(f"rules: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
