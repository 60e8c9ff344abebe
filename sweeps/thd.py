"""THD sweeps over frequency and range"""

import os

# One thread for the fits, as in the benches' post scripts
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import concurrent.futures  # noqa: E402
import dataclasses  # noqa: E402
import datetime  # noqa: E402
import math  # noqa: E402
import pathlib  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import string  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time as clock  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "signoff/beadriver.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CORNER_WORDS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ss_hot": "ss, 1.62 V, 85 C",
                "ff_cold": "ff, 1.98 V, -40 C"}
RANGES = {"m1": (0, "-1"), "m4": (1, "-4")}
FREQUENCIES = (1e3, 2e3, 3e3, 5e3, 10e3, 20e3, 30e3, 50e3, 100e3, 200e3)
TRANSISTOR_FREQUENCIES = (10e3, 50e3, 200e3)
VIEWS = ("model", "transistors")
JOBS = 2

# Record and fit
HARMONICS = 10            # fitted, as in the thd bench; THD counts harmonics 2 to 5
START_UP = 20e-6          # left out before the fit windows, four times the longest start-up seen
PERIODS = 4               # after the start-up: two for the fit and the two before them for the settling check
POINTS_PER_PERIOD = 1000  # largest time step a period over 1000: harmonic 10 gets 100 steps a period
SETTLED_DB = 1.0          # most that THD may move from the two periods before the last two
LEVEL_TOLERANCE = 0.1     # output amplitude against the 1 Vpp asked for
TIMEOUT = 1200            # one ngspice run, seconds

# Step check: the same points with half the time step
STEP_CHECK = [("tt", view, "m4", frequency) for view in VIEWS for frequency in (10e3, 200e3)]

OUT = ROOT / "build" / "thd-sweep"
TEMPLATE = ROOT / "sweeps" / "thd.sp"
TOP = ROOT / "spice" / "beadriver.spice"
HARNESS = ROOT / "benches" / "harness.sp"
OSDI = ROOT / "build" / "models" / "beadriver.osdi"
RECORD = ROOT / "doc" / "thd-sweep.md"
PLOT = ROOT / "doc" / "thd_sweep.png"
COMMAND = "make thd-sweep"
MODEL_FILES = {"model": ("header.spice", "cells_model.spice", "core_model.spice"),
               "transistors": ("header.spice", "cells.spice")}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
osdi '{osdi}'
"""


# Points

@dataclasses.dataclass(frozen=True)
class Point:
    """One ngspice run: corner, model or transistors, range (m1 or m4), frequency and points a period."""

    corner: str
    view: str
    range: str
    frequency: float
    points_per_period: int = POINTS_PER_PERIOD

    @property
    def name(self):
        fine = "" if self.points_per_period == POINTS_PER_PERIOD else f"_{self.points_per_period}"
        return f"{self.view}_{self.range}_{frequency_label(self.frequency)}{fine}"


@dataclasses.dataclass
class Reading:
    """THD, HD2 and HD3 in dBc and the output in Vpp over the last two periods; THD's move from the two before;
    THD of the ideal source by the same fit."""

    thd: float
    hd2: float
    hd3: float
    vpp: float
    drift: float
    floor: float


@dataclasses.dataclass
class Result:
    point: Point
    reading: Reading = None
    error: str = ""
    seconds: float = 0.0


def frequency_label(frequency):
    """10k for 10 kHz, 1.5k for 1.5 kHz."""
    return f"{frequency / 1e3:g}k"


def frequency_words(frequency):
    return f"{frequency / 1e3:g} kHz"


def points():
    """Every point of the sweep, the transistors' first, then the step check."""
    chosen = []
    for corner in CORNERS:
        for name in RANGES:
            chosen += [Point(corner, "transistors", name, frequency) for frequency in TRANSISTOR_FREQUENCIES]
    for corner in CORNERS:
        for name in RANGES:
            chosen += [Point(corner, "model", name, frequency) for frequency in FREQUENCIES]
    chosen += [Point(corner, view, name, frequency, 2 * POINTS_PER_PERIOD)
               for corner, view, name, frequency in STEP_CHECK]
    return chosen


def timing(frequency, points_per_period=POINTS_PER_PERIOD):
    """(time step, stop time) of a record: the start-up, then whole periods, with harmonic 5 well resolved."""
    if not frequency > 0 or points_per_period < 4 * HARMONICS:
        raise MeasureError(f"{frequency!r} Hz at {points_per_period} points a period can't be fitted to harmonic "
                           f"{HARMONICS}")
    period = 1 / frequency
    return period / points_per_period, START_UP + PERIODS * period


# Measurement

def read_point(time, source, vcm, vout, frequency, start_up=START_UP):
    """THD of one record over its last two whole periods, held to the two periods before them and to 1 Vpp."""
    period = 1 / frequency
    stop = float(time[-1])
    start = stop - 2 * period
    before = start - 2 * period
    if before < start_up - 1e-6 * period:
        raise MeasureError(f"the record holds {(stop - start_up) * frequency:.3f} periods after its start-up of "
                           f"{start_up * 1e6:g} us, fewer than the 4 needed")
    output = vout - vcm
    last = measure.fit_sine(time, output, frequency, start, stop, HARMONICS)
    earlier = measure.fit_sine(time, output, frequency, before, start, HARMONICS)
    thd, thd_earlier = measure.thd_dbc(last), measure.thd_dbc(earlier)
    if abs(thd - thd_earlier) > SETTLED_DB:
        raise MeasureError(f"not settled: THD {thd_earlier:.2f} dBc over the two periods before the last two, "
                           f"{thd:.2f} dBc over the last two")
    vpp = 2 * float(last.amplitude[1])
    if abs(vpp - 1) > LEVEL_TOLERANCE:
        raise MeasureError(f"the output is {vpp:.4f} Vpp, not 1 Vpp within {LEVEL_TOLERANCE:g} V")
    floor = measure.thd_dbc(measure.fit_sine(time, source, frequency, start, stop, HARMONICS))
    return Reading(thd, measure.harmonic_dbc(last, 2), measure.harmonic_dbc(last, 3), vpp, thd - thd_earlier, floor)


def read_file(path, frequency):
    """read_point on an ngspice record of v(src), v(vcm) and v(vout)."""
    columns = measure.read_wrdata(path, ["v(src)", "v(vcm)", "v(vout)"], "time", min_rows=100)
    return read_point(columns["time"], columns["v(src)"], columns["v(vcm)"], columns["v(vout)"], frequency)


def differences(results):
    """THD of the model less that of the transistors, dB, at every point read in both views."""
    found = {result.point: result for result in results if result.reading}
    return [found[point].reading.thd - found[other].reading.thd for point in found if point.view == "model"
            and (other := dataclasses.replace(point, view="transistors")) in found]


def floor_span(results):
    """(lowest, highest) source THD of the points that were read."""
    floors = [result.reading.floor for result in results if result.reading]
    if not floors:
        raise MeasureError("no point was read")
    return min(floors), max(floors)


# Runs

def fit_models():
    """Run the model bench at every corner; (command, exit status, what signoff printed, folder of each corner)."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", str(JOBS),
               "--out", str((OUT / "signoff").relative_to(ROOT))]
    print("running " + " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = (run.stdout + run.stderr).strip()
    print(output, flush=True)
    found = re.search(r"runs in (\S+)", output)
    folders = {corner: ROOT / found.group(1) / "model" / corner if found else None for corner in CORNERS}
    return " ".join(command), run.returncode, output, folders


def deck(point, folder):
    """The run's deck: the kit and cells of the corner, the top level, and the filled template."""
    step, stop = timing(point.frequency, point.points_per_period)
    missing = [name for name in MODEL_FILES[point.view] if not (folder / name).is_file()
               or not (folder / name).stat().st_size]
    if missing:
        raise MeasureError(f"the model bench left no {', '.join(missing)} in {folder}")
    includes = "".join(f".include {folder / name}\n" for name in MODEL_FILES[point.view][1:])
    body = string.Template(TEMPLATE.read_text()).substitute(
        range_level=RANGES[point.range][0], frequency=f"{point.frequency:.10g}", step=f"{step:.6g}",
        stop=f"{stop:.10g}")
    return (f"* beadriver THD sweep: {point.view}, {point.corner}, range {RANGES[point.range][1]}, "
            f"{frequency_words(point.frequency)}\n"
            f".include {folder / 'header.spice'}\n.include {HARNESS}\n{includes}.include {TOP}\n{body}.end\n")


def simulate(point, folder):
    """Run one point in its own folder and read it; a Result with the reading or the error."""
    started = clock.monotonic()
    result = Result(point)
    try:
        if folder is None:
            raise MeasureError("signoff printed no run folder for the model bench")
        run_folder = OUT / "runs" / point.corner / point.name
        shutil.rmtree(run_folder, ignore_errors=True)
        run_folder.mkdir(parents=True)
        (run_folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
        (run_folder / "thd.sp").write_text(deck(point, folder))
        try:
            run = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=run_folder, capture_output=True, text=True,
                                 timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran longer than {TIMEOUT} s") from None
        log = run.stdout + run.stderr
        (run_folder / "ngspice.log").write_text(log)
        errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
        if run.returncode != 0 or errors:
            raise MeasureError(f"ngspice failed, exit {run.returncode}: {(errors or log.splitlines()[-3:])}")
        result.reading = read_file(run_folder / "thd.dat", point.frequency)
    except MeasureError as error:
        result.error = str(error)
    result.seconds = clock.monotonic() - started
    state = result.error or f"{result.reading.thd:.2f} dBc"
    print(f"{point.corner} {point.name}: {state} ({result.seconds:.1f} s)", flush=True)
    return result


# Record

def cell(result):
    if result is None:
        return ""
    return f"{result.reading.thd:.1f}" if result.reading else "failed"


def record_text(results, context):
    """doc/thd-sweep.md from the results and the run's context (date, commit, times, signoff's output)."""
    found = {result.point: result for result in results}
    lines = ["# THD sweeps", "",
             f"Generated by `{COMMAND}` on {context['date']} at commit {context['commit']}; do not edit by hand. "
             f"It took {context['total'] / 60:.1f} minutes on {JOBS} cores: {context['fit'] / 60:.1f} for the model "
             f"bench at the four corners and {context['runs'] / 60:.1f} for the {len(results)} ngspice runs.", "",
             "THD is harmonics 2 to 5 in dBc of a 1 Vpp output, as the thd bench measures it, with the driver wired "
             "as there: a 50 Ohm source, 10 kOhm to VCM and 20 pF. The model columns simulate the core's Verilog-A "
             "model, fitted by the model bench at the same corner, inside the transistor-level range switch, bias "
             "cell and chain. The transistor columns simulate the drawn core extracted with its capacitances, with "
             "the bias cell, chain and range switch from their schematics. A blank is a point that was not run.", "",
             f"Each record runs {START_UP * 1e6:g} us of start-up and then {PERIODS} periods, with the time step at "
             f"most a period over {POINTS_PER_PERIOD}. Ten harmonics are fitted over the last two whole periods. A "
             f"point fails when its THD moves more than {SETTLED_DB:g} dB from the two periods before, or its output "
             f"is off 1 Vpp by more than {LEVEL_TOLERANCE:g} V. The kit's res_high_po model has no voltage "
             "coefficient, so the chain's own distortion is not simulated."]
    if any(result.reading for result in results):
        low, high = floor_span(results)
        lines += ["", f"The same fit applied to the ideal source reads {low:.0f} to {high:.0f} dBc."]

    # Tabulate each range
    for name, (_, gain) in RANGES.items():
        lines += ["", f"## Range {gain}", "",
                  "| frequency | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
                  "|---" * (1 + 2 * len(CORNERS)) + "|"]
        for frequency in FREQUENCIES:
            row = [frequency_words(frequency)]
            for corner in CORNERS:
                row += [cell(found.get(Point(corner, view, name, frequency))) for view in VIEWS]
            lines.append("| " + " | ".join(row) + " |")

    # Compare model and transistors
    lines += ["", "## Model against transistors", "",
              "THD of the model less THD of the transistors, dB.", "",
              "| range | frequency | " + " | ".join(CORNERS) + " |", "|---" * (2 + len(CORNERS)) + "|"]
    for name, (_, gain) in RANGES.items():
        for frequency in TRANSISTOR_FREQUENCIES:
            row = [gain, frequency_words(frequency)]
            for corner in CORNERS:
                model, transistors = (found.get(Point(corner, view, name, frequency)) for view in VIEWS)
                both = model and transistors and model.reading and transistors.reading
                row.append(f"{model.reading.thd - transistors.reading.thd:+.1f}" if both else "")
            lines.append("| " + " | ".join(row) + " |")
    apart = differences(results)
    if not apart:
        lines += ["", "No point was read in both views."]
    elif min(apart) > 0:
        lines += ["", f"At every point read in both views the model reads {min(apart):.1f} to {max(apart):.1f} dB more "
                      "distortion than the transistors."]
    else:
        lines += ["", f"The model's THD lies {min(apart):+.1f} to {max(apart):+.1f} dB from the transistors' at the "
                      "points read in both views."]

    # Show the step check
    lines += ["", "## Time step", "",
              f"The same points at tt with half the time step (a period over {2 * POINTS_PER_PERIOD}).", "",
              "| view | range | frequency | THD | THD, half step | difference, dB |", "|---" * 6 + "|"]
    for corner, view, name, frequency in STEP_CHECK:
        normal = found.get(Point(corner, view, name, frequency))
        fine = found.get(Point(corner, view, name, frequency, 2 * POINTS_PER_PERIOD))
        both = normal and fine and normal.reading and fine.reading
        difference = f"{fine.reading.thd - normal.reading.thd:+.3f}" if both else ""
        lines.append(f"| {view} | {RANGES[name][1]} | {frequency_words(frequency)} | {cell(normal)} | "
                     f"{cell(fine)} | {difference} |")

    # List the failures
    failed = [result for result in results if not result.reading]
    lines += ["", "## Failed points", ""]
    if failed:
        lines += ["| corner | view | range | frequency | step | error |", "|---" * 6 + "|"]
        for result in failed:
            point = result.point
            lines.append(f"| {point.corner} | {point.view} | {RANGES[point.range][1]} | "
                         f"{frequency_words(point.frequency)} | period / {point.points_per_period} | "
                         f"{result.error.replace('|', '/')} |")
    else:
        lines.append("None.")

    # List every point
    lines += ["", "## Every point", "",
              "Output level, the second and third harmonics, THD, THD's move from the two periods before, and the "
              "run's wall time.", "",
              "| corner | view | range | frequency | step | Vpp | HD2, dBc | HD3, dBc | THD, dBc | move, dB | s |",
              "|---" * 11 + "|"]
    for result in sorted(results, key=lambda result: (CORNERS.index(result.point.corner), result.point.range,
                                             VIEWS.index(result.point.view), result.point.frequency,
                                             result.point.points_per_period)):
        point, reading = result.point, result.reading
        figures = (f"{reading.vpp:.4f} | {reading.hd2:.1f} | {reading.hd3:.1f} | {reading.thd:.1f} | "
                   f"{reading.drift:+.2f}" if reading else "failed | | | |")
        lines.append(f"| {point.corner} | {point.view} | {RANGES[point.range][1]} | "
                     f"{frequency_words(point.frequency)} | period / {point.points_per_period} | {figures} | "
                     f"{result.seconds:.1f} |")

    # Quote the model bench
    lines += ["", "## The model bench", "",
              f"Corners: {'; '.join(CORNER_WORDS[corner] for corner in CORNERS)}. What signoff printed, unedited:",
              "", "```", f"$ {context['signoff_command']}", context["signoff_output"],
              f"exit status {context['signoff_status']}", "```"]
    return "\n".join(lines) + "\n"


def plot(results, path):
    """THD against frequency, one panel a range: model curves by corner, transistors as markers."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    found = {result.point: result for result in results}
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:green")))
    styles = dict(zip(CORNERS, ("-", "--", "-", "-.")))
    figure, axes = pyplot.subplots(1, len(RANGES), figsize=(9, 3.6), sharey=True)
    for axis, (name, (_, gain)) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            for view, frequencies in (("model", FREQUENCIES), ("transistors", TRANSISTOR_FREQUENCIES)):
                read = [(frequency, found[point].reading.thd) for frequency in frequencies
                        if (point := Point(corner, view, name, frequency)) in found and found[point].reading]
                if not read:
                    continue
                x, y = zip(*read)
                if view == "model":
                    axis.plot(x, y, styles[corner], color=colours[corner], label=f"{corner} model")
                else:
                    axis.plot(x, y, "o", color=colours[corner], markerfacecolor="none",
                              label=f"{corner} transistors")
        axis.plot([10e3], [-70], "kv", label="limit at 10 kHz")
        axis.set_xscale("log")
        axis.set_title(f"range {gain}: model lines, extracted transistors circles", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("THD, harmonics 2-5 (dBc)")
    axes[-1].legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", f":!{RECORD.relative_to(ROOT)}",
                            f":!{PLOT.relative_to(ROOT)}"], cwd=ROOT)
    return head.stdout.strip() + ("" if clean.returncode == 0 else ", with uncommitted changes")


def main():
    if not OSDI.is_file():
        print(f"{OSDI} is missing: make model builds it", file=sys.stderr)
        return 2
    started = clock.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    signoff_command, status, output, folders = fit_models()
    fitted = clock.monotonic()

    # Run the points, two at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda point: simulate(point, folders[point.corner]), points()))
    finished = clock.monotonic()

    context = {"date": date, "commit": commit(), "total": finished - started, "fit": fitted - started,
               "runs": finished - fitted, "signoff_command": signoff_command, "signoff_output": output,
               "signoff_status": status}
    RECORD.write_text(record_text(results, context))
    plot(results, PLOT)
    failed = [result for result in results if not result.reading]
    print(f"wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} in {(finished - started) / 60:.1f} "
          f"minutes; {len(failed)} of {len(results)} points failed")
    return 1 if failed or status else 0


if __name__ == "__main__":
    sys.exit(main())
