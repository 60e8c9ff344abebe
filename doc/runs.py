"""Sign-off run folders"""

# A run folder of `signoff run` or `signoff sim` holds spec/values.csv and spec/BENCH/POINT/, one folder for
# each corner or mismatch sample, with the bench's data files, its deck and cells.spice, and the logs in which
# it printed its figures as "name = number".

import datetime
import json
import math
import pathlib
import re

WHOLE_RUN = "build/signoff/beadriver"

# The Verilog-A module of the core, which a model bench puts in the core's place
MODEL_MODULE = "beadriver_core"


# The logs of a point, in the order in which a printed figure is read from them: the post script's, the command
# bench's and ngspice's
LOGS = ("post.log", "command.log", "run.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """A run folder, or a file that a figure needs, is missing or unreadable."""


def check_runs(runs):
    """The run folders as paths; each must hold spec/values.csv."""
    if not runs:
        raise RunError("no run folder given")
    paths = [pathlib.Path(run) for run in runs]
    for path in paths:
        if not (path / "spec" / "values.csv").is_file():
            raise RunError(f"{path}: no spec/values.csv, so it is not the folder of a finished signoff run or sim")
    return paths


def bench_folder(runs, bench):
    """(run, spec/BENCH) of the one run among several that simulated the bench."""
    found = [(run, run / "spec" / bench) for run in runs if (run / "spec" / bench).is_dir()]
    if not found:
        raise RunError(f"bench {bench}: no spec/{bench} in {', '.join(map(str, runs))}")
    if len(found) > 1:
        raise RunError(f"bench {bench}: simulated in more than one run ({', '.join(str(run) for run, _ in found)})")
    return found[0]


def data_file(runs, bench, corner, name):
    """(run, path) of a file that the bench wrote at a corner's nominal point."""
    run, folder = bench_folder(runs, bench)
    path = folder / corner / name
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return run, path


def printed_values(log, name):
    """Values of the lines 'name = number' of a log, in order; meas lines may go on with from=, at= and the like."""
    # ngspice may name the plot before the vector (tran1.name); a complex value of no imaginary part is real.
    line_of = re.compile(rf"\s*(?:(?:const|[a-z]+\d+)\.)?{re.escape(name)}\s*=\s*(\S*).*", re.I)
    values = []
    for number, line in enumerate(log.read_text(errors="replace").split("\n"), start=1):
        if not (match := line_of.fullmatch(line)):
            continue
        real = re.fullmatch(rf"({NUMBER})(?:,-?0\.0*e\+00)?", match[1])
        if not real or not math.isfinite(value := float(real[1])):
            raise RunError(f"{log}: line {number} prints {name} as {match[1]!r}, not a finite number")
        values.append(value)
    return values


def printed(runs, bench, corner, name):
    """(run, value, log) of the last line 'name = number' that a bench printed at a corner's nominal point, from the
    first of LOGS that holds one; two logs that print it differently are an error."""
    run, folder = bench_folder(runs, bench)
    point = folder / corner
    if not point.is_dir():
        raise RunError(f"{point}: missing, so {bench}.{name} was not printed at {corner}")
    logs = [log for log in LOGS if (point / log).is_file()]
    found = [(log, values[-1]) for log in logs if (values := printed_values(point / log, name))]
    if not found:
        raise RunError(f"{point}: no line '{name} = number' in {', '.join(logs) or 'any log, as none is there'}")
    if len({value for _, value in found}) > 1:
        both = " and ".join(f"{value:g} in {log}" for log, value in found)
        raise RunError(f"{point}: {name} is printed as {both}")
    return run, found[0][1], found[0][0]


def describe(run):
    """The run's folder, its kind and the date of its values."""
    values = run / "spec" / "values.csv"
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    report = run / "report.json"
    if report.is_file():
        try:
            kind = f"signoff run, SIGNOFF {json.loads(report.read_text())['verdict']}"
        except (ValueError, KeyError) as error:
            raise RunError(f"{report}: no verdict ({error})") from None
    elif ".sim." in run.name:
        kind = "signoff sim, not a sign-off"
    else:
        kind = "no report.json, so the run did not finish"
    return f"{run}, {kind}, values of {stamp:%Y-%m-%d %H:%M} UTC"


def cell_views(cells):
    """{cell: 'extracted' or 'schematic'} from the header comment above each top subcircuit of a cells.spice."""
    views = {}
    lines = cells.read_text().splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if not match or index == 0:
            continue
        comment = lines[index - 1]
        if comment.startswith("*") and comment[1:].split(",")[0].strip().lower() == match[1].lower():
            views[match[1]] = "extracted" if "extracted" in comment.lower() else "schematic"
    return views


def point_source(folder):
    """What a bench simulated at one point: the model, the extracted core, schematics or kit devices."""
    for path in sorted(folder.glob("*.sp*")):
        if path.is_file() and re.search(rf"(?im)^\.model\s+\S+\s+{MODEL_MODULE}\b", path.read_text(errors="replace")):
            return "model against the extracted core"
    cells = folder / "cells.spice"
    views = cell_views(cells) if cells.is_file() else {}
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    if extracted:
        return "extracted " + ", ".join(extracted)
    if views:
        return "schematic of " + ", ".join(views)
    return "kit devices"


def bench_source(run, bench):
    """The source of a bench's figures in a run, from every point it simulated."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: missing, so the source of its figures is unknown")
    points = [path for path in sorted(folder.iterdir()) if path.is_dir()]
    if not points:
        raise RunError(f"{folder}: no run of the bench")
    sources = {point_source(path) for path in points}
    # A model bench also writes the transistors' decks; the model names the figure.
    model = [source for source in sources if source.startswith("model")]
    return model[0] if model else "; ".join(sorted(sources))
