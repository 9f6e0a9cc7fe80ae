# ----------------------------------------------------------------------------
# drawn.py : ELT sizes of a drawn cell and its LVS netlist
# ----------------------------------------------------------------------------
"""ELT widths that Magic extracts beside Giraldo's, from the drawn geometry.

Each ELT's gate is found in the GDS as Activ AND GatPoly outside NWell, with
one hole, the inner diffusion. Its side a, corner cut c and gate length l are measured on
the ring, Giraldo's W/L is computed from them by riegel.elt, and Magic's W/L
is read from the device in Magic's .ext file whose corner lies on that ring.
The schematic device with the same gate and channel nets is named beside it.

    python3 -m riegel.drawn widths CELL.gds CELL.ext ip/CELL.spice
    python3 -m riegel.drawn schematic ip/CELL.spice CELL OUT.spice
"""

import argparse
import re
import sys
from dataclasses import dataclass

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


_DEVICE = re.compile(r'^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$')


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
        nets = re.findall(r'"([^"]*)"', rest)
        if set(sizes) != {"l", "w"} or len(nets) != 4:
            raise DrawnError(f"ext line {number}: garbled device: {line!r}")
        # lscale is in centimicrons; coordinates are Magic's 5 nm units
        unit = scale / 100
        devices.append(Extracted(
            x=int(match.group(2)) * 0.005, y=int(match.group(3)) * 0.005,
            w=int(sizes["w"]) * unit, l=int(sizes["l"]) * unit,
            gate=nets[1], channel=frozenset(nets[2:4])))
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
    rings = []
    for polygon in ((activ & poly) - nwell).merged().each():
        shape = polygon.to_dtype(layout.dbu)
        if shape.holes() != 1:
            raise DrawnError(f"gate at {shape.bbox()} is not a ring with one hole")
        hull = [(p.x, p.y) for p in shape.each_point_hull()]
        hole = [(p.x, p.y) for p in shape.each_point_hole(0)]
        box = shape.bbox()
        rings.append(Ring((box.left, box.bottom, box.right, box.top), *measure_ring(hull, hole)))
    return rings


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
        if abs(device.l - ring.l) > 1e-6:
            raise DrawnError(f"ring at {ring.box}: Magic's l {device.l} differs from the drawn {ring.l}")
        try:
            wl = giraldo_wl(ring.a, ring.l, ring.c)
        except EltError as error:
            raise DrawnError(f"ring at {ring.box}: {error}") from error
        names = [n for n, (g, ch, _, _) in schematic.items() if g == device.gate and ch == device.channel]
        name = names[0] if len(names) == 1 else "-"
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
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="ELT widths of a drawn cell and its LVS netlist")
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
    args = parser.parse_args(argv)
    try:
        if args.command == "schematic":
            with open(args.schematic) as handle:
                text = lvs_schematic(handle.read(), args.cell)
            with open(args.out, "w") as handle:
                handle.write(text)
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
    worst = max(rows, key=lambda row: abs(row.excess))
    if abs(worst.excess) > TOLERANCE:
        print(f"drawn: {worst.name} is {100 * worst.excess:+.1f}% from Giraldo's width, "
              f"beyond the {100 * TOLERANCE:.0f}% that netgen accepts", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
