# ----------------------------------------------------------------------------
# elt.py : enclosed-layout transistor sizes by Giraldo's model
# ----------------------------------------------------------------------------
"""Equivalent W/L, junction areas and device lines of enclosed-layout NMOS.

The gate is a ring of length L around a rectangular inner diffusion of
sides a by b, whose four corners are cut at 45 degrees by c. The outer
diffusion is a ring of width e around the gate.

Giraldo, Paccagnella and Minzoni, "Aspect ratio calculation in n-channel
MOSFETs with a gate-enclosed layout", Solid-State Electronics 44 (2000):

    W/L = sum over the four edges of 2 alpha / ln(s' / (s' - 2 alpha L))
          + corner term,  s' = s - 2c,  alpha = 0.05

The closed form of the corner term did not survive in the text of the
reference thesis (Evaluation of analog design aspects using Enclosed Layout
Transistors in CMOS technology, section 2.3). It is taken here as
0.48 K + 0.34, with K = 3.5 below L = 0.5 um and K = 4 at or above. That value
reproduces the thesis's published Giraldo figures (Table 4.14) and its
long-channel floor of 2.26.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

ALPHA = 0.05
E_MIN = 0.34      # um, contacted outer diffusion ring, as drawn
S_OVER_L_MIN = 6.5


class EltError(ValueError):
    """A geometry that no ELT can have."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EltError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise EltError(f"{name} must be finite, got {value!r}")
    return float(value)


def corner_term(l):
    k = 3.5 if l < 0.5 else 4.0
    return 0.48 * k + 0.34


def edge_term(s_straight, l):
    """One straight edge's share of W/L."""
    if s_straight <= 2 * ALPHA * l:
        raise EltError(
            f"straight edge s' = {s_straight:.4g} um must exceed 2 alpha L = {2 * ALPHA * l:.4g} um")
    return 2 * ALPHA / math.log(s_straight / (s_straight - 2 * ALPHA * l))


def giraldo_wl(a, l, c=0.0, b=None):
    """Giraldo's W/L of an ELT with inner diffusion a x b (um) and gate length l."""
    a = _number("a", a)
    b = a if b is None else _number("b", b)
    l = _number("l", l)
    c = _number("c", c)
    if a <= 0 or b <= 0 or l <= 0:
        raise EltError(f"sizes must be positive: a={a}, b={b}, l={l}")
    if c < 0:
        raise EltError(f"corner cut must not be negative: c={c}")
    sa, sb = a - 2 * c, b - 2 * c
    return 2 * edge_term(sa, l) + 2 * edge_term(sb, l) + corner_term(l)


# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Elt:
    a: float                  # inner diffusion side, um
    l: float                  # gate length, um
    c: float = 0.0            # corner cut, um
    b: float | None = None    # other inner side, um (square when None)
    e: float = E_MIN          # outer diffusion ring width, um
    symmetric: bool = False   # pseudo-symmetric: outer area made equal to inner

    def __post_init__(self):
        giraldo_wl(self.a, self.l, self.c, self.b)
        _number("e", self.e)
        if self.e < E_MIN and not self.symmetric:
            raise EltError(f"outer ring e = {self.e} um is below the contacted {E_MIN} um")
        if self.symmetric and self.ring_width() < E_MIN:
            raise EltError(
                f"pseudo-symmetric ring {self.ring_width():.3f} um is below {E_MIN} um; widen the inner diffusion")

    @property
    def side_b(self):
        return self.a if self.b is None else self.b

    def wl(self):
        return giraldo_wl(self.a, self.l, self.c, self.b)

    def w(self):
        """Giraldo's equivalent width, um."""
        return self.wl() * self.l

    def inner_area(self):
        return self.a * self.side_b - 2 * self.c ** 2

    def inner_perimeter(self):
        return 2 * (self.a + self.side_b) - 8 * self.c + 4 * math.sqrt(2) * self.c

    def gate_outer_perimeter(self):
        return 2 * (self.a + self.side_b + 4 * self.l)

    def ring_width(self):
        """Outer ring width, solved for equal areas when pseudo-symmetric."""
        if not self.symmetric:
            return self.e
        p = self.a + 2 * self.l
        q = self.side_b + 2 * self.l
        # (p + 2e)(q + 2e) - p q = inner area
        area = self.inner_area()
        return (-(p + q) + math.sqrt((p + q) ** 2 + 4 * area)) / 4

    def outer_area(self):
        p = self.a + 2 * self.l
        q = self.side_b + 2 * self.l
        e = self.ring_width()
        return (p + 2 * e) * (q + 2 * e) - p * q

    def outer_perimeter(self):
        e = self.ring_width()
        return 2 * (self.a + self.side_b + 4 * self.l + 4 * e)

    def w_magic(self):
        """Magic's width, the mean of the gate's inner and outer edge lengths, um."""
        return (self.inner_perimeter() + self.gate_outer_perimeter()) / 2

    def magic_excess(self):
        return self.w_magic() / self.w() - 1

    def s_over_l(self):
        return min(self.a, self.side_b) / self.l

    def junctions(self):
        """ad, as (um2) and pd, ps (um) with the drain inside."""
        return self.inner_area(), self.outer_area(), self.inner_perimeter(), self.outer_perimeter()

    def comment(self):
        form = "ps" if self.symmetric else "inner"
        sides = f"a={self.a:g}" if self.b is None else f"a={self.a:g} b={self.b:g}"
        return f"* elt {sides} l={self.l:g} c={self.c:g} form={form}"

    def line(self, name, drain, gate, source, body):
        ad, as_, pd, ps = self.junctions()
        return (f"{name} {drain} {gate} {source} {body} sg13_lv_nmos w={self.w():.4f}u l={self.l:g}u "
                f"ad={ad:.4f}p as={as_:.4f}p pd={pd:.4f}u ps={ps:.4f}u")


# ----------------------------------------------------------------------------
# Comment parsing
# ----------------------------------------------------------------------------
_COMMENT = re.compile(r"^\*\s*elt\s+(.*)$")


def parse_comment(text):
    """Elt from a '* elt a=.. l=.. c=.. form=..' comment line."""
    match = _COMMENT.match(text.strip())
    if not match:
        raise EltError(f"not an elt comment: {text!r}")
    fields = {}
    for token in match.group(1).split():
        if "=" not in token:
            break
        key, value = token.split("=", 1)
        fields[key] = value
    try:
        form = fields.pop("form")
        numbers = {k: float(v) for k, v in fields.items()}
    except (KeyError, ValueError) as error:
        raise EltError(f"garbled elt comment: {text!r}") from error
    if form not in ("inner", "ps") or not {"a", "l"} <= set(numbers) or set(numbers) - {"a", "b", "l", "c"}:
        raise EltError(f"garbled elt comment: {text!r}")
    return Elt(a=numbers["a"], l=numbers["l"], c=numbers.get("c", 0.0),
               b=numbers.get("b"), symmetric=form == "ps")


# ----------------------------------------------------------------------------
# Netlist rewriting
# ----------------------------------------------------------------------------
def rewrite(text):
    """Netlist text with every ELT device line made anew from the comment
    above it, keeping its name and nodes."""
    lines = text.split("\n")
    for i in range(1, len(lines)):
        if not _COMMENT.match(lines[i - 1].strip()):
            continue
        words = lines[i].split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos":
            raise EltError(f"line {i + 1}: no sg13_lv_nmos device below the elt comment")
        lines[i] = parse_comment(lines[i - 1]).line(*words[:5])
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="ELT size and device line by Giraldo's model")
    parser.add_argument("--rewrite", nargs="+", metavar="FILE",
                        help="make every ELT line of these netlists anew from its comment")
    parser.add_argument("--a", type=float, help="inner side, um")
    parser.add_argument("--b", type=float, help="other inner side, um")
    parser.add_argument("--l", type=float, help="gate length, um")
    parser.add_argument("--c", type=float, default=0.0, help="corner cut, um")
    parser.add_argument("--ps", action="store_true", help="pseudo-symmetric")
    parser.add_argument("--name", default="XM1")
    parser.add_argument("--nodes", nargs=4, default=["d", "g", "s", "b"])
    args = parser.parse_args(argv)
    if args.rewrite:
        try:
            for path in args.rewrite:
                with open(path) as handle:
                    text = handle.read()
                with open(path, "w") as handle:
                    handle.write(rewrite(text))
        except (OSError, EltError) as error:
            print(f"elt: {error}", file=sys.stderr)
            return 2
        return 0
    if args.a is None or args.l is None:
        parser.error("--a and --l are required without --rewrite")
    try:
        elt = Elt(a=args.a, b=args.b, l=args.l, c=args.c, symmetric=args.ps)
    except EltError as error:
        print(f"elt: {error}", file=sys.stderr)
        return 2
    print(elt.comment())
    print(elt.line(args.name, *args.nodes))
    print(f"* W/L giraldo {elt.wl():.3f}  magic {elt.w_magic() / elt.l:.3f}  "
          f"({100 * elt.magic_excess():+.1f}%)  s/L {elt.s_over_l():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
