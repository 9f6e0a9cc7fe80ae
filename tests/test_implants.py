# ----------------------------------------------------------------------------
# test_implants.py : resistor implants added to a GDS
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


def listed(tmp_path, text="rhigh -0.2 -0.2 0.7 11.1\n"):
    path = tmp_path / "cell.resistors"
    path.write_text(text)
    return str(path)


def test_layers_added(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds")
    assert implants.main([str(gds), listed(tmp_path)]) == 0
    for layer in (implants.NSD, implants.EXTBLOCK):
        box = read(gds, layer).bbox()
        assert (box.left, box.bottom, box.right, box.top) == (-180, -180, 680, 11040)


def test_rppd_gets_extblock_only(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds")
    assert implants.main([str(gds), listed(tmp_path, "rppd -0.2 -0.2 0.7 11.1\n")]) == 0
    assert read(gds, implants.NSD).is_empty()
    box = read(gds, implants.EXTBLOCK).bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-180, -180, 680, 11040)


def test_psd_not_the_resistor_fails(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds", psd_grow=0.5)
    before = gds.read_bytes()
    assert implants.main([str(gds), listed(tmp_path)]) == 1
    assert gds.read_bytes() == before


@pytest.mark.parametrize("text, code", [
    (None, 1),                                      # no list: rhigh or rppd unknown
    ("rhigh 5 5 6 6\n", 1),                         # body in no listed box
    ("rhigh -0.2 -0.2 0.7 11.1\nrppd 5 5 6 6\n", 1),  # a listed box with no body
    ("rhigh -0.2 -0.2 0.7\n", 2),                   # garbled line
    ("nokit -0.2 -0.2 0.7 11.1\n", 2),              # unknown model
])
def test_bad_resistor_list_fails(tmp_path, text, code):
    gds = resistor_gds(tmp_path / "cell.gds")
    before = gds.read_bytes()
    args = [str(gds)] + ([] if text is None else [listed(tmp_path, text)])
    assert implants.main(args) == code
    assert gds.read_bytes() == before


def test_no_resistor_untouched(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("cell").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    before = gds.read_bytes()
    assert implants.main([str(gds)]) == 0
    assert implants.main([str(gds), listed(tmp_path, "")]) == 0
    assert gds.read_bytes() == before


def test_missing_file_fails(tmp_path):
    assert implants.main([str(tmp_path / "none.gds")]) == 2


def test_already_marked_fails(tmp_path):
    gds = resistor_gds(tmp_path / "cell.gds")
    assert implants.main([str(gds), listed(tmp_path)]) == 0
    assert implants.main([str(gds), listed(tmp_path)]) == 1
