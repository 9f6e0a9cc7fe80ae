# ----------------------------------------------------------------------------
# test_drawn.py : ELT widths of a drawn cell and the LVS schematic
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from riegel import drawn
from riegel.elt import giraldo_wl

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Drawn ring, a GDS made here
# ----------------------------------------------------------------------------
# Ring of chop_in: a = 2.0 um, l = 0.13 um, c = 0, gate exit 0.3 um wide
# leaving the bottom across a 0.39 um source ring. Giraldo's W/L 63.358
# (riegel.elt); Magic extracts w = 8.35 um, l = 0.13 um, W/L 64.231, +1.4 %.
EXT = """\
timestamp 1
version 8.3
tech ihp-sg13g2
scale 1000 1 0.5
device msubckt sg13_lv_nmos 1000 -226 1001 -225 l=26 w=1670 "VSS" "PG1" 60 0 "AP" 1904 160680,4276 "INP" 1600 160000,1600
"""

SCHEMATIC = """\
.subckt cell INP AP PG1 VSS
* elt a=2 l=0.13 c=0 form=ps
XM1 INP PG1 AP VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
CWAP AP VSS 30f
.ends cell
"""


def ring_gds(path, a=2.0, l=0.13, x=6.13, y=0.0, square=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    activ, poly = layout.layer(1, 0), layout.layer(5, 0)
    h, g, r = a / 2, a / 2 + l, a / 2 + l + 0.39

    def box(x1, y1, x2, y2):
        return db.DBox(x + x1, y + y1, x + x2, y + y2)

    top.shapes(activ).insert(box(-r, -r, r, r))
    inner_top = h if square else h + 0.1
    for band in (box(-g, -g, g, -h), box(-g, inner_top, g, g), box(-g, -g, -h, g), box(h, -g, g, g),
                 box(-0.15, -r - 0.5, 0.15, -g)):
        top.shapes(poly).insert(band)
    layout.write(str(path))
    return path


def test_ring_measured(tmp_path):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    assert len(rings) == 1
    ring = rings[0]
    assert (ring.a, ring.l, ring.c) == (2.0, 0.13, 0.0)
    # inner 2 x 2; source 3.04^2 - 2.26^2 less the 0.3 x 0.39 gate exit;
    # its outer edge 4 x 3.04 less the exit's 0.3
    assert ring.junctions == pytest.approx((4.0, 4.017, 8.0, 11.86), abs=1e-6)


def test_shared_source_fails(tmp_path):
    import klayout.db as db
    gds = ring_gds(tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("cell")
    # a second ring whose source diffusion abuts the first one's
    shift = db.DCplxTrans(3.04, 0).to_itrans(layout.dbu)
    for layer in (layout.layer(1, 0), layout.layer(5, 0)):
        top.shapes(layer).insert(db.Region(top.shapes(layer)).transformed(shift))
    layout.write(str(gds))
    with pytest.raises(drawn.DrawnError, match="shares its source diffusion"):
        drawn.read_rings(gds, "cell")


def test_known_widths(tmp_path):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    schematic = drawn.schematic_devices(SCHEMATIC, "cell")
    rows = drawn.widths(rings, drawn.read_ext(EXT), schematic)
    assert len(rows) == 1
    row = rows[0]
    assert row.name == "XM1"
    assert row.giraldo_wl == pytest.approx(giraldo_wl(2.0, 0.13), rel=1e-9)
    assert row.giraldo_wl == pytest.approx(63.358, abs=1e-3)
    assert row.magic_wl == pytest.approx(8.35 / 0.13, rel=1e-9)
    assert row.excess == pytest.approx(0.0138, abs=5e-4)
    assert row.schematic_wl == pytest.approx(8.2366 / 0.13, rel=1e-6)


def test_ext_units():
    device = drawn.read_ext(EXT)[0]
    assert (device.w, device.l) == (pytest.approx(8.35), pytest.approx(0.13))
    assert (device.x, device.y) == (pytest.approx(5.0), pytest.approx(-1.13))
    assert device.gate == "PG1" and device.channel == frozenset({"AP", "INP"})
    assert device.body == "VSS" and device.inner == "INP"


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    EXT.replace("scale 1000 1 0.5\n", ""),
    EXT.replace("l=26 ", ""),
    EXT.replace('"INP" 1600', "1600"),
    EXT.replace("device msubckt sg13_lv_nmos 1000 -226", "device msubckt sg13_lv_nmos x -226"),
])
def test_garbled_ext_fails(text):
    with pytest.raises(drawn.DrawnError):
        drawn.read_ext(text)


def test_device_off_ring_fails(tmp_path):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    moved = drawn.read_ext(EXT.replace(" 1000 -226 1001 -225", " 3000 -226 3001 -225"))
    with pytest.raises(drawn.DrawnError, match="holds 0"):
        drawn.widths(rings, moved)


def test_length_disagreement_fails(tmp_path):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    with pytest.raises(drawn.DrawnError, match="differs"):
        drawn.widths(rings, drawn.read_ext(EXT.replace("l=26", "l=52")))


def test_pmos_gate_in_nwell_left_out(tmp_path):
    import klayout.db as db
    gds = ring_gds(tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("cell")
    pmos = db.DBox(20, 0, 21, 4)
    top.shapes(layout.layer(1, 0)).insert(db.DBox(19, 1, 22, 3))
    top.shapes(layout.layer(5, 0)).insert(pmos)
    layout.write(str(gds))
    # a bare gate outside NWell is no ring
    with pytest.raises(drawn.DrawnError, match="not a ring"):
        drawn.read_rings(gds, "cell")
    top.shapes(layout.layer(31, 0)).insert(db.DBox(18, -1, 23, 5))
    layout.write(str(gds))
    assert len(drawn.read_rings(gds, "cell")) == 1


def test_oblong_inner_diffusion_fails(tmp_path):
    with pytest.raises(drawn.DrawnError):
        drawn.read_rings(ring_gds(tmp_path / "cell.gds", square=False), "cell")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(drawn.DrawnError, match="no cell"):
        drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "other")


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert drawn.main(["widths", str(tmp_path / "none.gds"), str(tmp_path / "none.ext"), "ip/chop_in.spice"]) == 2


def test_width_beyond_tolerance_fails(tmp_path):
    gds = ring_gds(tmp_path / "cell.gds")
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT.replace("w=1670", "w=1900"))
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    assert drawn.main(["widths", str(gds), str(ext), str(schematic)]) == 1
    ext.write_text(EXT)
    assert drawn.main(["widths", str(gds), str(ext), str(schematic)]) == 0


# ----------------------------------------------------------------------------
# Project's extraction
# ----------------------------------------------------------------------------
# Magic's netlist of the ring above, its ports in another order than the
# schematic's, with a zero capacitor, a floating piece of metal and Magic's
# inline comment.
MAGIC = """\
* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell VSS PG1 AP INP
X0 INP PG1 AP VSS sg13_lv_nmos ad=4p pd=8u as=4.017p ps=21.38u w=8.35u l=0.13u
C0 AP PG1 1.5f
C1 INP AP 0
C2 AP a_10_20# 0.25f
C3 AP VSS 0.002p $ **FLOATING
.ends
"""


def own(tmp_path, magic=MAGIC, ext=EXT):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    return drawn.own_extraction(magic, drawn.read_ext(ext), rings, SCHEMATIC, "cell")


def device_line(text):
    lines = [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(lines) == 1
    return lines[0][1:5], dict(word.split("=") for word in lines[0][6:])


def test_own_extraction_sizes_elt_from_ring(tmp_path):
    text, summary = own(tmp_path)
    nodes, values = device_line(text)
    assert nodes == ["INP", "PG1", "AP", "VSS"]
    # Giraldo's W of a = 2, l = 0.13, not Magic's 8.35 um mean edge
    assert values["w"] == "8.2366u" and values["l"] == "0.13u"
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("4.0000p", "4.0170p", "8.0000u", "11.8600u")
    assert "ps 21.38 -> 11.86" in summary[1] and "w 8.35 -> 8.2366" in summary[1]


def test_own_extraction_ports_and_wiring(tmp_path):
    text, summary = own(tmp_path)
    lines = text.splitlines()
    assert ".subckt cell INP AP PG1 VSS" in lines
    assert lines[-1] == ".ends cell"
    caps = {tuple(line.split()[1:]) for line in lines if line.startswith("Cw")}
    assert caps == {("AP", "PG1", "1.5e-15"), ("AP", "a_10_20#", "2.5e-16"), ("AP", "VSS", "2e-15")}
    assert "Rfloat0 a_10_20# 0 1e+15" in lines
    assert "3.8 fF" in summary[0]


def test_own_extraction_inner_drain_first(tmp_path):
    # Magic wrote the source ring first; the inner diffusion still takes ad and pd
    swapped = MAGIC.replace("X0 INP PG1 AP VSS sg13_lv_nmos ad=4p pd=8u as=4.017p ps=21.38u",
                            "X0 AP PG1 INP VSS sg13_lv_nmos ad=4.017p pd=21.38u as=4p ps=8u")
    nodes, values = device_line(own(tmp_path, swapped)[0])
    assert nodes == ["INP", "PG1", "AP", "VSS"]
    assert (values["ad"], values["ps"]) == ("4.0000p", "11.8600u")


@pytest.mark.parametrize("magic, match", [
    (MAGIC.replace(".subckt cell VSS PG1 AP INP", ".subckt cell VSS PG1 AP"), "ports"),
    (MAGIC.replace(".ends\n", ""), "no .ends"),
    (MAGIC.replace(".subckt cell", ".subckt other"), "one .subckt cell"),
    (MAGIC.replace("C0 AP PG1 1.5f", "C0 AP PG1 1.5x"), "capacitance"),
    (MAGIC.replace("C0 AP PG1 1.5f", "C0 AP PG1 -1.5f"), "negative"),
    (MAGIC.replace("C0 AP PG1 1.5f", "R0 AP PG1 15"), "unexpected"),
    (MAGIC.replace("w=8.35u", "w=9.2u"), "not those of its .ext"),
    (MAGIC.replace("X0 INP PG1 AP VSS sg13_lv_nmos", "X0 INP PG1 AP sg13_lv_nmos"), "garbled device"),
    (MAGIC.replace(" ps=21.38u", ""), "garbled ps"),
    (MAGIC + "X1 INP PG1 AP VSS sg13_lv_nmos ad=4p pd=8u as=4.017p ps=21.38u w=8.35u l=0.13u\n", "outside"),
])
def test_garbled_magic_netlist_fails(tmp_path, magic, match):
    with pytest.raises(drawn.DrawnError, match=match):
        own(tmp_path, magic)


def test_own_extraction_unclear_inner_fails(tmp_path):
    with pytest.raises(drawn.DrawnError, match="inner diffusion"):
        own(tmp_path, ext=EXT.replace('"INP" 1600', '"INP" 1904'))


def test_extracted_command(tmp_path):
    gds = ring_gds(tmp_path / "cell.gds")
    files = {name: tmp_path / name for name in ("cell.ext", "magic.spice", "schematic.spice")}
    for (name, path), text in zip(files.items(), (EXT, MAGIC, SCHEMATIC)):
        path.write_text(text)
    out = tmp_path / "cell.extracted.spice"
    args = ["extracted", str(gds), *map(str, files.values()), str(out)]
    assert drawn.main(args) == 0
    assert "w=8.2366u" in out.read_text()
    out.unlink()
    files["magic.spice"].write_text(MAGIC.replace("1.5f", "1.5q"))
    assert drawn.main(args) == 2
    assert not out.exists()


# ----------------------------------------------------------------------------
# Shorted dummies
# ----------------------------------------------------------------------------
DUMMY_EXT = EXT.replace('l=26 w=1670 "VSS" "PG1" 60 0 "AP" 1904 160680,4276 "INP" 1600 160000,1600',
                        'l=60 w=1892 "VSS" "VSS" 60 0 "VSS" 0 0 "VSS" 6076 245616,7360')


def test_dummy_length_not_judged(tmp_path):
    rings = drawn.read_rings(ring_gds(tmp_path / "cell.gds"), "cell")
    rows = drawn.widths(rings, drawn.read_ext(DUMMY_EXT))
    assert rows[0].name == "dummy" and rows[0].extracted.dummy


def test_dummy_rewritten_from_ring(tmp_path):
    magic = MAGIC.replace("X0 INP PG1 AP VSS sg13_lv_nmos ad=4p pd=8u as=4.017p ps=21.38u w=8.35u l=0.13u",
                          "X0 VSS VSS VSS VSS sg13_lv_nmos ad=6.1404p pd=36.8u as=0.40615n ps=3.01606m w=9.46u l=0.3u")
    nodes, values = device_line(own(tmp_path, magic, DUMMY_EXT)[0])
    assert nodes == ["VSS"] * 4
    assert (values["w"], values["l"], values["as"], values["ps"]) == ("8.2366u", "0.13u", "4.0170p", "11.8600u")


def test_shorted_dummies_dropped():
    text, count = drawn.without_dummies(
        "* x\n.subckt c A B VSS\nX0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u\n"
        "X1 A B A VSS sg13_lv_nmos w=1u l=1u\nX2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u\n.ends\n")
    assert count == 2
    assert "X1 A B A VSS" in text and "X0" not in text and "X2" not in text


def test_continued_line_refused():
    with pytest.raises(drawn.DrawnError, match="continued"):
        drawn.without_dummies("X0 A B C D sg13_lv_nmos\n+ w=1u l=1u\n")


# ----------------------------------------------------------------------------
# LVS schematic
# ----------------------------------------------------------------------------
def test_wire_loads_dropped():
    text = drawn.lvs_schematic(SCHEMATIC, "cell")
    assert "CWAP" not in text and "XM1" in text and text.rstrip().endswith(".ends cell")


def test_other_capacitor_refused():
    with pytest.raises(drawn.DrawnError, match="CIN"):
        drawn.lvs_schematic(SCHEMATIC.replace("CWAP", "CIN"), "cell")


def test_missing_subckt_refused():
    with pytest.raises(drawn.DrawnError):
        drawn.lvs_schematic(SCHEMATIC.replace(".ends cell\n", ""), "cell")


# ----------------------------------------------------------------------------
# The Magic procedure itself
# ----------------------------------------------------------------------------
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

PROBE = """\
source ELT
load probe
elt::draw 2 0.13 0 ps 0 0
elt::draw 2 0.3 0 ps 6 0
foreach bad [list {elt::draw 1.9 0.3 0 ps 12 0} {elt::parse "* elt a=2 form=ps"} {elt::draw 2 0.13 0 both 12 0}] {
    if {![catch $bad]} { error "accepted: $bad" }
}
extract all
ext2spice lvs
ext2spice -o probe.spice
"""


def test_magic_draws_known_elts(tmp_path):
    assert shutil.which("magic"), "magic is not installed"
    assert MAGIC_RC.exists(), f"no Magic setup at {MAGIC_RC}"
    (tmp_path / "probe.tcl").write_text(PROBE.replace("ELT", str(ROOT / "layout" / "elt.tcl")))
    env = dict(os.environ, SCRIPT=str(tmp_path / "probe.tcl"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / "layout" / "run.tcl")],
                          cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    assert "multiple lengths" not in done.stdout + done.stderr
    devices = [line.split() for line in (tmp_path / "probe.spice").read_text().splitlines() if line.startswith("X")]
    sizes = sorted([word for word in device if word[:2] in ("w=", "l=")] for device in devices)
    # a = 2: mean edge at l = 0.3, and 0.17 um under it at l = 0.13
    assert sizes == [["w=8.35u", "l=0.13u"], ["w=9.2u", "l=0.3u"]]
