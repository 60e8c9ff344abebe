"""Datasheet tables"""

# python3 doc/tables.py [RUN ...] [--figures BENCH.NAME ...] [--output FILE]: prints markdown tables of the
# figures over the configuration's corners, read from spec/values.csv of a whole run (build/signoff/beadriver)
# or of the signoff sim folders given. A figure is found through the [[spec]] row that judges it; one that no row
# judges is read as its bench printed it at each corner's nominal point.

import argparse
import csv
import math
import pathlib
import re
import shlex
import sys
import tomllib

import runs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/beadriver.toml"
COLUMNS = ("row", "where", "value", "unit")
FIGURES = ("openloop.a0_db", "openloop.pm_m1_deg", "openloop.pm_m4_deg", "openloop.gm_m1_db",
           "settle.t_settle_us", "thd.thd_m1_dbc", "thd.thd_m4_dbc", "supply.idd_ma", "function.err_pct",
           "noise.vn_uvrms", "dc.err_m4_pct", "dc.vos_mv", "model.settle_err_pct")
SAMPLED = re.compile(r"(\S+), (mean|sigma|sigma/mean|3sigma) of (\d+) samples")
PRINTED = "none: printed, not judged by a row"

# Units of printed figures by the ends of their names; the longest end that fits wins
UNITS = {"_db": "dB", "_deg": "deg", "_mhz": "MHz", "_us": "us", "_v": "V", "_pct": "%", "_mv": "mV", "_ua": "uA",
         "_ma": "mA", "_kohm": "kOhm", "_uvrms": "uVrms", "_hz": "Hz", "_per_v": "1/V", "_per_v2": "1/V2", "_v_us": "V/us"}


class TableError(Exception):
    """The configuration or a values.csv can't give the tables asked for."""


def load_config(path):
    """(corners, rows): [[corner]] entries in order and [[spec]] rows, with those of the files it includes, whose
    paths are relative to the project's root."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with open(path, "rb") as stream:
        try:
            data = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(ROOT / name)
        corners += more[0]
        rows += more[1]
    return corners + data.get("corner", []), rows + data.get("spec", [])


def read_values(run):
    """{row: [(where, value, unit)]} of a run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if missing := [column for column in COLUMNS if column not in (table.fieldnames or [])]:
            raise TableError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(table.fieldnames or [])})")
        for number, line in enumerate(table, start=2):
            if any(line[column] in (None, "") for column in ("row", "where", "value")):
                raise TableError(f"{path}: line {number} lacks a row, a where or a value")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: line {number} holds the value {line['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number} holds a value that is not finite")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else \
        f">= {low:g}" if low is not None else f"<= {high:g}" if high is not None else "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def number(value):
    return f"{value:.4g}"


def choose(figure, judging, found):
    """(row, run, entries) of the row that judges the figure, whose values a run holds at the most points."""
    held = [(row, run, entries) for row in judging for run, values in found.items()
            if (entries := values.get(row["name"]))]
    if not held:
        names = ", ".join(row["name"] for row in judging)
        raise TableError(f"{figure}: no run holds a value of its row {names}")
    if len({id(run) for _, run, _ in held}) > 1:
        raise TableError(f"{figure}: more than one run holds its values")
    return max(held, key=lambda choice: len(choice[2]))


def printed_unit(name):
    ends = [end for end in UNITS if name.endswith(end)]
    return UNITS[max(ends, key=len)] if ends else ""


def bench_corners(bench, names, rows):
    """The corners at which a run simulates a bench: those of its rows, every corner where a row names none."""
    asked = [row.get("corners") or names for row in rows if str(row.get("figure", "")).split(".")[0] == bench]
    wanted = {corner for corners in asked for corner in corners} if asked else set(names)
    return [name for name in names if name in wanted]


def printed(figure, folders, names, rows):
    """(run, entries) of a figure that no row judges, as its bench printed it at the nominal point of each corner."""
    bench, name = figure.split(".")
    corners = bench_corners(bench, names, rows)
    if not corners:
        raise TableError(f"{figure}: the rows of bench {bench} name none of the corners {', '.join(names)}")
    entries, held = [], set()
    for corner in corners:
        try:
            run, value, _ = runs.printed(folders, bench, corner, name)
        except runs.RunError as error:
            raise TableError(f"{figure}: no row judges it, and {error}") from None
        entries.append((corner, value, printed_unit(name)))
        held.add(run)
    return held.pop(), entries


def corner_of(where, corners):
    corner = where.split(",")[0].split()[0]
    if corner not in corners:
        raise TableError(f"values.csv names the point {where!r}, whose corner is not one of {', '.join(corners)}")
    return corner


def sampled(figure, row, entries, corners):
    """[(corner, samples, mean, sigma)] of a row with a statistic over mismatch samples."""
    groups = {}
    for where, value, _ in entries:
        match = SAMPLED.fullmatch(where)
        if not match:
            raise TableError(f"{figure}: row {row['name']} has samples, but values.csv gives the point {where!r}")
        corner = corner_of(match[1], corners)
        groups.setdefault(corner, (match[2], int(match[3]), []))[2].append(value)
    results = []
    for corner, (statistic, count, values) in groups.items():
        if statistic == "3sigma":
            if len(values) != 2:
                raise TableError(f"{figure}: {len(values)} values of mean -/+ 3 sigma at {corner}, not 2")
            low, high = sorted(values)
            results.append((corner, count, (low + high) / 2, (high - low) / 6))
        elif statistic in ("mean", "sigma") and len(values) == 1:
            results.append((corner, count, *((values[0], None) if statistic == "mean" else (None, values[0]))))
        else:
            raise TableError(f"{figure}: {len(values)} values of the statistic {statistic} at {corner}")
    return sorted(results, key=lambda result: corners.index(result[0]))


def tables(found, figures, corners, rows, sources):
    """Markdown of the corner table and the mismatch table."""
    names = [corner["name"] for corner in corners]
    plain = ["| figure | parameter | unit | min | typ (tt) | max | corners | limit | source | run |", "|---" * 10 + "|"]
    spread = ["| figure | parameter | unit | corner | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma "
              "| limit | source | run |", "|---" * 12 + "|"]
    short = []
    for figure in figures:
        if not re.fullmatch(r"\w+\.\w+", figure):
            raise TableError(f"{figure}: a figure is named BENCH.NAME")
        if judging := [row for row in rows if row.get("figure") == figure]:
            row, run, entries = choose(figure, judging, found)
        else:
            row = {}
            run, entries = printed(figure, list(found), names, rows)
        units = {unit for _, _, unit in entries}
        if len(units) != 1:
            raise TableError(f"{figure}: values.csv gives it in {len(units)} units")
        unit = units.pop()
        about = (row.get("about") or row.get("name", "")).replace("|", r"\|")
        source = sources(run, figure.split(".")[0])
        common = [f"`{figure}`", about, unit]
        tail = [limit_text(row) if row else PRINTED, source, run.name]
        if row.get("samples"):
            results = sampled(figure, row, entries, names)
            for corner, count, mean, sigma in results:
                both = mean is not None and sigma is not None
                cells = [corner, str(count), "" if mean is None else number(mean),
                         "" if sigma is None else number(sigma),
                         number(mean - 3 * sigma) if both else "", number(mean + 3 * sigma) if both else ""]
                spread.append("| " + " | ".join(common + cells + tail) + " |")
            held = [result[0] for result in results]
        else:
            points = [(corner_of(where, names), value) for where, value, _ in entries]
            held = [name for name in names if any(corner == name for corner, _ in points)]
            typical = [value for where, value, _ in entries if where == "tt"]
            low = min(points, key=lambda point: point[1])
            high = max(points, key=lambda point: point[1])
            typ = number(typical[0]) if len(typical) == 1 else \
                f"{number(min(typical))} to {number(max(typical))}" if typical else "not run"
            plain.append("| " + " | ".join(common + [f"{number(low[1])} ({low[0]})", typ,
                                                     f"{number(high[1])} ({high[0]})", ", ".join(held)] + tail) + " |")

        # Corners that the row asks for and the runs lack
        if row and (missing := [name for name in row.get("corners") or names if name not in held]):
            short.append(f"- `{figure}`: {', '.join(missing)}")
    parts = []
    if len(plain) > 2:
        parts += ["## Over the corners", "", "\n".join(plain), ""]
    if len(spread) > 2:
        parts += ["## Under mismatch", "",
                  "Mean and sigma are read back from mean -/+ 3 sigma over the samples, which values.csv holds.", "",
                  "\n".join(spread), ""]
    if short:
        parts += ["## Not in these runs", "", "Corners at which a figure's row holds, and that these runs lack:", "",
                  *short, ""]
    return "\n".join(parts)


def corner_text(corner):
    words = [corner.get("process", ""), f"{corner['vdd']:g} V" if "vdd" in corner else "",
             f"{corner['temp']:g} C" if "temp" in corner else ""]
    return f"{corner['name']} ({', '.join(word for word in words if word)})"


def document(folders, figures, config, command):
    corners, rows = load_config(config)
    if not corners:
        raise TableError(f"{config}: no [[corner]]")
    found = {run: read_values(run) for run in folders}
    lines = ["# Datasheet tables", "",
             f"Generated by `{command}`; the script writes this file, so it is not edited by hand.", "",
             "Runs:", ""]
    lines += [f"- {runs.describe(run)}" for run in folders]
    lines += ["", "Corners: " + "; ".join(corner_text(corner) for corner in corners) + ".", "",
              "The source names what the bench simulated: the extracted core (with the bias cell, chain and range "
              "switch from their schematics), a schematic alone, or the Verilog-A model.", "",
              "A figure that no [[spec]] row judges is read from the last line 'name = number' that its bench printed "
              "at the nominal point of each corner it ran at (post.log, command.log or run.log), with the unit that "
              f"the end of its name gives; its limit reads \"{PRINTED}\".", ""]
    lines.append(tables(found, figures, corners, rows, runs.bench_source))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=[runs.WHOLE_RUN],
                        help=f"run folders that hold spec/values.csv (default {runs.WHOLE_RUN})")
    parser.add_argument("--figures", nargs="+", default=list(FIGURES), metavar="BENCH.NAME")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--output", help="also write the tables to this file")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "doc/tables.py", *argv])
    try:
        folders = runs.check_runs(arguments.runs)
        text = document(folders, arguments.figures, arguments.config, command)
    except (TableError, runs.RunError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if arguments.output:
        pathlib.Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
