"""Distortion of the driver in both ranges"""

import measure

HARMONICS = 10

# Records: file suffix, figure suffix and frequency
RECORDS = (("", "", 10e3), ("_100k", "_100k", 100e3))


def distortion(name, frequency):
    """THD of the output and of the source, harmonics 2 to 5, over the last two periods of one file."""
    path = measure.data_path(f"thd_{name}.dat")
    columns = measure.read_wrdata(path, ["v(src)", "v(vcm)", "v(vout)"], "time", min_rows=100)
    time = columns["time"]
    start, stop = measure.last_periods(time, frequency, 2)
    output = measure.fit_sine(time, columns["v(vout)"] - columns["v(vcm)"], frequency, start, stop, HARMONICS)
    source = measure.fit_sine(time, columns["v(src)"], frequency, start, stop, HARMONICS)
    print(f"thd_{name}.dat: {len(time)} rows, fit {start * 1e6:.2f} to {stop * 1e6:.2f} us, "
          f"output {2 * output.amplitude[1]:.4f} Vpp, HD2 {measure.harmonic_dbc(output, 2):.1f} dBc, "
          f"HD3 {measure.harmonic_dbc(output, 3):.1f} dBc")
    return measure.thd_dbc(output), measure.thd_dbc(source)


def figures():
    found = []
    for suffix, label, frequency in RECORDS:
        m1, floor_m1 = distortion(f"m1{suffix}", frequency)
        m4, floor_m4 = distortion(f"m4{suffix}", frequency)
        found += [(f"thd_m1{label}_dbc", m1), (f"thd_m4{label}_dbc", m4),
                  (f"thd_floor_m1{label}_dbc", floor_m1), (f"thd_floor_m4{label}_dbc", floor_m4)]
    return found


if __name__ == "__main__":
    measure.run(figures)
