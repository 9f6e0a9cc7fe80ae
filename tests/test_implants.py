# ----------------------------------------------------------------------------
# test_implants.py : rhigh's nSD and EXTBlock added to a GDS
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("implants", ROOT / "layout" / "implants.py")
implants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(implants)


def resistor_gds(path, psd_grow=0.18):
    """One rhigh as Magic writes it: body on PolyRes, GatPoly heads, pSD around."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    top.shapes(layout.layer(128, 0)).insert(db.DBox(0, 0.43, 0.5, 10.43))
    for y in (0.0, 10.43):
        top.shapes(layout.layer(5, 0)).insert(db.DBox(0, y, 0.5, y + 0.43))
    g = psd_grow
    top.shapes(layout.layer(14, 0)).insert(db.DBox(-g, -g, 0.5 + g, 10.86 + g))
    layout.write(str(path))
    return path


def read(path, layer):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_layers_added(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds")
    assert implants.main([str(gds)]) == 0
    for layer in (implants.NSD, implants.EXTBLOCK):
        box = read(gds, layer).bbox()
        assert (box.left, box.bottom, box.right, box.top) == (-180, -180, 680, 11040)


def test_psd_not_the_resistor_fails(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds", psd_grow=0.5)
    before = gds.read_bytes()
    assert implants.main([str(gds)]) == 1
    assert gds.read_bytes() == before


def test_no_resistor_untouched(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("cell").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    before = gds.read_bytes()
    assert implants.main([str(gds)]) == 0
    assert gds.read_bytes() == before


def test_missing_file_fails(tmp_path):
    assert implants.main([str(tmp_path / "none.gds")]) == 2


def test_already_marked_fails(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds")
    assert implants.main([str(gds)]) == 0
    assert implants.main([str(gds)]) == 1
