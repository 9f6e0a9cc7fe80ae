# ----------------------------------------------------------------------------
# drc.py : DRC reports of drawn cells, ELT gate bends set apart
# ----------------------------------------------------------------------------
"""Judges Magic's and KLayout's DRC reports of one drawn cell.

A ring gate is bent by construction, so every ELT breaks the kit's rule
Gat.f (failures item 18). The report passes when each Gat.f marker lies on
a drawn ELT ring gate and no other rule is broken. It fails on any other
rule, on a Gat.f marker off every ring, and on a report that is missing,
garbled or holds fewer markers than its log's total.

    python3 -m riegel.drc magic CELL.gds CELL.magic-drc.log [--cell CELL]
    python3 -m riegel.drc klayout CELL.gds RUN_DIR CELL.klayout-drc.log [--cell CELL]
"""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from riegel.drawn import DrawnError, read_rings

RING_RULE = "Gat.f"
SLACK     = 0.005         # um, Magic's markers straddle the ring's edges by one grid step


class DrcError(ValueError):
    """A DRC report that cannot be judged."""


@dataclass(frozen=True)
class Marker:
    rule: str
    box: tuple            # um


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
# layout/drc.tcl prints one line a marker and a closing total:
#   marker  Gat.f  x1 y1 x2 y2
#   magic drc: N errors
_MAGIC_MARKER = re.compile(r'^marker\s+(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$')
_MAGIC_TOTAL = re.compile(r'^magic drc: (\d+) errors$')


def read_magic(text):
    """Markers of a Magic DRC log written by layout/drc.tcl."""
    markers, total = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("marker"):
            match = _MAGIC_MARKER.match(line)
            if not match:
                raise DrcError(f"magic log line {number}: garbled marker: {line!r}")
            markers.append(Marker(match.group(1), tuple(float(v) for v in match.group(2, 3, 4, 5))))
            continue
        match = _MAGIC_TOTAL.match(line)
        if match:
            total = int(match.group(1))
    if total is None:
        raise DrcError("magic log has no 'magic drc: N errors' line; the run did not finish")
    if total != len(markers):
        raise DrcError(f"magic log lists {len(markers)} markers but totals {total}")
    return markers


# ----------------------------------------------------------------------------
# KLayout
# ----------------------------------------------------------------------------
_NUMBER = r'-?\d+(?:\.\d+)?(?:e-?\d+)?'
_POINT = re.compile(rf'({_NUMBER}),({_NUMBER})')
_KLAYOUT_TOTAL = re.compile(r'Number of DRC errors for maximum rule set: (\d+)')


def read_lyrdb(text):
    """Markers of a KLayout report database; each box is its value's bounding box."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise DrcError(f"garbled report database: {error}") from error
    if root.tag != "report-database":
        raise DrcError(f"not a report database: <{root.tag}>")
    markers = []
    items = root.find("items")
    for item in ([] if items is None else items.iter("item")):
        category = item.findtext("category")
        values = [value.text or "" for value in item.iter("value")]
        if not category or not values:
            raise DrcError("report item without a category or a value")
        points = [(float(x), float(y)) for x, y in _POINT.findall(values[0])]
        if not points:
            raise DrcError(f"report item of {category} has no coordinates: {values[0][:80]!r}")
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        markers.append(Marker(category.strip("'\""), (min(xs), min(ys), max(xs), max(ys))))
    return markers


def klayout_total(log):
    """The total that the kit's run_drc.py printed; the report holds at least as many."""
    found = _KLAYOUT_TOTAL.findall(log)
    if not found:
        raise DrcError("KLayout log has no 'Number of DRC errors' line; the run did not finish")
    return int(found[-1])


def report_path(run_dir):
    found = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(found) != 1:
        raise DrcError(f"{run_dir} holds {len(found)} '*_full.lyrdb' reports, not one")
    return found[0]


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def inside(box, ring, slack=SLACK):
    x1, y1, x2, y2 = box
    r1, s1, r2, s2 = ring
    return x1 >= r1 - slack and y1 >= s1 - slack and x2 <= r2 + slack and y2 <= s2 + slack


@dataclass(frozen=True)
class Verdict:
    ring_markers: int     # Gat.f markers on ring gates
    rings_marked: int     # rings that carry at least one
    rings: int
    others: list          # markers of other rules, and Gat.f markers off every ring

    @property
    def passed(self):
        return not self.others


def judge(markers, rings):
    """Split markers into Gat.f on ELT ring gates and everything else."""
    on_ring, marked, others = 0, set(), []
    for marker in markers:
        if marker.rule == RING_RULE:
            holders = [i for i, ring in enumerate(rings) if inside(marker.box, ring)]
            if holders:
                on_ring += 1
                marked.add(holders[0])
                continue
        others.append(marker)
    return Verdict(on_ring, len(marked), len(rings), others)


def print_verdict(deck, cell, verdict, out=sys.stdout):
    print(f"{deck} drc of {cell}: {verdict.ring_markers} Gat.f errors on {verdict.rings_marked} "
          f"of {verdict.rings} ELT ring gates (failures item 18, pending), "
          f"{len(verdict.others)} other errors", file=out)
    for marker in verdict.others:
        where = "off every ELT ring gate" if marker.rule == RING_RULE else ""
        print(f"  {marker.rule:10} {marker.box} {where}".rstrip(), file=out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC report of a drawn cell, ELT gate bends set apart")
    decks = parser.add_subparsers(dest="deck", required=True)
    magic = decks.add_parser("magic", help="the log of layout/drc.tcl")
    magic.add_argument("gds")
    magic.add_argument("log")
    magic.add_argument("--cell")
    klayout = decks.add_parser("klayout", help="the run folder and log of the kit's run_drc.py")
    klayout.add_argument("gds")
    klayout.add_argument("run_dir")
    klayout.add_argument("log")
    klayout.add_argument("--cell")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.gds).stem
    try:
        rings = [ring.box for ring in read_rings(args.gds, cell)]
        if args.deck == "magic":
            markers = read_magic(Path(args.log).read_text())
        else:
            markers = read_lyrdb(report_path(args.run_dir).read_text())
            # The log's total leaves out some rules (V1.c was seen missing),
            # so the report decides; a report below the total is garbled.
            total = klayout_total(Path(args.log).read_text())
            if total > len(markers):
                raise DrcError(f"KLayout log totals {total} errors but its report holds only {len(markers)}")
    except (OSError, DrcError, DrawnError) as error:
        print(f"drc: {error}", file=sys.stderr)
        return 2
    verdict = judge(markers, rings)
    print_verdict("Magic" if args.deck == "magic" else "KLayout", cell, verdict)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
