# ----------------------------------------------------------------------------
# results.py : results tables of the datasheet and README
# ----------------------------------------------------------------------------
"""Generates the results tables of doc/datasheet.rst and README.md from a
finished sign-off run's spec folder, between the marker lines 'results begin' and
'results end' of each file, and the README's table of run times between
'times begin' and 'times end'.

    python3 doc/results.py build/signoff/riegel/spec

Each row of signoff/riegel.toml and its included limits gets one line, in
file order, with its figure at each corner (a range over mismatch samples),
the netlist that made it and its status. A row listed in signoff/pending is
pending whatever its figures, and a row that some run left without a figure
is not measured. A 3sigma row is judged at each corner on the mean plus
three sample standard deviations of that corner's samples.

A run's time is the span of its folder's file times, from the deck or
command line that signoff writes first to the last log. Each run is one
ngspice thread, so on a machine with a core for each run it is close to
the run's CPU time. Runs that reran a stopped transient are counted from
riegel.transient's transient.txt.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "riegel.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGETS = {
    ROOT / "doc" / "datasheet.rst": ("rst", ".. results begin", ".. results end"),
    ROOT / "README.md":             ("md",  "<!-- results begin -->", "<!-- results end -->"),
}
TIMES   = (ROOT / "README.md", "<!-- times begin -->", "<!-- times end -->")
LOGS    = ("run.log", "post.log", "command.log")
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow":  "stock flow",
    "ron":   "chop_in, extracted",
}


class ResultsError(ValueError):
    """A run, a configuration or a target that cannot be read."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def rows(config=CONFIG):
    """Every [[spec]] of the configuration and its includes, in file order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    specs = []
    include = data.get("include")
    if include:
        with open(ROOT / include, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    specs += data.get("spec", [])
    if not specs:
        raise ResultsError(f"{config}: no [[spec]] row")
    return specs


def pending_rows(path=PENDING, name="riegel"):
    """Names of the rows that signoff/pending lists."""
    listed = set()
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            listed.add(parts[2])
    return listed


def values(spec_folder, specs):
    """{row: {corner: [value]}} from the figures that each run printed.

    signoff's values.csv leaves out a row that some run could not measure,
    so every run folder, spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N, is
    read for lines 'name = number' in its logs.
    """
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise ResultsError(f"{folder}: no run folder")
    table = {}
    for spec in specs:
        bench, name = spec["figure"].split(".", 1)
        pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
        for run in sorted((folder / bench).glob("*")):
            corner = next((c for c in CORNERS if run.name == c or run.name.startswith(c + "_sample_")), None)
            if corner is None:
                continue
            found = []
            for log in LOGS:
                if (run / log).is_file():
                    found += pattern.findall((run / log).read_text(encoding="utf-8", errors="replace"))
            if len(found) > 1:
                raise ResultsError(f"{run}: {name} printed {len(found)} times")
            for text in found:
                try:
                    number = float(text)
                except ValueError:
                    raise ResultsError(f"{run}: unreadable {name} {text!r}") from None
                table.setdefault(spec["name"], {}).setdefault(corner, []).append(number)
    if not table:
        raise ResultsError(f"{folder}: no figure in any run")
    return table


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None and low != high:
        return f"{low:g} to {high:g}"
    if low is not None and high is not None:
        return f"{low:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def cell(found, samples=1):
    if not found:
        return "none"
    low, high = min(found), max(found)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    if len(found) < samples:
        text += f", {samples - len(found)} of {samples} none"
    return text


def within(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def source(spec):
    """Netlist of a row's bench. signoff/riegel.toml simulates the drawn
    cells (chop_in, chop_fb, cmfb, ota) from their extraction in every
    transistor bench, although values.csv names the run's netlist
    'schematic' in a configuration of kind models."""
    bench = spec["figure"].split(".", 1)[0]
    return SOURCES.get(bench, "transistors, core extracted")


def three_sigma(numbers):
    """Mean plus three sample standard deviations of one corner's samples."""
    if len(numbers) < 2:
        return list(numbers)
    mean = sum(numbers) / len(numbers)
    sigma = (sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1)) ** 0.5
    return [mean + 3 * sigma]


def table_rows(specs, figures, listed):
    lines = []
    for spec in specs:
        corners = spec.get("corners", list(CORNERS))
        found = figures.get(spec["name"], {})
        samples = spec.get("samples", 1)
        cells, judged, complete = [], [], True
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            numbers = found.get(corner, [])
            cells.append(cell(numbers, samples))
            judged += three_sigma(numbers) if spec.get("statistic") == "3sigma" else numbers
            complete = complete and len(numbers) >= samples
        if spec["name"] in listed:
            status = "pending"
        elif not all(within(spec, value) for value in judged):
            status = "missed"
        else:
            status = "met" if complete else "not measured"
        if spec.get("stretch"):
            status += ", stretch"
        unit = spec.get("unit", "")
        limit = f"{limit_text(spec)} {unit}".strip()
        if spec.get("statistic"):
            limit += f", {spec['statistic']} of the samples"
        lines.append([f"{spec.get('about', spec['name'])} ({spec['name']})", limit, *cells, source(spec), status])
    return lines


HEADER = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Netlist", "Status"]


def render(lines, form):
    if form == "md":
        out = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
        out += ["| " + " | ".join(line) + " |" for line in lines]
        return out
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADER] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" if item else "     -" for item in line[1:]]
    return out


def run_times(spec_folder):
    """{bench: (runs, seconds, reruns)} from the run folders' file times."""
    folder = Path(spec_folder)
    times = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            stamps = [entry.stat().st_mtime for entry in run.rglob("*") if entry.is_file()]
            if not stamps:
                raise ResultsError(f"{run}: empty run folder")
            summary = run / "transient.txt"
            reruns = 0
            if summary.is_file():
                reruns = max(0, len(summary.read_text(encoding="ascii").strip().splitlines()) - 2)
            runs, seconds, total = times.get(bench.name, (0, 0.0, 0))
            times[bench.name] = (runs + 1, seconds + max(stamps) - min(stamps), total + reruns)
    if not times:
        raise ResultsError(f"{folder}: no bench folder")
    return times


def render_times(times):
    out = ["| Bench | Runs | Reruns | Run time (min) |", "|---|---|---|---|"]
    for bench, (runs, seconds, reruns) in times.items():
        out.append(f"| {bench} | {runs} | {reruns} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds, _ in times.values())
    out.append(f"| all | {sum(runs for runs, _, _ in times.values())} | "
               f"{sum(reruns for _, _, reruns in times.values())} | {total / 60:.1f} |")
    return out


def replace_between(text, begin, end, body):
    lines = text.split("\n")
    try:
        first = lines.index(begin)
        last = lines.index(end)
    except ValueError:
        raise ResultsError(f"markers {begin!r} and {end!r} not found") from None
    if last <= first:
        raise ResultsError(f"marker {end!r} before {begin!r}")
    return "\n".join(lines[:first + 1] + [""] + body + [""] + lines[last:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results.py")
    parser.add_argument("spec", help="spec folder of a finished signoff run")
    args = parser.parse_args(argv)
    try:
        specs = rows()
        lines = table_rows(specs, values(args.spec, specs), pending_rows())
        for path, (form, begin, end) in TARGETS.items():
            text = path.read_text(encoding="utf-8")
            path.write_text(replace_between(text, begin, end, render(lines, form)), encoding="utf-8")
        path, begin, end = TIMES
        text = path.read_text(encoding="utf-8")
        path.write_text(replace_between(text, begin, end, render_times(run_times(args.spec))),
                        encoding="utf-8")
    except (ResultsError, OSError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
