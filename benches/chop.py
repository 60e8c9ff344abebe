"""Settling after a CHOP edge"""

import numpy as np

import measure

BAND_V = 0.2e-3
RECORDS = (("rise", "chop_rise.dat", 1), ("fall", "chop_fall.dat", -1))
LEAST_HOLD_S = 5e-6


def edge_settling(time, chop, vout, direction):
    """Time from the start of the record's one CHOP edge until VOUT stays within BAND_V of its final value."""
    steps = measure.find_steps(time, chop)
    if len(steps) != 1 or steps[0].direction != direction:
        raise measure.MeasureError(f"CHOP makes {len(steps)} edges, not one {'rising' if direction > 0 else 'falling'}")
    start = steps[0].start
    if time[-1] - start < LEAST_HOLD_S:
        raise measure.MeasureError(f"the record ends {1e6 * (time[-1] - start):.3f} us after the CHOP edge, "
                                   f"under the {1e6 * LEAST_HOLD_S:g} us limit")
    before = measure.mean_between(time, vout, time[0], start)
    settled = measure.time_into_band(time, vout, start, BAND_V)
    after = measure.mean_between(time, vout, time[-1] - 0.1 * (time[-1] - start), time[-1])
    return start, settled, after - before


def figures():
    found = {}
    for name, path, direction in RECORDS:
        columns = measure.read_wrdata(measure.data_path(path), ["v(chop)", "v(vout)"], "time", min_rows=100)
        time = columns["time"]
        print(f"{path}: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
        start, settled, step = edge_settling(time, columns["v(chop)"], columns["v(vout)"], direction)
        print(f"CHOP {name}s at {start * 1e6:.4f} us: VOUT steps {step * 1e3:.4f} mV, within "
              f"{BAND_V * 1e3:g} mV after {settled * 1e6:.4f} us")
        found[name] = (settled, step)

    worst = max(found, key=lambda name: found[name][0])
    return [("t_chop_rise_us", found["rise"][0] * 1e6), ("t_chop_fall_us", found["fall"][0] * 1e6),
            ("step_chop_mv", float(np.max([abs(step) for _, step in found.values()])) * 1e3),
            ("t_chop_us", found[worst][0] * 1e6)]


if __name__ == "__main__":
    measure.run(figures)
