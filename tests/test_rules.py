# ----------------------------------------------------------------------------
# test_rules.py : LU.b and wide-metal spacing on small drawn GDS
# ----------------------------------------------------------------------------
import pytest

from riegel import rules

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def gds(path, shapes):
    """A one-cell GDS of {layer: [(x1, y1, x2, y2) um, ...]}."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def found(path, rule):
    return [v for v in rules.check(path)[1] if v.rule == rule]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.1, -0.1, 1.1, 1.1)], CONT: [(0.42, 0.42, 0.58, 0.58)]}


def with_nplus(*boxes, tie=TIE):
    shapes = {layer: list(value) for layer, value in tie.items()}
    shapes.setdefault(ACTIV, []).extend(boxes)
    return shapes


def test_latchup_near_tie_passes(tmp_path):
    assert found(gds(tmp_path / "a.gds", with_nplus((10, 0, 15, 1))), "LU.b") == []


def test_latchup_far_part_fails(tmp_path):
    # starts 9 um from the tie and runs to 26 um: the kit's deck passes it
    violations = found(gds(tmp_path / "a.gds", with_nplus((10, 0, 26, 1))), "LU.b")
    assert len(violations) == 1
    x1, _, x2, _ = violations[0].box
    assert x1 == pytest.approx(21.0, abs=0.01) and x2 == pytest.approx(26.0)


def test_latchup_edge_of_reach(tmp_path):
    # corner at (20.5, 1): 19.5 um from the tie's corner at (1, 1) passes, 20.5 fails
    assert found(gds(tmp_path / "a.gds", with_nplus((10, 0, 20.5, 1))), "LU.b") == []
    assert len(found(gds(tmp_path / "b.gds", with_nplus((10, 0, 21.5, 1))), "LU.b")) == 1


def test_latchup_inside_nwell_ignored(tmp_path):
    shapes = with_nplus((40, 0, 45, 1))
    shapes[NWELL] = [(39, -1, 46, 2)]
    assert found(gds(tmp_path / "a.gds", shapes), "LU.b") == []


def test_latchup_tie_without_contact_does_not_count(tmp_path):
    tie = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.1, -0.1, 1.1, 1.1)]}
    assert len(found(gds(tmp_path / "a.gds", with_nplus((10, 0, 15, 1), tie=tie)), "LU.b")) == 1


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def lines(layer, width, space, length, run=None, other_width=None):
    """Two vertical lines, the second shifted up so that they run side by side for run um."""
    run = length if run is None else run
    other = width if other_width is None else other_width
    return {layer: [(0, 0, width, length), (width + space, length - run, width + space + other, 2 * length - run)]}


@pytest.mark.parametrize("layer, rule, width, passing, failing", [
    (METAL1, "M1.e", 0.5, 0.22, 0.20),
    (METAL2, "M2.e", 0.5, 0.24, 0.22),
])
def test_wide_line_space(tmp_path, layer, rule, width, passing, failing):
    assert found(gds(tmp_path / "a.gds", lines(layer, width, passing, 5)), rule) == []
    violations = found(gds(tmp_path / "b.gds", lines(layer, width, failing, 5)), rule)
    assert len(violations) == 1
    assert "needs" in violations[0].detail and f"{failing:.3f}" in violations[0].detail


def test_narrow_lines_not_wide(tmp_path):
    # exactly 0.3 um is not wider than 0.3 um
    assert found(gds(tmp_path / "a.gds", lines(METAL1, 0.3, 0.19, 5)), "M1.e") == []
    assert len(found(gds(tmp_path / "b.gds", lines(METAL1, 0.31, 0.19, 5)), "M1.e")) == 1


def test_wide_beside_narrow_fails(tmp_path):
    assert len(found(gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.2, 5, other_width=0.16)), "M1.e")) == 1


def test_short_run_passes(tmp_path):
    assert found(gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.2, 5, run=1.0)), "M1.e") == []
    assert len(found(gds(tmp_path / "b.gds", lines(METAL1, 0.5, 0.2, 5, run=1.1)), "M1.e")) == 1


def test_notch_of_one_line_fails(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 5), (0.7, 0, 0.9, 5), (0, -0.3, 0.9, 0)]}
    assert len(found(gds(tmp_path / "a.gds", shapes), "M1.e")) == 1


def test_very_wide_lines(tmp_path):
    assert found(gds(tmp_path / "a.gds", lines(METAL1, 12, 0.6, 12)), "M1.f") == []
    assert len(found(gds(tmp_path / "b.gds", lines(METAL1, 12, 0.5, 12)), "M1.f")) == 1
    assert found(gds(tmp_path / "c.gds", lines(METAL2, 12, 0.5, 12, run=10)), "M2.f") == []


def test_topmetal2(tmp_path):
    assert found(gds(tmp_path / "a.gds", lines(TOPMETAL2, 6, 5, 60)), "TM2.bR") == []
    assert len(found(gds(tmp_path / "b.gds", lines(TOPMETAL2, 6, 4, 60)), "TM2.bR")) == 1
    assert found(gds(tmp_path / "c.gds", lines(TOPMETAL2, 6, 4, 60, run=40)), "TM2.bR") == []
    assert found(gds(tmp_path / "d.gds", lines(TOPMETAL2, 5, 4, 60)), "TM2.bR") == []


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_not_a_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no cell"):
        rules.check(gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.3, 5)), "other")


def test_command_exit_codes(tmp_path):
    assert rules.main([gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.3, 5))]) == 0
    assert rules.main([gds(tmp_path / "b.gds", lines(METAL1, 0.5, 0.2, 5))]) == 1
