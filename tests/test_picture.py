# ----------------------------------------------------------------------------
# test_picture.py : the PNG of the drawn cells
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("picture", ROOT / "layout" / "picture.py")
picture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(picture)


def cell_gds(path, name, width):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, 5))
    layout.write(str(path))
    return path


def test_cells_side_by_side(tmp_path):
    paths = [cell_gds(tmp_path / "a.gds", "a", 10), cell_gds(tmp_path / "b.gds", "b", 20)]
    layout, top = picture.combine(paths)
    box = top.dbbox()
    assert (box.left, box.right) == (0.0, 10 + picture.GAP + 20)
    out = tmp_path / "cells.png"
    assert picture.main([str(out)] + [str(p) for p in paths]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    assert picture.main([str(tmp_path / "x.png"), str(tmp_path / "none.gds")]) == 2
