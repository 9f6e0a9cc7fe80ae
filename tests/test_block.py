# ----------------------------------------------------------------------------
# test_block.py : schematic reading and strap check of layout/block.tcl
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"


def tcl(script, tmp_path):
    assert shutil.which("tclsh"), "tclsh is not installed"
    sources = "".join(f"source {LAYOUT / name}\n" for name in ("elt.tcl", "row.tcl", "parts.tcl", "block.tcl"))
    (tmp_path / "probe.tcl").write_text(sources + script)
    return subprocess.run(["tclsh", str(tmp_path / "probe.tcl")], capture_output=True, text=True, timeout=60)


def test_cmfb_devices(tmp_path):
    done = tcl(f"""
set circuit [block::schematic {ROOT / 'ip' / 'cmfb.spice'} cmfb]
set kinds [dict create]
dict for {{name device}} [dict get $circuit devices] {{ dict incr kinds [lindex $device 0] }}
puts [dict get $circuit ports]
puts [lsort -stride 2 [dict get $kinds]]
puts [dict get [dict get $circuit devices] XRA1]
puts [dict get [dict get $circuit devices] XMNSC]
""", tmp_path)
    assert done.returncode == 0, done.stderr
    ports, kinds, resistor, elt = done.stdout.splitlines()
    assert ports == "OUTP OUTN VCM VCTRL IBCM VDDA VSS"
    assert kinds == "elt 6 pmos 8 rhigh 4"
    assert resistor == "rhigh {TAIL_A SOURCE_A1 VSS} {0.5 51}"
    assert elt == "elt {SENSE_TOP SENSE_TOP SENSE VSS} {1.95 0.3 0 inner}"


def test_foreign_device_refused(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt cell A B VSS\nR1 A B 1k\n.ends cell\n")
    done = tcl(f"block::schematic {spice} cell\n", tmp_path)
    assert done.returncode != 0 and "R1" in done.stderr


def test_nmos_without_elt_comment_refused(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt cell A B VSS\nXM1 A B A VSS sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    done = tcl(f"block::schematic {spice} cell\n", tmp_path)
    assert done.returncode != 0 and "no elt comment" in done.stderr


@pytest.mark.parametrize("straps, passes", [
    # 0.3 um straps 0.51 um apart leave exactly M2.b
    ("{A 0 0 5} {B 0.51 0 5}", True),
    ("{A 0 0 5} {B 0.50 0 5}", False),
    ("{A 0.50 0 5} {B 0 0 5}", False),
    # same net may touch, spans apart by M2.b may share x
    ("{A 0 0 5} {A 0.2 0 5}", True),
    ("{A 0 0 5} {B 0 5.51 9}", True),
    ("{A 0 0 5} {B 0 5.50 9}", False),
])
def test_strap_spacing(tmp_path, straps, passes):
    done = tcl(f"block::check_straps [list {straps}]\nputs ok\n", tmp_path)
    assert (done.returncode == 0) == passes, done.stderr
