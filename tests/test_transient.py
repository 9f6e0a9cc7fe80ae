# ----------------------------------------------------------------------------
# test_transient.py : transient runner and its reruns
# ----------------------------------------------------------------------------
import os
import stat
import sys
import textwrap

import numpy as np
import pytest

from riegel import spice, transient
from riegel.spice import SpiceError

DECK = textwrap.dedent("""\
    rc bench
    VIN IN 0 PULSE(0 1 10u 1n 1n 1 2)
    R1  IN OUT 1k
    C1  OUT 0 1n
    .control
    set wr_singlescale
    set wr_vecnames
    tran 1u 100u
    wrdata rc.txt v(OUT)
    echo "tau_us = 1"
    .endc
    .end
    """)

# A stand-in for ngspice that stops every run without a step limit of at
# most 25 ns at 40 us, as the macro stops at a clock edge.
FAKE_NGSPICE = textwrap.dedent("""\
    #!{python}
    import re, sys
    text = open(sys.argv[-1]).read()
    fields = re.search(r"^tran\\s+(.*)$", text, re.MULTILINE).group(1).split()
    scale = {{"u": 1e-6, "n": 1e-9, "m": 1e-3}}
    value = lambda f: float(f[:-1]) * scale[f[-1]] if f[-1] in scale else float(f)
    stop = value(fields[1])
    limited = len(fields) > 3 and value(fields[3]) <= 25e-9
    end = stop if limited else 40e-6
    with open("rc.txt", "w") as handle:
        handle.write("time v(OUT)\\n")
        for index in range(11):
            handle.write(f"{{end * index / 10:.6e}} 0.5\\n")
    if not limited:
        print("doAnalyses: TRAN:  Timestep too small; time = 4e-05, timestep = 1.25e-18: cause unrecorded.")
        print("tran simulation(s) aborted")
    print("tau_us = 1")
    """)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A benches/ folder with the RC deck, a header and a netlist."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "rc.sp").write_text(DECK)
    monkeypatch.setattr(spice, "ROOT", root)
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return folder, str(header), str(netlist)


def fake_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("2.1m", 2.1e-3), ("50n", 50e-9), ("1e-3", 1e-3),
                                         ("0.2u", 0.2e-6), ("3meg", 3e6), ("4", 4.0)])
def test_spice_number(text, value):
    assert transient.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "m2", "1.2.3", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(SpiceError):
        transient.spice_number(text)


def test_limit_rewrites_the_tran_line():
    lines = ["title", "tran 0.2u 2m", "wrdata a.txt v(x)"]
    assert transient.with_limit(lines, 50e-9)[1] == "tran 0.2u 2m 0 5e-08"
    assert transient.with_limit(["t", "tran 1u 3m 1m 100n uic"], 25e-9)[1] == "tran 1u 3m 1m 2.5e-08 uic"
    assert transient.stop_time(lines) == pytest.approx(2e-3)


@pytest.mark.parametrize("lines", [["title"], ["t", "tran 1u 2m", "tran 1u 3m"], ["t", "tran 1u"]])
def test_tran_line_must_be_one(lines):
    with pytest.raises(SpiceError):
        transient.tran_line(lines)


def test_figures_are_echoed_lines_only():
    text = "act_vdd             =  -1.3e-05 from=  1.2e-03 to=  1.5e-03\ni_pd_na = 1.44927\nname = word\n"
    assert transient.figures(text) == ["i_pd_na = 1.44927"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_stop_is_told_from_the_log_and_the_table(tmp_path):
    table = tmp_path / "rc.txt"
    table.write_text("time v(OUT)\n0 0\n1e-4 1\n")
    assert transient.why_stopped(0, "", tmp_path, ["rc.txt"], 1e-4) is None
    assert "ends at" in transient.why_stopped(0, "", tmp_path, ["rc.txt"], 2e-4)
    assert "aborted" in transient.why_stopped(0, "tran simulation(s) aborted", tmp_path, ["rc.txt"], 1e-4)
    assert "exits with 1" in transient.why_stopped(1, "", tmp_path, ["rc.txt"], 1e-4)
    assert "no time points" in transient.why_stopped(0, "", tmp_path, ["missing.txt"], 1e-4)


def test_a_stopped_run_is_rerun_with_a_limit(bench, tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch)
    folder, header, netlist = bench
    text = transient.run_transient("rc.sp", folder, header, netlist, sys.stderr)
    assert "aborted" not in text
    assert (folder / "rc_limit_50ns.sp").is_file()
    rows = (folder / transient.SUMMARY).read_text().splitlines()
    assert [row.split()[3] for row in rows[1:]] == ["stopped", "finished"]
    assert (folder / "rc_limit_25ns.sp").read_text().count("tran 1u 100u 0 2.5e-08") == 1
    report = capsys.readouterr().err
    assert "stopped short of 0.0001 s, at 4e-05 s" in report
    assert "too small" not in report and "aborted" not in report
    assert "# doAnalyses: TRAN:  Timestep too small" in rows[1]


def test_a_real_run_finishes_first_time(bench):
    folder, header, netlist = bench
    text = transient.run_transient("rc.sp", folder, header, netlist, sys.stderr)
    assert transient.figures(text) == ["tau_us = 1"]
    data = transient.measure.read_table(folder / "rc.txt")
    out = np.real(data["v(OUT)"])
    # 1 - exp(-1) of the step one time constant after its edge
    assert float(np.interp(11e-6, data["time"], out)) == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert len((folder / transient.SUMMARY).read_text().splitlines()) == 2


def test_no_attempt_finishes(bench, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(transient, "STEP_LIMITS", (100e-9, 50e-9))
    folder, header, netlist = bench
    with pytest.raises(SpiceError, match="no run of 2 reached its end, the last with: doAnalyses"):
        transient.run_transient("rc.sp", folder, header, netlist, sys.stderr)


def test_missing_deck(bench):
    folder, header, netlist = bench
    with pytest.raises(SpiceError, match="no such deck"):
        transient.run_transient("none.sp", folder, header, netlist, sys.stderr)
