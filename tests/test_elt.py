# ----------------------------------------------------------------------------
# test_elt.py : Giraldo W/L, ELT geometry and netlist scan
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from riegel.elt import Elt, EltError, corner_term, giraldo_wl, parse_comment, rewrite

ROOT = Path(__file__).resolve().parent.parent
IP   = ROOT / "ip"


# ----------------------------------------------------------------------------
# Hand-worked octagonal case
# ----------------------------------------------------------------------------
# Inner diffusion a = b = 2.0 um, gate L = 0.5 um, corners cut by c = 0.2 um.
#   s'            = s - 2c            = 2.0 - 0.4            = 1.6 um
#   2 alpha L     = 2 x 0.05 x 0.5                           = 0.05 um
#   s' - 2 alpha L                    = 1.6 - 0.05           = 1.55 um
#   ln(s' / (s' - 2 alpha L))         = ln(1.6 / 1.55)       = ln(1.0322581) = 0.0317487
#   edge term     = 2 alpha / ln(..)  = 0.1 / 0.0317487      = 3.14974
#   four edges                        = 4 x 3.14974          = 12.59894
#   corner term   = 0.48 K + 0.34, K = 4 at L = 0.5 um       = 2.26
#   W/L                               = 12.59894 + 2.26      = 14.85894
#   W             = W/L x L           = 14.85894 x 0.5       = 7.42947 um
# Inner diffusion, four 45 degree cuts of c^2 / 2 each:
#   area          = a b - 2 c^2       = 4.0 - 0.08           = 3.92 um2
#   perimeter     = 2 (a + b) - 8 c + 4 sqrt(2) c
#                                     = 8.0 - 1.6 + 1.13137  = 7.53137 um
# Magic's width, the mean of the gate's inner and outer edges:
#   outer edge    = 2 (a + b + 4 L)   = 2 (2 + 2 + 2)        = 12.0 um
#   W magic       = (7.53137 + 12.0) / 2                     = 9.76569 um
HAND_WL        = 14.85894
HAND_W         = 7.42947
HAND_AREA      = 3.92
HAND_PERIMETER = 7.53137
HAND_W_MAGIC   = 9.76569


def test_hand_worked_octagon():
    elt = Elt(a=2.0, l=0.5, c=0.2)
    assert giraldo_wl(2.0, 0.5, 0.2) == pytest.approx(HAND_WL, rel=1e-3)
    assert elt.w() == pytest.approx(HAND_W, rel=1e-3)
    assert elt.inner_area() == pytest.approx(HAND_AREA, rel=1e-3)
    assert elt.inner_perimeter() == pytest.approx(HAND_PERIMETER, rel=1e-3)
    assert elt.w_magic() == pytest.approx(HAND_W_MAGIC, rel=1e-3)
    ad, _, pd, _ = elt.junctions()
    assert ad == pytest.approx(HAND_AREA, rel=1e-3)
    assert pd == pytest.approx(HAND_PERIMETER, rel=1e-3)


def test_corner_term_steps_at_half_micron():
    assert corner_term(0.4999) == pytest.approx(0.48 * 3.5 + 0.34)
    assert corner_term(0.5) == pytest.approx(2.26)
    assert corner_term(1.0) == pytest.approx(2.26)


# ----------------------------------------------------------------------------
# Published figures of the reference thesis (Table 4.14)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a, b, l, c, published", [
    (0.44, 0.44, 0.48, 0.01,  5.31),
    (2.0,  2.1,  0.48, 0.01, 18.74),
])
def test_thesis_values(a, b, l, c, published):
    assert giraldo_wl(a, l, c, b) == pytest.approx(published, rel=5e-3)


def test_long_channel_floor():
    l = 0.5
    edge = 2 * 0.05 * l
    previous = math.inf
    for excess in (1e-1, 1e-3, 1e-6, 1e-12):
        wl = giraldo_wl(edge * (1 + excess), l)
        assert 2.26 < wl < previous
        previous = wl
    assert previous == pytest.approx(2.26, rel=1e-2)


# ----------------------------------------------------------------------------
# Garbled geometries
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a, l, c, b, message", [
    (0.05,         0.5, 0.0, None, "must exceed 2 alpha L"),
    (0.45,         0.5, 0.2, None, "must exceed 2 alpha L"),
    (2.0,          0.5, 0.0, 0.04, "must exceed 2 alpha L"),
    (0.0,          0.5, 0.0, None, "positive"),
    (-1.0,         0.5, 0.0, None, "positive"),
    (2.0,          0.0, 0.0, None, "positive"),
    (2.0,         -0.5, 0.0, None, "positive"),
    (2.0,          0.5, 0.0, -1.0, "positive"),
    (2.0,          0.5, -0.1, None, "corner cut"),
    (None,         0.5, 0.0, None, "must be a number"),
    (2.0,          None, 0.0, None, "must be a number"),
    ("2.0",        0.5, 0.0, None, "must be a number"),
    (True,         0.5, 0.0, None, "must be a number"),
    (2.0,          0.5, False, None, "must be a number"),
    (math.nan,     0.5, 0.0, None, "finite"),
    (2.0,     math.inf, 0.0, None, "finite"),
    (2.0,          0.5, 0.0, math.inf, "finite"),
])
def test_garbled_geometry(a, l, c, b, message):
    with pytest.raises(EltError, match=message):
        giraldo_wl(a, l, c, b)
    with pytest.raises(EltError, match=message):
        Elt(a=a, l=l, c=c, b=b)


@pytest.mark.parametrize("text", [
    "* elt a=3.25 l=0.5 c=0",
    "* elt a=3.25 l=0.5 c=0 form=square",
    "* elt l=0.5 c=0 form=inner",
    "* elt a=3.25 c=0 form=inner",
    "* elt a=3.25x l=0.5 c=0 form=inner",
    "* elt a=3.25 l= c=0 form=inner",
    "* elt a=3.25 l=0.5 c=0 d=1 form=inner",
    "* mos a=3.25 l=0.5 c=0 form=inner",
    "XM1 d g s b sg13_lv_nmos w=1u l=0.5u",
    "",
])
def test_garbled_comment(text):
    with pytest.raises(EltError):
        parse_comment(text)


def test_comment_round_trip_with_reason():
    elt = Elt(a=3.25, b=4.0, l=0.5, c=0.1)
    parsed = parse_comment(elt.comment() + "  fold sink")
    assert parsed == elt
    assert parse_comment(Elt(a=4.0, l=0.5, symmetric=True).comment()).symmetric


# ----------------------------------------------------------------------------
# Pseudo-symmetric form
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a, b, l, c", [(4.0, None, 0.5, 0.0), (3.5, 5.0, 0.3, 0.1)])
def test_pseudo_symmetric_areas(a, b, l, c):
    elt = Elt(a=a, b=b, l=l, c=c, symmetric=True)
    ad, as_, _, _ = elt.junctions()
    assert as_ == pytest.approx(ad, abs=1e-9)
    assert elt.ring_width() >= 0.30


def test_pseudo_symmetric_ring_too_narrow():
    # inner 1 um2 over a 2 x 2 um gate outline needs a ring of 0.118 um
    with pytest.raises(EltError, match="pseudo-symmetric ring"):
        Elt(a=1.0, l=0.5, symmetric=True)


# ----------------------------------------------------------------------------
# Netlist scan
# ----------------------------------------------------------------------------
NMOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text):
    """Value of a SPICE number with its scale suffix, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@pytest.mark.parametrize("text, value", [
    ("1.5u", 1.5e-6), ("3p", 3e-12), ("2f", 2e-15), ("4n", 4e-9), ("7m", 7e-3), ("7M", 7e-3),
    ("2k", 2e3), ("3meg", 3e6), ("3MEG", 3e6), ("1e-6", 1e-6), ("0.25um", 0.25e-6),
    ("1.2E3", 1.2e3), (".5", 0.5), ("-2", -2.0), ("10pF", 10e-12),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["u1", "{w}", "'2*w'", "1.2.3", "", "e5"])
def test_spice_number_garbled(text):
    assert spice_number(text) is None


def logical_lines(path):
    """(first line number, text) of a netlist with continuations joined."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+"):
            for index in range(len(lines) - 1, -1, -1):
                if lines[index][1] and not lines[index][1].startswith("*"):
                    lines[index] = (lines[index][0], lines[index][1] + " " + text[1:].strip())
                    break
            continue
        lines.append((number, text))
    return lines


def split_instance(text):
    """Positional tokens and lower-case parameters of an instance line."""
    text = re.split(r"\s[;$]", " " + text)[0]
    text = re.sub(r"\s*=\s*", "=", text)
    positional, parameters = [], {}
    for token in text.split():
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(token)
    return positional, parameters


def is_instance(text):
    return bool(text) and not text.startswith(("*", ".", "+"))


def check_elt(comment, parameters):
    """Faults of one NMOS line against the ELT comment above it."""
    if not comment.startswith("*"):
        return ["no '* elt' comment directly above"]
    try:
        elt = parse_comment(comment)
    except EltError as error:
        return [str(error)]
    faults = []
    if "m" in parameters:
        faults.append("carries m=")
    ad, as_, pd, ps = elt.junctions()
    expected = {"w": (elt.w(), 1e6), "ad": (ad, 1e12), "as": (as_, 1e12),
                "pd": (pd, 1e6), "ps": (ps, 1e6)}
    for key, (value, unit) in expected.items():
        given = spice_number(parameters.get(key, ""))
        if given is None:
            faults.append(f"{key} missing or not a number")
        elif not math.isclose(given * unit, value, rel_tol=1e-3):
            faults.append(f"{key} = {given * unit:.4f} but the comment gives {value:.4f}")
    length = spice_number(parameters.get("l", ""))
    if length is None or not math.isclose(length * 1e6, elt.l, rel_tol=1e-9):
        faults.append(f"l = {parameters.get('l')} but the comment gives {elt.l:g}u")
    if elt.magic_excess() > 0.08:
        faults.append(f"Magic's W is {100 * elt.magic_excess():.1f}% above Giraldo's")
    if elt.s_over_l() < 6.5 - 1e-9:
        faults.append(f"s/L = {elt.s_over_l():.2f} is below 6.5")
    return faults


def scan_nmos(files):
    """Count of NMOS lines and the faults of those that are not ELTs."""
    count, faults = 0, []
    for path in files:
        previous = ""
        for number, text in logical_lines(path):
            if is_instance(text):
                positional, parameters = split_instance(text)
                if positional[-1].lower() in NMOS_MODELS:
                    count += 1
                    found = check_elt(previous, parameters)
                    if found:
                        faults.append(f"{path.name}:{number} {positional[0]}: {'; '.join(found)}")
            previous = text
    return count, faults


def scan_multiplier(files):
    """X lines of the project's own subcircuits that carry m=."""
    names = set()
    for path in files:
        for _, text in logical_lines(path):
            if text.lower().startswith(".subckt"):
                names.add(text.split()[1].lower())
    faults = []
    for path in files:
        for number, text in logical_lines(path):
            if is_instance(text) and text[0] in "xX":
                positional, parameters = split_instance(text)
                if positional[-1].lower() in names and "m" in parameters:
                    faults.append(f"{path.name}:{number} {positional[0]}: m= on {positional[-1]}")
    return faults


GOOD = """\
.subckt pair D1 D2 G S B
* elt a=3.25 l=0.5 c=0 form=inner  fold sink
XMN1 D1 G S B sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=4 l=0.5 c=0 form=ps  chopper
XMN2 D2 G S B sg13_lv_nmos w=17.0298u
+ l=0.5u ad=16.0000p as=16.0000p
+ pd=16.0000u ps=25.6125u
XP1 D1 G S B sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pair
.subckt top A B G S
X1 A B G S S pair
.ends top
"""


def write_netlist(folder, text):
    path = folder / "block.spice"
    path.write_text(text)
    return [path]


def test_scan_accepts_tool_lines(tmp_path):
    files = write_netlist(tmp_path, GOOD)
    assert scan_nmos(files) == (2, [])
    assert scan_multiplier(files) == []


@pytest.mark.parametrize("old, new, fault", [
    ("* elt a=3.25 l=0.5 c=0 form=inner  fold sink\n", "", "no '* elt' comment"),
    ("* elt a=3.25 l=0.5 c=0 form=inner  fold sink\n",
     "* elt a=3.25 l=0.5 c=0 form=inner\n\n", "no '* elt' comment"),
    ("w=14.0297u", "w=14.1u", "w = 14.1000"),
    ("w=14.0297u", "w=14.0297n", "w = 0.0140"),
    ("as=6.2424p", "as=6.2424u", "as = "),
    ("l=0.5u ad=10", "l=0.6u ad=10", "l = 0.6u"),
    ("ps=19.7200u", "ps={p}", "ps missing"),
    ("ps=19.7200u", "ps=19.7200u m=2", "carries m="),
    ("form=ps  chopper", "form=square", "garbled elt comment"),
    ("+ pd=16.0000u", "+ pd=18.0000u", "pd = 18.0000"),
])
def test_scan_finds_faults(tmp_path, old, new, fault):
    assert old in GOOD
    count, faults = scan_nmos(write_netlist(tmp_path, GOOD.replace(old, new, 1)))
    assert count == 2
    assert len(faults) == 1 and fault in faults[0]


def test_scan_finds_small_ring(tmp_path):
    text = GOOD.replace("* elt a=3.25 l=0.5 c=0", "* elt a=3 l=0.5 c=0")
    elt = Elt(a=3.0, l=0.5)
    ad, as_, pd, ps = elt.junctions()
    text = text.replace("w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u",
                        f"w={elt.w():.4f}u l=0.5u ad={ad:.4f}p as={as_:.4f}p pd={pd:.4f}u ps={ps:.4f}u")
    assert "w=14.0297u" not in text
    _, faults = scan_nmos(write_netlist(tmp_path, text))
    assert len(faults) == 1 and "s/L = 6.00" in faults[0]


def test_scan_finds_multiplier(tmp_path):
    files = write_netlist(tmp_path, GOOD.replace("X1 A B G S S pair", "X1 A B G S S pair m=2"))
    assert len(scan_multiplier(files)) == 1


def test_ip_nmos_are_elts():
    files = sorted(IP.glob("*.spice"))
    assert files, "ip/ holds no .spice file"
    count, faults = scan_nmos(files)
    print(f"NMOS lines: {count}")
    print(f"non-ELT NMOS: {len(faults)}")
    for fault in faults:
        print(fault)
    assert not faults


def test_ip_no_multiplier():
    faults = scan_multiplier(sorted(IP.glob("*.spice")))
    assert not faults, "\n".join(faults)


# ----------------------------------------------------------------------------
# Rewriting
# ----------------------------------------------------------------------------
def test_rewrite_makes_lines_anew():
    text = ("* elt a=2 l=0.13 c=0 form=ps  chopper\n"
            "XM1 A PH1 B VSS sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u\n"
            "XMP1 A G VDD VDD sg13_lv_pmos w=1u l=0.13u\n")
    lines = rewrite(text).split("\n")
    expected = Elt(a=2, l=0.13, symmetric=True).line("XM1", "A", "PH1", "B", "VSS")
    assert lines[1] == expected
    assert lines[0] == "* elt a=2 l=0.13 c=0 form=ps  chopper"
    assert lines[2] == "XMP1 A G VDD VDD sg13_lv_pmos w=1u l=0.13u"


def test_rewrite_keeps_ip_lines():
    for path in IP.glob("*.spice"):
        text = path.read_text()
        assert rewrite(text) == text, path.name


def test_rewrite_garbled():
    with pytest.raises(EltError):
        rewrite("* elt a=2 l=0.13 c=0 form=ps\nXMP1 A G VDD VDD sg13_lv_pmos w=1u l=0.13u\n")
    with pytest.raises(EltError):
        rewrite("* elt a=2 l=0.13 form=round\nXM1 A G S VSS sg13_lv_nmos w=1u l=0.13u\n")
