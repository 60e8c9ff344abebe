"""Power-down current and wake-up time"""

import numpy as np

import measure

# Power-down current is averaged over the second half of the time before EN rises
BAND_V = 1e-3


def figures():
    columns = measure.read_wrdata(measure.data_path("powerdown.dat"), ["v(en)", "v(vout)", "v(vcm)", "idd"],
                                  "time", min_rows=100)
    time = columns["time"]
    print(f"powerdown.dat: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # EN's rising edge
    steps = measure.find_steps(time, columns["v(en)"])
    if len(steps) != 1 or steps[0].direction != 1:
        raise measure.MeasureError(f"EN makes {len(steps)} steps, not one rising edge")
    edge = steps[0].start
    print(f"EN rises at {edge * 1e6:.4f} us")

    # VDD current while EN is low
    idd = measure.mean_between(time, columns["idd"], edge / 2, edge)
    print(f"VDD current with EN low: {idd * 1e6:.5f} uA")

    # VOUT from EN's edge into the band around its final value
    wake = measure.time_into_band(time, columns["v(vout)"], edge, BAND_V)
    offset = measure.mean_between(time, columns["v(vout)"] - columns["v(vcm)"], time[-1] - 0.1 * (time[-1] - edge),
                                  time[-1])
    print(f"VOUT settles at VCM {offset:+.5f} V, within {BAND_V * 1e3:g} mV {wake * 1e6:.4f} us after EN rises")
    return [("idd_pd_ua", idd * 1e6), ("t_wake_us", wake * 1e6), ("vout_awake_v", offset)]


if __name__ == "__main__":
    measure.run(figures)
