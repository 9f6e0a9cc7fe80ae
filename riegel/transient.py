# ----------------------------------------------------------------------------
# transient.py : transient bench runs, rerun when a run stops
# ----------------------------------------------------------------------------
"""Command of the transient benches, run as `python3 -m riegel.transient DECK`.

ngspice stops some transient runs of the macro with 'timestep too small' at
a clock edge, and which runs stop moves with any change of step (failures
items 8 and 48). Without a step limit most runs stop at the clock edge
where HOLD falls (failures item 52), so the first run takes a 50 ns limit,
and a run that stops short of its end is run again from the start with
each smaller limit of STEP_LIMITS in turn. Each rerun is a fresh ngspice
run, so the figures come from one run that reached its end with no error.

The deck from benches/ gets signoff's header and cells in front. Its
control block holds one `tran` line and writes its vectors with `wrdata`.
The command prints the `name = number` lines that the finished run echoed,
says on stderr which runs stopped, where and with what step, and writes
each attempt to transient.txt with the log line that stopped it. The
ngspice line itself stays in that file and in the attempt's log, because
signoff voids a run whose command output holds an ngspice error, and the
figures come from a later run that has none. A run that no attempt
finishes exits with status 1 and prints the ngspice line.
"""

import re
import resource
import sys
import time
from pathlib import Path

from riegel import measure
from riegel.spice import SpiceError, environment, errors, read_deck, run, write_deck

STEP_LIMITS = (50e-9, 25e-9, 10e-9)   # s, first run, then reruns
END_SLACK   = 1e-9                     # s, last time point against the stop time
SUMMARY     = "transient.txt"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
TRAN   = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def spice_number(text):
    """Value of an ngspice number such as 2.1m, 50n or 1e-3."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def tran_line(lines):
    """Index and fields of the deck's one tran line."""
    found = [(index, TRAN.match(line).group(1).split()) for index, line in enumerate(lines)
             if TRAN.match(line)]
    if len(found) != 1:
        raise SpiceError(f"the deck holds {len(found)} tran lines, not one")
    index, fields = found[0]
    numbers = [field for field in fields if field.lower() != "uic"]
    if not 2 <= len(numbers) <= 4:
        raise SpiceError(f"tran line {' '.join(fields)!r} is not TSTEP TSTOP [TSTART [TMAX]]")
    return index, fields


def stop_time(lines):
    _, fields = tran_line(lines)
    return spice_number(fields[1])


def with_limit(lines, limit):
    """Deck lines with the tran line's largest step set to LIMIT seconds."""
    index, fields = tran_line(lines)
    numbers = [field for field in fields if field.lower() != "uic"]
    start = numbers[2] if len(numbers) > 2 else "0"
    tail = " uic" if any(field.lower() == "uic" for field in fields) else ""
    changed = list(lines)
    changed[index] = f"tran {numbers[0]} {numbers[1]} {start} {limit:.6g}{tail}"
    return changed


def written_files(lines):
    return [WRDATA.match(line).group(1) for line in lines if WRDATA.match(line)]


def last_time(path):
    """Last time point of a wrdata table, or None when it holds none."""
    try:
        data = measure.read_table(path)
    except (OSError, ValueError):
        return None
    times = data.get("time")
    return None if times is None or len(times) == 0 else float(times[-1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def attempt_name(stem, limit):
    return f"{stem}_limit_{limit * 1e9:.0f}ns"


def why_stopped(status, text, folder, files, stop):
    """Reason that a run gives no figure, or None for a run that finished."""
    found = errors(text)
    if found:
        return found[0]
    if status != 0:
        return f"ngspice exits with {status}"
    for name in files:
        reached = last_time(Path(folder) / name)
        if reached is None:
            return f"{name} holds no time points"
        if reached < stop - END_SLACK:
            return f"{name} ends at {reached:g} s"
    return None


def reached_time(text):
    """Time at which ngspice gave up, from its 'timestep too small' line."""
    match = re.search(r"timestep too small;\s*time\s*=\s*(\S+?),", text, re.IGNORECASE)
    return match.group(1) if match else "unknown"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_transient(template, folder, header, netlist, report=sys.stderr):
    """Log of the first run of the ladder that reaches its end; each attempt
    is written to SUMMARY in FOLDER."""
    lines = read_deck(template)
    stop = stop_time(lines)
    files = written_files(lines)
    stem = Path(template).stem
    summary = Path(folder) / SUMMARY
    with open(summary, "w", encoding="ascii") as handle:
        handle.write("attempt step_limit_s stop_s result cpu_s wall_s\n")
    for number, limit in enumerate(STEP_LIMITS, start=1):
        deck = write_deck(template, folder, header, netlist, with_limit(lines, limit),
                          f"{attempt_name(stem, limit)}.sp")
        for name in files:
            (Path(folder) / name).unlink(missing_ok=True)
        cpu, wall = cpu_seconds(), time.monotonic()
        status, text = run(deck, folder)
        cpu, wall = cpu_seconds() - cpu, time.monotonic() - wall
        reason = why_stopped(status, text, folder, files, stop)
        with open(summary, "a", encoding="ascii") as handle:
            handle.write(f"{number} {limit:g} {stop:g} "
                         f"{'finished' if reason is None else 'stopped'} {cpu:.1f} {wall:.1f}"
                         f"{'' if reason is None else '  # ' + reason}\n")
        step = f"a {limit * 1e9:.0f} ns step limit"
        if reason is None:
            print(f"transient: {stem} finished with {step} in {cpu:.0f} s CPU (attempt {number})",
                  file=report)
            return text
        last = reason
        print(f"transient: {stem} with {step} stopped short of {stop:g} s, at {reached_time(text)} s, "
              f"after {cpu:.0f} s CPU; see {SUMMARY}", file=report)
    raise SpiceError(f"{stem}: no run of {len(STEP_LIMITS)} reached its end, the last with: {last}")


def figures(text):
    """`name = number` lines that the deck echoed, in order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                continue
            found.append(line.strip())
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m riegel.transient DECK (a deck in benches/)", file=sys.stderr)
        return 2
    try:
        folder = environment("SIGNOFF_DIR")
        text = run_transient(Path(argv[0]).name, folder, environment("SIGNOFF_HEADER"),
                             environment("SIGNOFF_NETLIST"))
    except (SpiceError, OSError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    for line in figures(text):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
