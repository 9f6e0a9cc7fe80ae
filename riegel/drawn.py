# ----------------------------------------------------------------------------
# drawn.py : ELT sizes of a drawn cell and its netlists
# ----------------------------------------------------------------------------
"""ELT widths that Magic extracts beside Giraldo's, from the drawn geometry.

Each ELT's gate is found in the GDS as Activ AND GatPoly outside NWell, with
one hole, the inner diffusion. Its side a, corner cut c and gate length l are measured on
the ring, Giraldo's W/L is computed from them by riegel.elt, and Magic's W/L
is read from the device in Magic's .ext file whose corner lies on that ring.
The schematic device with the same gate and channel nets is named beside it.

The project's extraction is Magic's netlist with capacitance, in the
schematic's port order, with each ELT rewritten from its drawn ring: W by
Giraldo's model, ad and pd the inner diffusion's area and perimeter, as and
ps the source ring's area and its outer edge, as riegel.elt counts them for
the schematic.

    python3 -m riegel.drawn widths CELL.gds CELL.ext ip/CELL.spice
    python3 -m riegel.drawn schematic ip/CELL.spice CELL OUT.spice
    python3 -m riegel.drawn extracted CELL.gds MAGIC.ext MAGIC.spice ip/CELL.spice OUT.spice
    python3 -m riegel.drawn undummy CELL.spice
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass

from riegel import measure
from riegel.elt import EltError, giraldo_wl

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
TOLERANCE = 0.10          # netgen's width tolerance of the project


class DrawnError(ValueError):
    """A layout, extraction or schematic that cannot be measured."""


# ----------------------------------------------------------------------------
# Magic's extraction
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Extracted:
    x: float              # corner of the gate, um
    y: float
    w: float              # um
    l: float              # um
    gate: str
    channel: frozenset    # the two diffusion nets
    body: str = ""
    inner: str = ""       # the diffusion net with the shorter gate edge

    @property
    def dummy(self):
        """Gate, drain and source on one net: a dummy, whose length Magic does not measure."""
        return self.channel == frozenset((self.gate,))


_DEVICE = re.compile(r'^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$')
_TERMINALS = re.compile(r'^(?:\w+=\S+\s+)*"([^"]*)"\s+"([^"]*)"\s+\d+\s+\S+'
                        r'\s+"([^"]*)"\s+(\d+)\s+\S+\s+"([^"]*)"\s+(\d+)\s+\S+\s*$')


def read_ext(text, model="sg13_lv_nmos"):
    """Devices of one model in the text of a Magic .ext file."""
    scale = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            if len(fields) != 4:
                raise DrawnError(f"ext line {number}: garbled scale: {line!r}")
            scale = float(fields[3])
            continue
        if not line.startswith("device "):
            continue
        match = _DEVICE.match(line)
        if not match:
            raise DrawnError(f"ext line {number}: garbled device: {line!r}")
        if match.group(1) != model:
            continue
        if scale is None:
            raise DrawnError("ext: device before the scale line")
        rest = match.group(4)
        sizes = dict(re.findall(r'\b([lw])=(\d+)', rest))
        terminals = _TERMINALS.match(rest)
        if set(sizes) != {"l", "w"} or not terminals:
            raise DrawnError(f"ext line {number}: garbled device: {line!r}")
        body, gate, first, first_edge, second, second_edge = terminals.groups()
        # lscale is in centimicrons; coordinates are Magic's 5 nm units
        unit = scale / 100
        devices.append(Extracted(
            x=int(match.group(2)) * 0.005, y=int(match.group(3)) * 0.005,
            w=int(sizes["w"]) * unit, l=int(sizes["l"]) * unit,
            gate=gate, channel=frozenset((first, second)), body=body,
            inner={int(first_edge) < int(second_edge): first, int(second_edge) < int(first_edge): second}.get(True, "")))
    if scale is None:
        raise DrawnError("ext: no scale line")
    return devices


# ----------------------------------------------------------------------------
# Drawn rings
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Ring:
    box: tuple            # gate's bounding box, um
    a: float
    l: float
    c: float
    junctions: tuple = ()  # ad, as (um2), pd, ps (um), inner diffusion as drain

    def contains(self, x, y):
        x1, y1, x2, y2 = self.box
        return x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6


def _round(value):
    return round(value, 4)


def measure_ring(hull, hole):
    """a, l and c of one gate ring from its outline and its hole, both (x, y) lists in um."""
    hx = [p[0] for p in hole]
    hy = [p[1] for p in hole]
    width, height = max(hx) - min(hx), max(hy) - min(hy)
    if abs(width - height) > 1e-6:
        raise DrawnError(f"inner diffusion is {width:.3f} by {height:.3f} um, not square")
    a = width
    # The longest straight top edge of the hole is a - 2c.
    top = max(hy)
    straight = 0.0
    for (x1, y1), (x2, y2) in zip(hole, hole[1:] + hole[:1]):
        if abs(y1 - top) < 1e-6 and abs(y2 - top) < 1e-6:
            straight = max(straight, abs(x2 - x1))
    c = (a - straight) / 2
    # The gate exit leaves the bottom, so l is taken on the other three sides.
    ox = [p[0] for p in hull]
    oy = [p[1] for p in hull]
    sides = [min(hx) - min(ox), max(ox) - max(hx), max(oy) - max(hy)]
    if max(sides) - min(sides) > 1e-6:
        raise DrawnError(f"gate ring has lengths {sides} on its sides")
    return _round(a), _round(sides[0]), _round(c)


def read_rings(gds, cell):
    """Every NMOS ring gate of a cell, flattened; PMOS gates in NWell are left out."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrawnError(f"cannot read {gds}: {error}") from error
    if not layout.has_cell(cell):
        raise DrawnError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    gates = ((activ & poly) - nwell).merged()
    diffusion = (activ - poly - nwell).merged()
    rings = []
    for polygon in gates.each():
        shape = polygon.to_dtype(layout.dbu)
        if shape.holes() != 1:
            raise DrawnError(f"gate at {shape.bbox()} is not a ring with one hole")
        hull = [(p.x, p.y) for p in shape.each_point_hull()]
        hole = [(p.x, p.y) for p in shape.each_point_hole(0)]
        box = shape.bbox()
        where = (box.left, box.bottom, box.right, box.top)
        rings.append(Ring(where, *measure_ring(hull, hole),
                          junctions=measure_junctions(polygon, gates, diffusion, layout.dbu, where)))
    return rings


def measure_junctions(polygon, gates, diffusion, dbu, where):
    """ad, as, pd and ps of one ring gate (a db.Polygon in database units), counted as riegel.elt counts them.

    ad and pd are the area and perimeter of the inner diffusion. as is the
    area of the source diffusion around the gate, and ps its outer edge, the
    part of its outline that does not border the gate.
    """
    import klayout.db as db
    gate = db.Region(polygon)
    hole = db.Region(db.Polygon([p for p in polygon.each_point_hole(0)]))
    inner = diffusion & hole
    if abs(inner.area() - hole.area()) > 0 or inner.count() != 1:
        raise DrawnError(f"ring at {where}: the inner diffusion does not fill the gate's hole")
    outer = diffusion.interacting(gate).not_interacting(hole)
    if outer.is_empty():
        raise DrawnError(f"ring at {where} has no source diffusion around it")
    for piece in outer.each():
        if gates.interacting(db.Region(piece)).count() != 1:
            raise DrawnError(f"ring at {where} shares its source diffusion with another gate")
    bordering = outer.edges() & gate.edges()
    source_edge = outer.perimeter() - bordering.length()
    return (_round(inner.area() * dbu * dbu), _round(outer.area() * dbu * dbu),
            _round(inner.perimeter() * dbu), _round(source_edge * dbu))


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_subckt(text, cell):
    """Lines of one subcircuit, from its .subckt line to its .ends line."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise DrawnError(f"no complete subcircuit {cell}")


def schematic_devices(text, cell, model="sg13_lv_nmos"):
    """{name: (gate, {drain, source}, w, l)} of one model in a subcircuit."""
    devices = {}
    for line in read_subckt(text, cell):
        words = line.split()
        if len(words) > 5 and words[0][0].upper() == "X" and words[5] == model:
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                w, l = (float(values[k].rstrip("u")) for k in ("w", "l"))
            except (KeyError, ValueError) as error:
                raise DrawnError(f"garbled device line: {line!r}") from error
            devices[words[0]] = (words[2], frozenset((words[1], words[3])), w, l)
    return devices


def lvs_schematic(text, cell):
    """The subcircuit without its estimated wire loads, which are not drawn."""
    kept = []
    for line in read_subckt(text, cell):
        words = line.split()
        if words and words[0][0].upper() == "C" and not words[0].upper().startswith("CW"):
            raise DrawnError(f"capacitor {words[0]} is not a wire-load estimate (CW...)")
        if not (words and words[0].upper().startswith("CW")):
            kept.append(line)
    return "\n".join(kept) + "\n"


def without_dummies(text):
    """(text, count): a flat netlist less its devices whose first three nodes are one net.

    netgen compares such dummies like any device, where the schematic has
    none; signoff's LVS drops them the same way.
    """
    kept, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            raise DrawnError(f"continued line, which is not read: {line!r}")
        nodes = [word for word in words[1:] if "=" not in word]
        if words and words[0][0] in "Xx" and len(nodes) >= 4 and len(set(nodes[:3])) == 1:
            count += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", count


# ----------------------------------------------------------------------------
# Width table
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    ring: Ring
    extracted: Extracted
    giraldo_wl: float
    schematic_wl: float | None

    @property
    def magic_wl(self):
        return self.extracted.w / self.extracted.l

    @property
    def excess(self):
        return self.magic_wl / self.giraldo_wl - 1


def widths(rings, extracted, schematic=None):
    """One row per ring, matched to exactly one extracted device."""
    schematic = schematic or {}
    rows, used = [], set()
    for ring in sorted(rings, key=lambda r: (r.box[0], r.box[1])):
        found = [i for i, device in enumerate(extracted) if ring.contains(device.x, device.y)]
        if len(found) != 1:
            raise DrawnError(f"ring at {ring.box} holds {len(found)} extracted devices")
        device = extracted[found[0]]
        used.add(found[0])
        if abs(device.l - ring.l) > 1e-6 and not device.dummy:
            raise DrawnError(f"ring at {ring.box}: Magic's l {device.l} differs from the drawn {ring.l}")
        try:
            wl = giraldo_wl(ring.a, ring.l, ring.c)
        except EltError as error:
            raise DrawnError(f"ring at {ring.box}: {error}") from error
        names = [n for n, (g, ch, _, _) in schematic.items() if g == device.gate and ch == device.channel]
        name = "dummy" if device.dummy else names[0] if len(names) == 1 else "-"
        size = schematic[name][2] / schematic[name][3] if name in schematic else None
        rows.append(Row(name, ring, device, wl, size))
    if len(used) != len(extracted):
        raise DrawnError(f"{len(extracted) - len(used)} extracted devices lie on no drawn ring")
    return rows


def print_table(cell, rows, out=sys.stdout):
    print(f"ELT widths of {cell}: Magic's extraction beside Giraldo's W/L of the drawn ring", file=out)
    print(f"{'device':8} {'gate':6} {'channel':12} {'a':>6} {'l':>5} {'c':>5} {'giraldo':>8} "
          f"{'magic':>8} {'excess':>7} {'schem':>8}", file=out)
    for row in rows:
        ring = row.ring
        channel = "/".join(sorted(row.extracted.channel))
        schem = f"{row.schematic_wl:8.3f}" if row.schematic_wl is not None else f"{'-':>8}"
        print(f"{row.name:8} {row.extracted.gate:6} {channel:12} {ring.a:6.3f} {ring.l:5.2f} {ring.c:5.2f} "
              f"{row.giraldo_wl:8.3f} {row.magic_wl:8.3f} {100 * row.excess:+6.1f}% {schem}", file=out)


# ----------------------------------------------------------------------------
# Project's extraction
# ----------------------------------------------------------------------------
NMOS = "sg13_lv_nmos"
FLOATING_OHMS = 1e15      # DC path for metal that touches no device
_FARADS = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _cards(lines):
    """Lines with their '+' continuations joined, comments and blanks left out."""
    try:
        return measure.spice_cards(lines)
    except ValueError as error:
        raise DrawnError(str(error)) from None


def subckt_ports(text, cell):
    """The ports of one subcircuit, in order."""
    words = _cards(read_subckt(text, cell))[0].split()
    return words[2:]


def read_magic_spice(text, cell):
    """Ports and element cards of Magic's flat netlist of one cell."""
    cards = _cards(text.splitlines())
    heads = [card for card in cards if card.split()[0].lower() == ".subckt"]
    if len(heads) != 1 or heads[0].split()[1] != cell:
        raise DrawnError(f"Magic's netlist must hold one .subckt {cell}, found {len(heads)} subcircuits")
    start = cards.index(heads[0])
    if start + 1 >= len(cards) or not any(card.split()[0].lower() == ".ends" for card in cards[start + 1:]):
        raise DrawnError(f"Magic's netlist of {cell} has no .ends")
    end = next(n for n in range(start + 1, len(cards)) if cards[n].split()[0].lower() == ".ends")
    extra = [card for card in cards[:start] + cards[end + 1:] if card.lower() != ".end"]
    if extra:
        raise DrawnError(f"Magic's netlist holds cards outside {cell}: {extra[0]!r}")
    return heads[0].split()[2:], [card.split() for card in cards[start + 1:end]]


def _farads(word, card):
    match = _FARADS.fullmatch(word.lower())
    if not match:
        raise DrawnError(f"unreadable capacitance in {card!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def _size(values, key, card, unit="u"):
    """A length in um (unit u) or an area in um2 (unit p), from a SPICE value with any suffix."""
    match = _FARADS.fullmatch(values.get(key, "").lower().replace("meg", "x"))
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    if not match or match.group(2) not in scale:
        raise DrawnError(f"garbled {key} in {card!r}")
    return float(match.group(1)) * scale[match.group(2)] / (1e-12 if unit == "p" else 1e-6)


def own_extraction(magic_text, extracted, rings, schematic_text, cell):
    """(netlist text, notes): Magic's netlist in the schematic's port order, each ELT sized from its ring."""
    ports = subckt_ports(schematic_text, cell)
    found_ports, cards = read_magic_spice(magic_text, cell)
    if sorted(found_ports) != sorted(ports):
        raise DrawnError(f"Magic's ports {' '.join(found_ports)} are not the schematic's {' '.join(ports)}")
    others, nmos, capacitors = [], [], {}
    for words in cards:
        card = " ".join(words)
        kind = words[0][0].upper()
        if kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise DrawnError(f"garbled device {card!r}")
            if nodes[-1] == NMOS:
                if len(nodes) != 5:
                    raise DrawnError(f"garbled device {card!r}")
                nmos.append((words[0], nodes[:4], values, card))
            else:
                others.append((nodes[:-1], card))
        elif kind == "C":
            if len(words) != 4:
                raise DrawnError(f"garbled capacitor {card!r}")
            farads = _farads(words[3], card)
            if farads < 0:
                raise DrawnError(f"negative capacitance in {card!r}")
            pair = tuple(sorted(words[1:3]))
            if farads > 0 and pair[0] != pair[1]:
                capacitors[pair] = capacitors.get(pair, 0.0) + farads
        else:
            raise DrawnError(f"unexpected element {card!r}")

    # Magic's netlist and its .ext must hold the same ELTs
    names = {}
    for name, (drain, gate, source, body), values, card in nmos:
        key = (gate, frozenset((drain, source)), body,
               round(_size(values, "w", card), 4), round(_size(values, "l", card), 4))
        names.setdefault(key, []).append((name, drain, values, card))
    keys = sorted((device.gate, sorted(device.channel), device.body, round(device.w, 4), round(device.l, 4))
                  for device in extracted)
    if sorted((k[0], sorted(k[1]), k[2], k[3], k[4]) for k, found in names.items() for _ in found) != keys:
        raise DrawnError(f"the {NMOS} devices of Magic's netlist are not those of its .ext file")
    rows = widths(rings, extracted)

    lines, notes = [], {}
    for row in rows:
        device, ring = row.extracted, row.ring
        if device.dummy:
            inner = outer = device.gate
        elif device.inner and len(device.channel) == 2:
            inner, outer = device.inner, next(net for net in device.channel if net != device.inner)
        else:
            raise DrawnError(f"ring at {ring.box}: cannot tell its inner diffusion from its source")
        if len(ring.junctions) != 4:
            raise DrawnError(f"ring at {ring.box} has no measured junctions")
        key = (device.gate, device.channel, device.body, round(device.w, 4), round(device.l, 4))
        name, drain, values, card = names[key].pop(0)
        sides = ("d", "s") if drain == inner else ("s", "d")
        magic = (_size(values, f"a{sides[0]}", card, "p"), _size(values, f"a{sides[1]}", card, "p"),
                 _size(values, f"p{sides[0]}", card), _size(values, f"p{sides[1]}", card))
        ad, as_, pd, ps = ring.junctions
        w = row.giraldo_wl * ring.l
        lines.append(f"{name} {inner} {device.gate} {outer} {device.body} {NMOS} w={w:.4f}u l={ring.l:g}u "
                     f"ad={ad:.4f}p as={as_:.4f}p pd={pd:.4f}u ps={ps:.4f}u")
        change = ((round(device.w, 4), round(w, 4)),) + tuple(zip(magic, ring.junctions))
        notes[change] = notes.get(change, 0) + 1

    wired = set(ports) | {node for nodes, _ in others for node in nodes} | {
        node for line in lines for node in line.split()[1:5]}
    floating = sorted({node for pair in capacitors for node in pair} - wired)
    text = [f"* {cell}, extracted by Magic with capacitance, each ELT sized from its drawn ring",
            "* by riegel.drawn: W by Giraldo's model, ad as pd ps as riegel.elt counts them",
            f".subckt {cell} {' '.join(ports)}"]
    text += lines + [card for _, card in others]
    text += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    text += [f"Rfloat{n} {node} 0 {FLOATING_OHMS:g}" for n, node in enumerate(floating)]
    text += [f".ends {cell}", ""]
    summary = [f"{cell}: {len(rows)} ELTs, {len(others)} other devices, "
               f"{sum(capacitors.values()) * 1e15:.1f} fF of wiring in {len(capacitors)} capacitors"]
    for change, count in sorted(notes.items()):
        labels = ("w", "ad", "as", "pd", "ps")
        summary.append(f"  {count} x " + ", ".join(f"{label} {old:g} -> {new:g}" for label, (old, new) in zip(labels, change)))
    return "\n".join(text), summary


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="ELT widths of a drawn cell and its netlists")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("widths", help="Magic's W/L beside Giraldo's for every ELT")
    table.add_argument("gds")
    table.add_argument("ext")
    table.add_argument("schematic")
    table.add_argument("--cell", help="default: the name of the ext file")
    copy = commands.add_parser("schematic", help="the subcircuit without wire-load estimates")
    copy.add_argument("schematic")
    copy.add_argument("cell")
    copy.add_argument("out")
    own = commands.add_parser("extracted", help="Magic's netlist with capacitance, ELTs sized from their rings")
    own.add_argument("gds")
    own.add_argument("ext", help="Magic's .ext of the same run")
    own.add_argument("spice", help="Magic's netlist with capacitance")
    own.add_argument("schematic")
    own.add_argument("out")
    own.add_argument("--cell", help="default: the name of the gds file")
    bare = commands.add_parser("undummy", help="drop shorted dummies from a flat netlist, in place")
    bare.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        if args.command == "schematic":
            with open(args.schematic) as handle:
                text = lvs_schematic(handle.read(), args.cell)
            with open(args.out, "w") as handle:
                handle.write(text)
            return 0
        if args.command == "undummy":
            with open(args.netlist) as handle:
                text, count = without_dummies(handle.read())
            with open(args.netlist, "w") as handle:
                handle.write(text)
            print(f"drawn: {count} shorted dummies dropped from {args.netlist}")
            return 0
        if args.command == "extracted":
            cell = args.cell or re.sub(r"\.gds$", "", args.gds.rsplit("/", 1)[-1])
            with open(args.ext) as handle:
                extracted = read_ext(handle.read())
            with open(args.spice) as handle:
                magic = handle.read()
            with open(args.schematic) as handle:
                schematic = handle.read()
            text, summary = own_extraction(magic, extracted, read_rings(args.gds, cell), schematic, cell)
            # Written whole or not at all, so that make never takes a broken netlist for a finished one
            with open(args.out + ".part", "w") as handle:
                handle.write(text)
            os.replace(args.out + ".part", args.out)
            print("\n".join(summary))
            return 0
        cell = args.cell or re.sub(r"\.ext$", "", args.ext.rsplit("/", 1)[-1])
        with open(args.ext) as handle:
            extracted = read_ext(handle.read())
        with open(args.schematic) as handle:
            schematic = schematic_devices(handle.read(), cell)
        rows = widths(read_rings(args.gds, cell), extracted, schematic)
        if not rows:
            raise DrawnError(f"{cell} has no ELT")
    except (OSError, DrawnError) as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 2
    print_table(cell, rows)
    judged = [row for row in rows if not row.extracted.dummy]
    if not judged:
        print(f"drawn: {cell} has no ELT but dummies", file=sys.stderr)
        return 2
    worst = max(judged, key=lambda row: abs(row.excess))
    if abs(worst.excess) > TOLERANCE:
        print(f"drawn: {worst.name} is {100 * worst.excess:+.1f}% from Giraldo's width, "
              f"beyond the {100 * TOLERANCE:.0f}% that netgen accepts", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
