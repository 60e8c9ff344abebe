"""Range switching time of the driver"""

import numpy as np

import measure

TOLERANCE = 1e-3
GAIN = {1: -80e3 / (20e3 + 50.0), -1: -50e3 / (50e3 + 50.0)}
GAIN_TOLERANCE = 0.05


def figures():
    columns = measure.read_wrdata(measure.data_path("rangetime.dat"), ["v(range)", "v(src)", "v(vcm)", "v(vout)"],
                                  "time", min_rows=100)
    time, source, common = columns["time"], columns["v(src)"], columns["v(vcm)"]
    print(f"rangetime.dat: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    if np.ptp(source) > 1e-6 or np.ptp(common) > 1e-6:
        raise measure.MeasureError("the source or VCM moves during the record")
    drive = source[0] - common[0]
    if abs(drive) < 1e-3:
        raise measure.MeasureError(f"the source sits {drive * 1e3:.3f} mV from VCM, too close for the ranges' gains")

    # Edges of the range pin, settling of the output
    steps = measure.find_steps(time, columns["v(range)"])
    if len(steps) != 2 or steps[0].direction == steps[1].direction:
        raise measure.MeasureError(f"the range pin makes {len(steps)} edges, not one up and one down")
    settled = {}
    for result in measure.settling(time, columns["v(vout)"], steps, TOLERANCE):
        direction = result.step.direction

        # Gains before and after the edge, against the chain's ratios
        for level, selected in ((result.initial, -direction), (result.final, direction)):
            gain = (level - common[0]) / drive
            if abs(gain / GAIN[selected] - 1) > GAIN_TOLERANCE:
                raise measure.MeasureError(
                    f"with the range pin {'high' if selected > 0 else 'low'} the gain is {gain:.4f}, not within "
                    f"{100 * GAIN_TOLERANCE:g}% of {GAIN[selected]:.4f}")
        settled["up" if direction > 0 else "down"] = result.time
        print(f"range pin {'rises' if direction > 0 else 'falls'} at {result.step.start * 1e6:.4f} us: output "
              f"{result.initial:.5f} to {result.final:.5f} V, within the band after {result.time * 1e6:.4f} us")

    return [("range_up_us", settled["up"] * 1e6), ("range_down_us", settled["down"] * 1e6),
            ("range_switch_us", max(settled.values()) * 1e6)]


if __name__ == "__main__":
    measure.run(figures)
