# ----------------------------------------------------------------------------
# test_logic.py : command bench of the sequencer under Icarus
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from riegel import logic

ROOT  = Path(__file__).resolve().parent.parent
CASES = ("tests/cases/logic_benches.sv",)


def case(top, sources=CASES):
    return logic.Bench(top, sources, "failures")


def run_driver(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "riegel.logic"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=1200)


# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------
def test_summary_known():
    text = "FAIL at 1 ns: a check\nchecks = 12\nfailures = 3\n"
    assert logic.summary(text, "failures") == 3
    text = "checks = 3\nunknown_outputs = 12\n"
    assert logic.summary(text, "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "failures = 3\n",
    "checks = 12\nfailures = \n",
    "checks = 12\nfailures = x\n",
    "checks = 12\nfailures = -1\n",
    "checks = 12\nfailures = 1 2\n",
    "checks = 12\nfailures = 3\nfailures = 3\n",
    "checks = 0\nfailures = 0\n",
    "checks = many\nfailures = 0\n",
])
def test_summary_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.summary(text, "failures")


# ----------------------------------------------------------------------------
# Runs of small benches
# ----------------------------------------------------------------------------
def test_run_known(tmp_path):
    assert logic.run(case("case_summary"), tmp_path) == 2
    assert (tmp_path / "case_summary.log").is_file()


@pytest.mark.parametrize("top", ["case_silent", "case_fatal", "case_garbled",
                                 "case_repeated", "case_unchecked"])
def test_run_fails(tmp_path, top):
    with pytest.raises(logic.LogicError):
        logic.run(case(top), tmp_path)


def test_compile_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.run(case("case_broken", ("tests/cases/logic_broken.sv",)), tmp_path)


def test_missing_source(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run(case("case_summary", ("tests/cases/no_such_bench.sv",)), tmp_path)


def test_no_folder():
    result = run_driver(None)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# The project's benches
# ----------------------------------------------------------------------------
def test_logic_benches(tmp_path):
    result = run_driver(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
