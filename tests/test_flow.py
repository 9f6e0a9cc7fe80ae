# ----------------------------------------------------------------------------
# test_flow.py : flow bench figures from written report excerpts
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from riegel import flow

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def work_folder(tmp_path, slow, fast, drc="drc_clean.rpt", route="route_clean.log"):
    """A finished work folder with the named excerpts in the flow's places;
    a corner given as None has no report."""
    reports = flow.folder(tmp_path, "reports")
    logs = flow.folder(tmp_path, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, case in (("slow", slow), ("fast", fast)):
        if case is not None:
            shutil.copy(CASES / case, reports / flow.STA_LOG.format(corner=corner))
    shutil.copy(CASES / drc, reports / flow.DRC_REPORT)
    shutil.copy(CASES / route, logs / flow.ROUTE_LOG)
    return tmp_path


def run_flow(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "riegel.flow", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=environment)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode == 1, result.stdout + result.stderr
    assert " = " not in result.stdout
    assert result.stderr.startswith("flow: ")


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------
def test_timing_known_values():
    values = flow.parse_timing((CASES / "sta_violating.log").read_text())
    assert values == {"setup": -0.05, "hold": 0.2, "slew": 1, "capacitance": 2, "fanout": 1}


def test_drc_count_and_antenna_from_last_check():
    log = (CASES / "route_violating.log").read_text()
    assert flow.parse_route((CASES / "drc_violating.rpt").read_text(), log) == 3
    assert flow.parse_antenna(log) == 2


@pytest.mark.parametrize("case", ["sta_no_hold.log", "sta_garbled.log", "sta_unconstrained.log"])
def test_timing_bad_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.parse_timing((CASES / case).read_text())


# ----------------------------------------------------------------------------
# Figures of a work folder
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast", [("sta_relaxed.log", "sta_tight.log"),
                                        ("sta_tight.log", "sta_relaxed.log")])
def test_worst_slack_either_order(tmp_path, slow, fast):
    result = run_flow("report", work_folder(tmp_path, slow, fast))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"slack_ns": pytest.approx(0.1241, abs=1e-6), "violations": 0}


def test_violations_at_both_corners(tmp_path):
    work = work_folder(tmp_path, "sta_violating.log", "sta_violating.log",
                       drc="drc_violating.rpt", route="route_violating.log")
    result = run_flow("report", work)
    assert result.returncode == 0, result.stderr
    # 3 DRC, 2 antenna nets, and 1 slew, 2 capacitance and 1 fanout at each corner
    assert printed(result.stdout) == {"slack_ns": pytest.approx(-0.05, abs=1e-6), "violations": 13}


def test_violations_at_one_corner(tmp_path):
    work = work_folder(tmp_path, "sta_relaxed.log", "sta_violating.log",
                       drc="drc_violating.rpt", route="route_violating.log")
    result = run_flow("report", work)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"slack_ns": pytest.approx(-0.05, abs=1e-6), "violations": 9}


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_section_fails(tmp_path):
    assert_fails(run_flow("report", work_folder(tmp_path, "sta_relaxed.log", "sta_no_hold.log")))


def test_missing_corner_fails(tmp_path):
    assert_fails(run_flow("report", work_folder(tmp_path, "sta_relaxed.log", None)))


def test_drc_report_against_log_fails(tmp_path):
    work = work_folder(tmp_path, "sta_relaxed.log", "sta_tight.log", route="route_violating.log")
    assert_fails(run_flow("report", work))


def test_unfinished_route_fails(tmp_path):
    work = work_folder(tmp_path, "sta_relaxed.log", "sta_tight.log", route="route_unfinished.log")
    assert_fails(run_flow("report", work))


def test_missing_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    assert_fails(run_flow("run", "--work", tmp_path / "work", environment=environment))
