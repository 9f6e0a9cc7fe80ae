# ----------------------------------------------------------------------------
# test_area.py : estimated area of the blocks not yet drawn
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from riegel import area

CASES     = Path(__file__).resolve().parent / "cases" / "area"
SCHEMATIC = str(CASES / "{cell}.spice")


def test_footprints():
    assert area.footprint("XC1 A B cap_cmim w=10u l=10u") == pytest.approx((11.2 ** 2, 0.0))
    assert area.footprint("XM1 A B C D sg13_lv_pmos w=2u l=1u ad=1p as=1p") == pytest.approx((0.0, 4.0))
    assert area.footprint("XR1 A B C rhigh w=0.5u l=100u") == pytest.approx((0.0, 150.0))
    assert area.footprint("XSUB A B C drawn") == (0.0, 0.0)


def test_estimate_known_ratio():
    ratio, areas = area.estimate({"drawn": 308.0}, ["undrawn"], SCHEMATIC)
    assert ratio == pytest.approx(2.0)
    assert areas["undrawn"] == pytest.approx(125.44 + 2.0 * (2.0 + 3.0 + 2.0))


def test_ratio_follows_drawn_area():
    small, _ = area.estimate({"drawn": 154.0}, [], SCHEMATIC)
    large, _ = area.estimate({"drawn": 616.0}, [], SCHEMATIC)
    assert (small, large) == pytest.approx((1.0, 4.0))


@pytest.mark.parametrize("drawn, blocks", [
    ({"garbled": 100.0}, []),
    ({"missing": 100.0}, []),
    ({"drawn": 0.0}, []),
    ({}, ["undrawn"]),
])
def test_bad_input_fails(drawn, blocks):
    with pytest.raises(area.AreaError):
        area.estimate(drawn, blocks, SCHEMATIC)
