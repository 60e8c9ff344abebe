"""Settling of the driver to 0.1%"""

import numpy as np

import measure

TOLERANCE = 1e-3


def figures():
    columns = measure.read_wrdata(measure.data_path("settle.dat"), ["v(src)", "v(vout)", "i_float_p", "i_float_n"],
                                  "time", min_rows=100)
    time = columns["time"]
    print(f"settle.dat: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # Steps of the source, settling of the output
    steps = measure.find_steps(time, columns["v(src)"])
    if len(steps) != 2 or steps[0].direction == steps[1].direction:
        raise measure.MeasureError(f"the source makes {len(steps)} steps, not one up and one down")
    settled = {}
    for result in measure.settling(time, columns["v(vout)"], steps, TOLERANCE):
        if np.sign(result.size) == result.step.direction:
            raise measure.MeasureError(f"the output follows the source's direction at {result.step.start:g} s: "
                                       "the driver must invert")
        settled["rise" if result.size > 0 else "fall"] = result.time
        print(f"source step at {result.step.start * 1e6:.4f} us (midpoint {result.step.time * 1e6:.4f} us): "
              f"output {result.initial:.5f} to {result.final:.5f} V, settled in {result.time * 1e6:.4f} us")

    # Least current of the floating pair from the first step on
    after = time >= steps[0].start
    least = min(np.abs(columns["i_float_p"][after]).min(), np.abs(columns["i_float_n"][after]).min())

    return [("t_settle_rise_us", settled["rise"] * 1e6), ("t_settle_fall_us", settled["fall"] * 1e6),
            ("t_settle_us", max(settled.values()) * 1e6), ("ifloat_min_ua", least * 1e6)]


if __name__ == "__main__":
    measure.run(figures)
