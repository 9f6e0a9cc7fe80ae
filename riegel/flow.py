# ----------------------------------------------------------------------------
# flow.py : slack and violations of the sequencer's OpenROAD flow
# ----------------------------------------------------------------------------
"""Flow bench, run as `python3 -m riegel.flow run [--work WORK]`.

`run` empties WORK ($SIGNOFF_DIR/flow under signoff, build/flow otherwise),
runs flow/run.sh there, times 6_final.odb with flow/sta.tcl at the slow and
the fast corner, one corner to each openroad session, and prints

    slack_ns   = worst setup and hold slack over both corners
    violations = detailed-route DRC + antenna nets + max slew, capacitance
                 and fanout violations at both corners

`report WORK` reads a finished WORK and prints the same. A missing or
unparsed report prints a message on stderr, no figure, and exits with 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RUN       = ROOT / "flow" / "run.sh"
STA       = ROOT / "flow" / "sta.tcl"
SDC       = ROOT / "flow" / "seq.sdc"
PLATFORM  = "ihp-sg13g2"
DESIGN    = "seq"
VARIANT   = "base"
LIBRARIES = "platforms/ihp-sg13g2/lib"
# SLOW_LIB_FILES and FAST_LIB_FILES of flow/config.mk
CORNERS   = (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
             ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"))
UNBOUNDED = 1e29      # ns, OpenSTA's slack of a path with no constraint

# the three report files of a work folder
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG  = "5_2_route.log"
STA_LOG    = "sta_{corner}.log"

TIMING_LINES = (
    ("setup",       re.compile(r"^worst slack max (\S+)$", re.MULTILINE), float),
    ("hold",        re.compile(r"^worst slack min (\S+)$", re.MULTILINE), float),
    ("slew",        re.compile(r"^max slew violation count (\S+)$", re.MULTILINE), int),
    ("capacitance", re.compile(r"^max capacitance violation count (\S+)$", re.MULTILINE), int),
    ("fanout",      re.compile(r"^max fanout violation count (\S+)$", re.MULTILINE), int),
)
DRC_ENTRY     = re.compile(r"^violation type:", re.MULTILINE)
ROUTE_DONE    = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    """A flow run or report that gives no figure."""


# ----------------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------------
def folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(encoding="ascii", errors="replace")


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------
def parse_timing(text, name="timing report"):
    """Worst setup and hold slack in ns and the electrical violation counts
    of one corner's flow/sta.tcl log."""
    values = {}
    for key, pattern, kind in TIMING_LINES:
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} lines for {pattern.pattern!r}, one expected")
        try:
            value = kind(found[0])
        except ValueError:
            raise FlowError(f"{name}: {key} reads {found[0]!r}, not a number") from None
        if kind is float and not (math.isfinite(value) and abs(value) < UNBOUNDED):
            raise FlowError(f"{name}: {key} slack {found[0]} is unbounded, no path is constrained")
        if kind is int and value < 0:
            raise FlowError(f"{name}: {key} count {value} is negative")
        values[key] = value
    return values


def parse_route(report, log, name="detailed route"):
    """Detailed-route DRC violations, from the DRC report, checked against
    the router's last count in its log."""
    if not ROUTE_DONE.search(log):
        raise FlowError(f"{name}: the log does not say that detailed routing completed")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError(f"{name}: the log has no violation count")
    entries = len(DRC_ENTRY.findall(report))
    if entries != int(counts[-1]):
        raise FlowError(f"{name}: the DRC report lists {entries} violations, the log's last count is {counts[-1]}")
    return entries


def parse_antenna(log, name="detailed route"):
    """Nets that break the antenna rule at the last check after routing."""
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise FlowError(f"{name}: the log has no antenna check")
    return int(counts[-1])


def figures(timing, drc, antenna):
    """slack_ns and violations from each corner's timing and the routing counts."""
    if set(timing) != {corner for corner, _ in CORNERS}:
        raise FlowError(f"corners {sorted(timing)}, expected {[corner for corner, _ in CORNERS]}")
    slack = min(min(values["setup"], values["hold"]) for values in timing.values())
    electrical = sum(values["slew"] + values["capacitance"] + values["fanout"] for values in timing.values())
    return [("slack_ns", slack), ("violations", drc + antenna + electrical)]


def report(work):
    """Figures of a finished work folder, with a summary on stderr."""
    reports, logs = folder(work, "reports"), folder(work, "logs")
    timing = {}
    for corner, _ in CORNERS:
        path = reports / STA_LOG.format(corner=corner)
        timing[corner] = parse_timing(read(path), str(path))
    route_log = read(logs / ROUTE_LOG)
    drc = parse_route(read(reports / DRC_REPORT), route_log, str(logs / ROUTE_LOG))
    antenna = parse_antenna(route_log, str(logs / ROUTE_LOG))
    for corner, values in timing.items():
        print(f"flow {corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns, "
              f"max slew {values['slew']}, max capacitance {values['capacitance']}, "
              f"max fanout {values['fanout']}", file=sys.stderr)
    print(f"flow route: DRC {drc}, antenna nets {antenna}", file=sys.stderr)
    return figures(timing, drc, antenna)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def default_work():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def run(work):
    """The stock flow and the timing of its result, then the figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        if subprocess.run([str(RUN), str(work)], stdout=log, stderr=subprocess.STDOUT).returncode:
            raise FlowError(f"flow/run.sh failed, see {work / 'flow.log'}")
    results, reports = folder(work, "results"), folder(work, "reports")
    for corner, liberty in CORNERS:
        environment = dict(os.environ, FLOW_RESULTS=str(results), SDC=str(SDC),
                           LIBERTY=str(Path(flow_home) / LIBRARIES / liberty))
        path = reports / STA_LOG.format(corner=corner)
        with open(path, "w") as log:
            code = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                                  env=environment, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
        if code:
            raise FlowError(f"flow/sta.tcl failed at the {corner} corner, see {path}")
    return report(work)


def parser():
    top = argparse.ArgumentParser(prog="riegel.flow", description=__doc__.splitlines()[0])
    commands = top.add_subparsers(dest="command", required=True)
    run_command = commands.add_parser("run", help="run the flow, time its result and print the figures")
    run_command.add_argument("--work", type=Path, default=None, help="work folder, emptied first")
    report_command = commands.add_parser("report", help="print the figures of a finished work folder")
    report_command.add_argument("work", type=Path)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "run":
            result = run(args.work or default_work())
        else:
            result = report(args.work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
