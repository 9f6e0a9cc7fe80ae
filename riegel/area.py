# ----------------------------------------------------------------------------
# area.py : estimated area of the blocks not yet drawn
# ----------------------------------------------------------------------------
"""Estimated macro area from the schematics and the drawn cells.

Each device's footprint is taken from its schematic line. A MIM capacitor
covers its plate grown by its enclosure and spacing on each side. A MOS
covers its drain, source and gate areas. A resistor covers its body at the
segment pitch of the drawn cells. The drawn cells give the ratio of drawn
area to the footprint of their MOS and resistors, and a block not yet drawn
is estimated as its capacitors plus that ratio times its other footprint.

    python3 -m riegel.area DRAWN_CELL=AREA_UM2 [...] --blocks CELL [...]
"""

import argparse
import os
import re
import sys

from riegel.measure import spice_cards

CAP_MARGIN      = 0.6      # um each side, MIM enclosure and spacing
RESISTOR_PITCH  = 1.0      # um between segments, as drawn
MOS_MODELS      = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
CAP_MODELS      = ("cap_cmim",)
LENGTH_UNITS    = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}        # to um
AREA_UNITS      = {"p": 1.0, "f": 1e-3, "": 1e12}                  # m2 to um2


class AreaError(ValueError):
    """A schematic or a drawn area that cannot be read."""


def _value(text, what, units):
    """A SPICE value with one of the given suffixes, scaled by it."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not match or match.group(2) not in units:
        raise AreaError(f"unreadable {what} {text!r}")
    return float(match.group(1)) * units[match.group(2)]


def footprint(card):
    """(capacitor um2, other um2) of one instance line; (0, 0) for a subcircuit."""
    words = card.split()
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    model = [word.lower() for word in words[1:] if "=" not in word][-1]
    if model not in MOS_MODELS + RESISTOR_MODELS + CAP_MODELS:
        return 0.0, 0.0
    for key in ("w", "l"):
        if key not in params:
            raise AreaError(f"{words[0]}: no {key}")
    width = _value(params["w"], "w", LENGTH_UNITS)
    length = _value(params["l"], "l", LENGTH_UNITS)
    if width <= 0 or length <= 0:
        raise AreaError(f"{words[0]}: w and l must be positive")
    if model in CAP_MODELS:
        return (width + 2 * CAP_MARGIN) * (length + 2 * CAP_MARGIN), 0.0
    if model in RESISTOR_MODELS:
        return 0.0, (width + RESISTOR_PITCH) * length
    for key in ("ad", "as"):
        if key not in params:
            raise AreaError(f"{words[0]}: no {key}")
    return 0.0, (_value(params["ad"], "ad", AREA_UNITS) + _value(params["as"], "as", AREA_UNITS)
                 + width * length)


def block_footprint(path):
    """(capacitor um2, other um2) summed over a block's schematic file."""
    if not os.path.isfile(path):
        raise AreaError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        cards = spice_cards(handle)
    capacitors = other = 0.0
    for card in cards:
        if card[0] in "xX":
            cap, rest = footprint(card)
            capacitors += cap
            other += rest
    if capacitors + other == 0:
        raise AreaError(f"{path}: no device")
    return capacitors, other


def estimate(drawn, blocks, schematic="ip/{cell}.spice"):
    """Ratio from the drawn cells, and each block's estimated area in um2.

    drawn maps a drawn cell to its drawn area; blocks lists the cells not
    drawn. Returns (ratio, {cell: area}).
    """
    if not drawn:
        raise AreaError("no drawn cell to take the ratio from")
    drawn_area = footprint_sum = 0.0
    for cell, area in drawn.items():
        if area <= 0:
            raise AreaError(f"{cell}: drawn area must be positive")
        capacitors, other = block_footprint(schematic.format(cell=cell))
        drawn_area += area - capacitors
        footprint_sum += other
    if footprint_sum <= 0 or drawn_area <= 0:
        raise AreaError("drawn cells give no ratio")
    ratio = drawn_area / footprint_sum
    areas = {}
    for cell in blocks:
        capacitors, other = block_footprint(schematic.format(cell=cell))
        areas[cell] = capacitors + ratio * other
    return ratio, areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m riegel.area")
    parser.add_argument("drawn", nargs="+", help="CELL=AREA_UM2 of a drawn cell")
    parser.add_argument("--blocks", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        drawn = {}
        for item in args.drawn:
            cell, _, area = item.partition("=")
            drawn[cell] = float(area)
        ratio, areas = estimate(drawn, args.blocks)
    except (AreaError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"ratio = {ratio:.3f}")
    for cell, area in areas.items():
        print(f"{cell:10s} {area:10.0f} um2")
    print(f"{'undrawn':10s} {sum(areas.values()):10.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
