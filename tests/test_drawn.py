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
