# ----------------------------------------------------------------------------
# logic.py : sequencer benches under Icarus for signoff
# ----------------------------------------------------------------------------
"""Command bench `logic`, run as `python3 -m riegel.logic`.

It compiles the self-checking bench around the model and the sequencer's
reset test with iverilog in the folder named by SIGNOFF_DIR, runs each with
vvp, and prints `failures = N` and `unknown_outputs = N`. A failed compile or
run, or a summary that is missing, repeated or garbled, prints a message on
stderr, no figure, and exits with status 1. Each bench prints its summary
just before $finish and stops with $fatal past a fixed simulated time, so a
bench that stops early or runs on gives no figure.
"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CHECKS  = "checks"
MODEL   = ("rtl/seq.sv", "model/electrode.sv", "model/riegel.sv")
REPORTS = ("FAIL", "UNKNOWN")
SHOWN   = 20      # report lines of each bench echoed on stderr


class LogicError(Exception):
    """A bench run that gives no figure."""


@dataclass(frozen=True)
class Bench:
    top:     str
    sources: tuple
    figure:  str


BENCHES = (
    Bench("logic_tb",     MODEL + ("benches/logic_tb.sv",),     "failures"),
    Bench("seq_reset_tb", MODEL + ("benches/seq_reset_tb.sv",), "unknown_outputs"),
)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
def count(text, name):
    """The one count that a bench prints as `name = N`."""
    values = []
    for line in text.splitlines():
        words = line.split("=", 1)
        if words[0].strip() != name:
            continue
        if len(words) != 2 or not re.fullmatch(r"\s*\d+\s*", words[1]):
            raise LogicError(f"garbled summary line {line.strip()!r}")
        values.append(int(words[1]))
    if not values:
        raise LogicError(f"no summary line '{name} = N'")
    if len(values) > 1:
        raise LogicError(f"{len(values)} summary lines '{name} = N'")
    return values[0]


def summary(text, figure):
    """The bench's figure, from an output that also shows some checks made."""
    checks = count(text, CHECKS)
    if checks == 0:
        raise LogicError("the bench made no check")
    return count(text, figure)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def run(bench, folder, root=ROOT):
    """Compile and run one bench in folder, and return its figure."""
    image = Path(folder) / f"{bench.top}.vvp"
    log   = Path(folder) / f"{bench.top}.log"
    sources = [str(Path(root) / source) for source in bench.sources]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise LogicError(f"{bench.top}: missing source {', '.join(missing)}")

    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", bench.top, "-o", str(image), *sources],
        cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise LogicError(f"{bench.top}: iverilog exited with {build.returncode}: "
                         f"{(build.stdout + build.stderr).strip()}")

    simulation = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        cwd=folder, capture_output=True, text=True)
    log.write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"{bench.top}: vvp exited with {simulation.returncode}, "
                         f"log in {log}")
    try:
        figure = summary(simulation.stdout, bench.figure)
    except LogicError as error:
        raise LogicError(f"{bench.top}: {error}, log in {log}") from None
    reports = [line for line in simulation.stdout.splitlines() if line.startswith(REPORTS)]
    for line in reports[:SHOWN]:
        print(f"{bench.top}: {line}", file=sys.stderr)
    if len(reports) > SHOWN:
        print(f"{bench.top}: {len(reports) - SHOWN} more in {log}", file=sys.stderr)
    return figure


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("logic: SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    try:
        figures = [(bench.figure, run(bench, folder)) for bench in BENCHES]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
