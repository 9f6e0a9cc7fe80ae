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


# ----------------------------------------------------------------------------
# Resistor segments
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, count", [(196, 7), (48, 3), (51, 3), (85, 5), (0.5, 1), (30, 1)])
def test_segments_odd_and_short(tmp_path, length, count):
    done = tcl(f"puts [block::segments XR {length}]\n", tmp_path)
    assert done.returncode == 0, done.stderr
    assert int(done.stdout) == count


def test_segments_impossible_length_fails(tmp_path):
    # 40.96 um is 2^13 grid steps: no odd count but 1 divides it
    done = tcl("block::segments XR 40.96\n", tmp_path)
    assert done.returncode != 0 and "no odd number" in done.stderr


# ----------------------------------------------------------------------------
# Plan entries: units and dummies
# ----------------------------------------------------------------------------
DEVICES = """\
set devices [dict create \\
    XMP  {pmos {D G S B} {60 3.5}} \\
    XMN  {elt {D G S VSS} {3.25 0.5 0 inner}} \\
    XR   {rppd {S VSS VSS} {0.5 48}}]
"""


def instances(tmp_path, order):
    return tcl(DEVICES + f"foreach item [block::instances $devices {{{order}}}] {{ puts $item }}\n", tmp_path)


def test_units_and_dummies(tmp_path):
    done = instances(tmp_path, """
        DP {dummy XMP.1 net VDDA}  XMP.1 {G up}  XMP.2 {G up}  XMP.3 {G up}  XMP.4 {G up}
        DN {dummy XMN net VSS}  XMN {D up}  XR {R1 up}""")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "DP pmos {VDDA VDDA VDDA VDDA} {15.0 3.5} {dummy XMP.1 net VDDA}"
    assert lines[1] == "XMP.1 pmos {D G S B} {15.0 3.5} {G up}"
    assert lines[5] == "DN elt {VSS VSS VSS VSS} {3.25 0.5 0 inner} {dummy XMN net VSS}"
    assert lines[7] == "XR rppd {S VSS VSS} {0.5 48} {R1 up}"


@pytest.mark.parametrize("order, message", [
    ("XMP {} XMN {}", "does not draw XR"),
    ("XMP.1 {} XMP.3 {} XMN {} XR {}", "no XMP.2"),
    ("XMP {} XMP.1 {} XMN {} XR {}", "both whole and in units"),
    ("XMP {} XMN.1 {} XMN.2 {} XR {}", "only a PMOS"),
    ("XMP {} XMN {} XR {} DX {dummy XQ net VSS}", "which the plan does not draw"),
    ("XMP {} XMN {} XR {} DX {dummy XR net VSS}", "only ELT and PMOS dummies"),
    ("XMP {} XMN {} XR {} XQ {}", "names no device"),
    ("XMP.1 {} XMP.2 {} XMP.3 {} XMP.4 {} XMP.5 {} XMP.6 {} XMP.7 {} XMN {} XR {}", "off the 5 nm grid"),
])
def test_bad_plan_fails(tmp_path, order, message):
    done = instances(tmp_path, order)
    assert done.returncode != 0 and message in done.stderr, done.stderr
