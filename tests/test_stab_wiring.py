# ----------------------------------------------------------------------------
# test_stab_wiring.py : stab bench wiring against riegel_analog
# ----------------------------------------------------------------------------
# benches/stab.sp repeats the blocks of riegel_analog so that it can place
# its probes. These tests hold the two copies to the same instances, nets and
# wire loads.
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
TOP   = ROOT / "ip" / "riegel.spice"
BENCH = ROOT / "benches" / "stab.sp"

# bench net, top net: the probe splits and the bench's ground
RENAMED = {
    ("OTP", "OUTP"),
    ("OTN", "OUTN"),
    ("RXP", "XP"),
    ("RXN", "XN"),
    ("0",   "VSS"),
}


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def subckt_lines(text, name):
    lines  = []
    inside = False
    for raw in text.splitlines():
        line  = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(words)
    raise ValueError(f"subcircuit {name} not found")


def deck_lines(text):
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].strip()
        if line.lower().startswith(".control"):
            break
        if line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def instances(lines):
    found = {}
    for words in lines:
        if words[0][0].upper() == "X":
            if words[0] in found:
                raise ValueError(f"instance {words[0]} twice")
            found[words[0]] = (words[-1], words[1:-1])
    return found


def wire_loads(lines):
    return {words[0]: (words[1], words[2], words[3])
            for words in lines if words[0].upper().startswith("CW")}


def same_net(bench_net, top_net):
    return bench_net == top_net or (bench_net, top_net) in RENAMED


def compare(bench_text, top_text):
    top   = subckt_lines(top_text, "riegel_analog")
    bench = deck_lines(bench_text)
    wanted = instances(top)
    placed = instances(bench)
    faults = []
    for name, (cell, nets) in wanted.items():
        if name not in placed:
            faults.append(f"{name} missing")
            continue
        bench_cell, bench_nets = placed[name]
        if bench_cell != cell or len(bench_nets) != len(nets):
            faults.append(f"{name} is {bench_cell} with {len(bench_nets)} nets")
            continue
        for position, (bench_net, top_net) in enumerate(zip(bench_nets, nets)):
            if not same_net(bench_net, top_net):
                faults.append(f"{name} pin {position + 1} on {bench_net}, not {top_net}")
    for name in placed:
        if name not in wanted:
            faults.append(f"{name} not in riegel_analog")
    bench_loads = wire_loads(bench)
    for name, (node, ground, value) in wire_loads(top).items():
        if bench_loads.get(name) != (node, "0", value):
            faults.append(f"wire load {name} differs")
    return faults


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_stab_bench_matches_top():
    assert compare(BENCH.read_text(), TOP.read_text()) == []


def test_moved_pin_is_found():
    text  = BENCH.read_text()
    moved = text.replace("XCHFB  OUTP OUTN FP FN", "XCHFB  OUTN OUTP FP FN")
    assert moved != text
    faults = compare(moved, TOP.read_text())
    assert "XCHFB pin 1 on OUTN, not OUTP" in faults
    assert "XCHFB pin 2 on OUTP, not OUTN" in faults


def test_missing_block_is_found():
    lines = [line for line in BENCH.read_text().splitlines()
             if not line.startswith("XPFL")]
    assert "XPFL missing" in compare("\n".join(lines), TOP.read_text())


def test_changed_wire_load_is_found():
    text    = BENCH.read_text()
    changed = text.replace("CWHOLD HOLD  0     100f", "CWHOLD HOLD  0     10f")
    assert changed != text
    assert "wire load CWHOLD differs" in compare(changed, TOP.read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        compare(BENCH.read_text(), "* no subcircuit here\n")
