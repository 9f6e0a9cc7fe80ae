# ----------------------------------------------------------------------------
# test_drc.py : DRC reports with ELT gate bends set apart
# ----------------------------------------------------------------------------
import pytest

from riegel import drc
from riegel.drc import DrcError, Marker

RING = (0.57, -1.65, 3.17, 1.3)        # chop_fb's first ring gate, um

MAGIC_LOG = """\
    12  No bends in transistors (Gat.f)
marker Gat.f 0.865 0.995 0.87 1
marker Gat.f 2.87 0.995 2.875 1
magic drc: 2 errors
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item>
   <category>'Gat.f'</category>
   <cell>cell</cell>
   <values>
    <value>polygon: (1.72,-1.65;1.72,-1.3;0.57,-1.3;0.57,1.3;3.17,1.3;3.17,-1.3;2.02,-1.3;2.02,-1.65/0.87,-1;2.87,-1;2.87,1;0.87,1)</value>
   </values>
  </item>
  <item>
   <category>'M1.b'</category>
   <cell>cell</cell>
   <values>
    <value>edge-pair: (5,0;5,1)|(5.1,1;5.1,0)</value>
   </values>
  </item>
 </items>
</report-database>
"""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_magic_markers():
    markers = drc.read_magic(MAGIC_LOG)
    assert markers == [Marker("Gat.f", (0.865, 0.995, 0.87, 1.0)), Marker("Gat.f", (2.87, 0.995, 2.875, 1.0))]


def test_magic_unfinished_fails():
    with pytest.raises(DrcError, match="did not finish"):
        drc.read_magic(MAGIC_LOG.replace("magic drc: 2 errors\n", ""))


def test_magic_total_disagrees():
    with pytest.raises(DrcError, match="lists 2 markers but totals 3"):
        drc.read_magic(MAGIC_LOG.replace("2 errors", "3 errors"))


def test_magic_garbled_marker():
    with pytest.raises(DrcError, match="garbled"):
        drc.read_magic(MAGIC_LOG.replace("0.865 0.995", "0.865"))


def test_lyrdb_markers():
    markers = drc.read_lyrdb(LYRDB)
    assert markers[0] == Marker("Gat.f", RING)
    assert markers[1] == Marker("M1.b", (5.0, 0.0, 5.1, 1.0))


def test_lyrdb_garbled():
    with pytest.raises(DrcError):
        drc.read_lyrdb(LYRDB[:200])
    with pytest.raises(DrcError, match="no coordinates"):
        drc.read_lyrdb(LYRDB.replace("edge-pair: (5,0;5,1)|(5.1,1;5.1,0)", "edge-pair"))


def test_klayout_total():
    assert drc.klayout_total("x\nNumber of DRC errors for maximum rule set: 7\n") == 7
    with pytest.raises(DrcError, match="did not finish"):
        drc.klayout_total("Traceback (most recent call last):\n")


def test_report_path(tmp_path):
    with pytest.raises(DrcError, match="0 "):
        drc.report_path(tmp_path)
    (tmp_path / "cell_cell_full.lyrdb").write_text(LYRDB)
    assert drc.report_path(tmp_path).name == "cell_cell_full.lyrdb"


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def test_ring_bends_pass():
    verdict = drc.judge(drc.read_magic(MAGIC_LOG), [RING])
    assert verdict.passed
    assert (verdict.ring_markers, verdict.rings_marked, verdict.rings) == (2, 1, 1)


def test_other_rule_fails():
    verdict = drc.judge(drc.read_lyrdb(LYRDB), [RING])
    assert not verdict.passed
    assert [m.rule for m in verdict.others] == ["M1.b"]
    assert verdict.ring_markers == 1


def test_bend_off_ring_fails():
    # the same bend on a PMOS gate beside the ring
    verdict = drc.judge([Marker("Gat.f", (4.0, 0.0, 4.2, 0.2))], [RING])
    assert not verdict.passed
    assert verdict.ring_markers == 0


def test_bend_straddling_ring_fails():
    verdict = drc.judge([Marker("Gat.f", (3.0, 0.0, 3.3, 0.2))], [RING])
    assert not verdict.passed


def test_ring_order_irrelevant():
    other = (10.0, -1.65, 12.6, 1.3)
    for rings in ([RING, other], [other, RING]):
        verdict = drc.judge([Marker("Gat.f", (0.865, 0.995, 0.87, 1.0)), Marker("Gat.f", (11, 0, 11.1, 0.1))], rings)
        assert verdict.passed and verdict.rings_marked == 2
