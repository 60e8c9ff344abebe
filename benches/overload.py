"""Overload recovery of the driver"""

import numpy as np

import measure

TOLERANCE = 1e-3
GAIN = -80e3 / (20e3 + 50.0)


def recovery(name, towards):
    """Recovery from the rail that the file's name gives, towards +1 (VDD) or -1 (VSS): the Settling of the release."""
    columns = measure.read_wrdata(measure.data_path(f"overload_{name}.dat"), ["v(src)", "v(vcm)", "v(vout)"],
                                  "time", min_rows=100)
    time, source, common = columns["time"], columns["v(src)"], columns["v(vcm)"]
    print(f"overload_{name}.dat: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # Into the overload and out of it
    steps = measure.find_steps(time, source)
    if len(steps) != 2 or steps[0].direction == steps[1].direction:
        raise measure.MeasureError(f"overload_{name}.dat: the source makes {len(steps)} steps, not one there and "
                                   "one back")
    enter, release = steps

    # The ideal output lies beyond the rail, whose distance from VCM is VCM
    held = (time > enter.time) & (time < release.start)
    ideal = GAIN * (np.median(source[held]) - np.median(common[held]))
    beyond = ideal / np.median(common[held])
    if beyond * towards <= 1:
        raise measure.MeasureError(f"overload_{name}.dat: the source sets the ideal output {ideal:+.4f} V from VCM, "
                                   f"{abs(beyond):.2f} times the distance to the rail, not beyond the "
                                   f"{'VDD' if towards > 0 else 'VSS'} rail")

    # Settling after the release
    result = measure.settling(time, columns["v(vout)"], [release], TOLERANCE)[0]
    if np.sign(result.size) == release.direction:
        raise measure.MeasureError(f"overload_{name}.dat: the output follows the source's direction at "
                                   f"{release.start:g} s: the driver must invert")
    print(f"ideal output {abs(beyond):.3f} times the rail's distance from VCM, output held at {result.initial:.5f} V; "
          f"release at {release.start * 1e6:.4f} us to {result.final:.5f} V, within the band after "
          f"{result.time * 1e6:.4f} us")
    return result.time


def figures():
    fall = recovery("high", 1)
    rise = recovery("low", -1)
    return [("overload_rise_us", rise * 1e6), ("overload_fall_us", fall * 1e6),
            ("overload_us", max(rise, fall) * 1e6)]


if __name__ == "__main__":
    measure.run(figures)
