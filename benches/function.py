"""Gain of the whole driver in both ranges"""

import numpy as np

import measure

FREQUENCY = 10e3
HARMONICS = 10
SOURCE = 50.0
IDEAL = {"m1": -50e3 / (50e3 + SOURCE), "m4": -80e3 / (20e3 + SOURCE)}


def segments(time, level):
    """(start, end) of the low and the high part of the range pin, split at half its maximum."""
    high = level > level.max() / 2
    if high[0] or not high[-1]:
        raise measure.MeasureError("the range pin must start low and end high")
    edges = np.nonzero(np.diff(high.astype(int)))[0]
    if len(edges) != 1:
        raise measure.MeasureError(f"the range pin changes {len(edges)} times, not once")
    last_low = edges[0]
    return {"m1": (time[0], time[last_low]), "m4": (time[last_low + 1], time[-1])}


def figures():
    columns = measure.read_wrdata(measure.data_path("function.dat"), ["v(src)", "v(vcm)", "v(vout)", "v(range)"],
                                  "time", min_rows=100)
    time = columns["time"]
    print(f"function.dat: {len(time)} rows, {time[0] * 1e3:.3f} to {time[-1] * 1e3:.3f} ms")
    source = columns["v(src)"] - columns["v(vcm)"]
    output = columns["v(vout)"] - columns["v(vcm)"]

    # Fit the last two periods of each range
    errors = {}
    for name, (begin, end) in segments(time, columns["v(range)"]).items():
        if (end - begin) * FREQUENCY < 2:
            raise measure.MeasureError(f"the {name} segment, {begin:g} to {end:g} s, holds fewer than two periods")
        start, stop = measure.last_periods(time, FREQUENCY, 2, end=end)
        fit_in = measure.fit_sine(time, source, FREQUENCY, start, stop, HARMONICS)
        fit_out = measure.fit_sine(time, output, FREQUENCY, start, stop, HARMONICS)
        ratio = measure.gain(fit_in, fit_out)
        errors[name] = measure.gain_error_pct(ratio, IDEAL[name])
        print(f"{name} range: fit {start * 1e3:.4f} to {stop * 1e3:.4f} ms, input {fit_in.amplitude[1]:.6f} V, "
              f"output {fit_out.amplitude[1]:.6f} V, gain {abs(ratio):.6f} at {np.degrees(np.angle(ratio)):.3f} deg, "
              f"ideal {IDEAL[name]:.6f}")

    return [("err_m1_pct", errors["m1"]), ("err_m4_pct", errors["m4"]),
            ("err_pct", max(abs(errors["m1"]), abs(errors["m4"])))]


if __name__ == "__main__":
    measure.run(figures)
