"""Small-step settling, overshoot and ringing"""

import numpy as np

import measure

GAIN_M1 = -50e3 / (50e3 + 50)
TOLERANCE = 0.01
LOADS = ["20p", "100p"]


def source_level(time, values, start, stop):
    """Median of the source between two times, so that an edge inside the window does not move it."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two source samples between {start:g} and {stop:g} s")
    return float(np.median(values[inside]))


def load_figures(load):
    name = f"step_{load}.dat"
    columns = measure.read_wrdata(measure.data_path(name), ["v(src)", "v(vout)"], "time", min_rows=100)
    time, source, output = columns["time"], columns["v(src)"], columns["v(vout)"]
    print(f"{name}: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # One step each way, each expected at the range's gain
    steps = measure.find_steps(time, source)
    if len(steps) != 2 or steps[0].direction == steps[1].direction:
        raise measure.MeasureError(f"{name}: the source makes {len(steps)} steps, not one up and one down")
    bounds = [float(time[0]), steps[0].start, steps[1].start, float(time[-1])]
    levels = [source_level(time, source, begin + 0.5 * (end - begin), end) for begin, end in zip(bounds, bounds[1:])]
    sizes = [GAIN_M1 * (after - before) for before, after in zip(levels, levels[1:])]

    # Settling, overshoot and ringing of each step; an output still outside the band reads the whole hold
    times, overshoots, ringings = [], [], []
    for step, end in zip(measure.small_steps(time, output, steps, sizes, TOLERANCE), bounds[2:]):
        hold = end - step.step.start
        settled = step.time
        if settled is None:
            settled = hold
            print(f"  the output is still outside the 1% band at the end of the hold: t_settle reads the hold, "
                  f"{hold * 1e6:.3f} us, a lower bound")
        print(f"  step at {step.step.start * 1e6:.4f} us: {1e3 * step.size:+.3f} mV expected, output "
              f"{step.initial:.5f} to {step.final:.5f} V, settled in {settled * 1e6:.4f} us, overshoot "
              f"{step.overshoot_pct:.3f}%, ringing {step.ringing_pct:.4f}% at the end of the hold")
        times.append(settled)
        overshoots.append(step.overshoot_pct)
        ringings.append(step.ringing_pct)
    return [(f"t_settle_{load}_us", max(times) * 1e6), (f"overshoot_{load}_pct", max(overshoots)),
            (f"ringing_{load}_pct", max(ringings))]


def figures():
    return [figure for load in LOADS for figure in load_figures(load)]


if __name__ == "__main__":
    measure.run(figures)
