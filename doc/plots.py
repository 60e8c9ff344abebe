"""Datasheet plots"""

# python3 doc/plots.py [RUN ...]: draws doc/loop_gain.png and doc/settling.png from the openloop and settle
# benches of a whole run (build/signoff/beadriver), or of the signoff sim folders given.

import argparse
import io
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import runs  # noqa: E402

LOOP_CORNERS = {"tt": "#202020", "ss_hot": "#d03020", "ff_cold": "#2060d0"}
RANGES = {"m1": ("range -1", "-"), "m4": ("range -4", "--")}
SETTLE_CORNER = "tt"
TOLERANCE = 1e-3
SIZE = (8, 5)
DPI = 100
COLOURS = 64


def footer(figure, source, run):
    figure.text(0.01, 0.01, f"from the {source}; run {runs.describe(run)}", fontsize=7, color="#505050")


def save(figure, path):
    """A PNG of few colours, which keeps line plots small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(COLOURS)
    image.save(path, optimize=True)
    print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")


def loop_gain(folders, path):
    """Loop gain magnitude and phase in both ranges at three corners; returns the curves drawn."""
    curves = []
    for corner in LOOP_CORNERS:
        for name in RANGES:
            run, data = runs.data_file(folders, "openloop", corner, f"loop_{name}.dat")
            columns = measure.read_wrdata(data, ["t"], "frequency", min_rows=10)
            if columns["t"].dtype.kind != "c":
                raise runs.RunError(f"{data}: t has one column, not its real and imaginary parts")
            margins = measure.loop_margins(columns["frequency"], columns["t"])
            curves.append((corner, name, columns["frequency"], columns["t"], margins))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, name, frequency, loop, margins in curves:
        label, style = RANGES[name]
        words = f"{corner}, {label}: {margins.phase_margin:.1f} deg at {margins.unity_frequency / 1e6:.2f} MHz"
        top.semilogx(frequency, 20 * np.log10(np.abs(loop)), style, color=LOOP_CORNERS[corner], lw=1, label=words)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style, color=LOOP_CORNERS[corner], lw=1)

    # Unity gain and -180 degrees
    top.axhline(0, color="#909090", lw=0.6)
    bottom.axhline(-180, color="#909090", lw=0.6)
    top.set_ylim(-60, 130)
    top.set_yticks(range(-40, 121, 40))
    bottom.set_ylim(-270, 10)
    bottom.set_yticks(range(-270, 1, 90))
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(curves[0][2][0], curves[0][2][-1])
    for axis in (top, bottom):
        axis.grid(True, which="major", color="#e0e0e0", lw=0.5)
    top.legend(fontsize=7, loc="lower left", title="phase margin at unity gain", title_fontsize=7, frameon=False)
    top.set_title("beadriver loop gain T, loop broken at the core output", fontsize=10)
    run = runs.bench_folder(folders, "openloop")[0]
    footer(figure, runs.bench_source(run, "openloop"), run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    return curves


def settling(folders, path):
    """The -4 range's output steps, and the error against each final value; returns the settlings."""
    run, data = runs.data_file(folders, "settle", SETTLE_CORNER, "settle.dat")
    columns = measure.read_wrdata(data, ["v(src)", "v(vout)"], "time", min_rows=100)
    time, source, output = columns["time"], columns["v(src)"], columns["v(vout)"]
    steps = measure.find_steps(time, source)
    results = measure.settling(time, output, steps, TOLERANCE)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.3, 1]})
    left.plot(time * 1e6, source, color="#808080", lw=1, label="v(src)")
    left.plot(time * 1e6, output, color="#202020", lw=1, label="v(vout)")
    left.set_xlabel("time (us)")
    left.set_ylabel("voltage (V)")
    left.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    left.legend(fontsize=7, loc="lower right", bbox_to_anchor=(1, 0.12), frameon=False)
    left.set_title(f"range -4, 1 V output steps, {SETTLE_CORNER}", fontsize=10)

    # Error of each step against its final value, in parts of the step
    colours = {1: "#d03020", -1: "#2060d0"}
    span = 3e-6
    for result in results:
        after = (time >= result.step.start) & (time <= result.step.start + span)
        error = 100 * (output[after] - result.final) / abs(result.size)
        word = "rising" if result.size > 0 else "falling"
        colour = colours[int(np.sign(result.size))]
        right.plot((time[after] - result.step.start) * 1e6, error, color=colour, lw=1,
                   label=f"{word} output: {result.time * 1e6:.3f} us")
        right.axvline(result.time * 1e6, color=colour, lw=0.6, ls=":")
    for level in (-100 * TOLERANCE, 100 * TOLERANCE):
        right.axhline(level, color="#909090", lw=0.6, ls="--")
    right.set_ylim(-0.3, 0.3)
    right.set_xlim(0, span * 1e6)
    right.set_xlabel("time after the source's step (us)")
    right.set_ylabel("error against the final value (% of the step)")
    right.legend(fontsize=7, loc="upper right", title="into 0.1%", title_fontsize=7, frameon=False)
    right.set_title("settling to 0.1%", fontsize=10)
    for axis in (left, right):
        axis.grid(True, color="#e0e0e0", lw=0.5)
    footer(figure, runs.bench_source(run, "settle"), run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=[runs.WHOLE_RUN],
                        help=f"run folders that hold the openloop and settle benches (default {runs.WHOLE_RUN})")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        folders = runs.check_runs(arguments.runs)
        output = pathlib.Path(arguments.output)
        loop_gain(folders, output / "loop_gain.png")
        settling(folders, output / "settling.png")
    except (runs.RunError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
