"""Distortion of the driver in both ranges"""

import measure

FREQUENCY = 10e3
HARMONICS = 10


def distortion(name):
    """THD of the output and of the source, harmonics 2 to 5, over the last two periods of one file."""
    columns = measure.read_wrdata(measure.data_path(f"thd_{name}.dat"), ["v(src)", "v(vcm)", "v(vout)"], "time",
                                  min_rows=100)
    time = columns["time"]
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    output = measure.fit_sine(time, columns["v(vout)"] - columns["v(vcm)"], FREQUENCY, start, stop, HARMONICS)
    source = measure.fit_sine(time, columns["v(src)"], FREQUENCY, start, stop, HARMONICS)
    print(f"thd_{name}.dat: {len(time)} rows, fit {start * 1e3:.4f} to {stop * 1e3:.4f} ms, "
          f"output {2 * output.amplitude[1]:.4f} Vpp, HD2 {measure.harmonic_dbc(output, 2):.1f} dBc, "
          f"HD3 {measure.harmonic_dbc(output, 3):.1f} dBc")
    return measure.thd_dbc(output), measure.thd_dbc(source)


def figures():
    m1, floor_m1 = distortion("m1")
    m4, floor_m4 = distortion("m4")
    return [("thd_m1_dbc", m1), ("thd_m4_dbc", m4), ("thd_floor_m1_dbc", floor_m1), ("thd_floor_m4_dbc", floor_m4)]


if __name__ == "__main__":
    measure.run(figures)
