# ----------------------------------------------------------------------------
# spice.py : bench decks for command benches, batch ngspice runs
# ----------------------------------------------------------------------------
"""Decks and runs shared by the command benches.

A command bench includes signoff's header and cells itself: write_deck puts
them in front of a bench deck from benches/, and ngspice runs it in batch
mode in the bench's folder.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void a run
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SpiceError(Exception):
    """A deck or a run that gives no figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def read_deck(template):
    """Lines of benches/TEMPLATE with $ROOT made absolute."""
    source = ROOT / "benches" / template
    if not source.is_file():
        raise SpiceError(f"{source}: no such deck")
    return source.read_text(encoding="ascii").replace("$ROOT", str(ROOT)).splitlines()


def write_deck(template, folder, header, netlist, lines=None, name=None):
    """The deck of benches/TEMPLATE, or the given lines of it, with the
    corner's header and cells in front, written to FOLDER/NAME."""
    lines = read_deck(template) if lines is None else lines
    path = Path(folder) / (name or template)
    body = "\n".join(lines[1:])
    path.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n", encoding="ascii")
    return path


def errors(text):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck, folder):
    """Exit status and log of a batch run; the log is DECK.log."""
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    return status, log.read_text(encoding="ascii", errors="replace")


def ngspice(deck, folder):
    """Log of a batch run; a run with an error or a non-zero exit raises."""
    status, text = run(deck, folder)
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exits with {status}, see {Path(deck).stem}.log")
    found = errors(text)
    if found:
        raise SpiceError(f"{deck}: {found[0]} (see {Path(deck).stem}.log)")
    return text
