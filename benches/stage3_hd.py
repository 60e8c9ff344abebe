"""Open-loop distortion of the output stage"""

import measure

FREQUENCY = 10e3
HARMONICS = 10


def figures():
    columns = measure.read_wrdata(measure.data_path("stage3_hd.dat"), ["gn", "v(vout)", "v(vcm)"], "time",
                                  min_rows=100)
    time = columns["time"]
    start, stop = measure.last_periods(time, FREQUENCY, 2)

    # Stage input: the harmonics the loop puts there are the stage's own
    drive = measure.fit_sine(time, columns["gn"], FREQUENCY, start, stop, HARMONICS)
    output = measure.fit_sine(time, columns["v(vout)"] - columns["v(vcm)"], FREQUENCY, start, stop, HARMONICS)
    print(f"stage3_hd.dat: {len(time)} rows, fit {start * 1e3:.4f} to {stop * 1e3:.4f} ms, "
          f"GN {drive.amplitude[1] * 1e3:.2f} mV, output offset {output.offset * 1e3:.2f} mV from VCM")
    return [("hd2_dbc", measure.harmonic_dbc(drive, 2)), ("hd3_dbc", measure.harmonic_dbc(drive, 3)),
            ("gn_pp_mv", 2e3 * drive.amplitude[1]), ("vout_pp_v", 2 * output.amplitude[1])]


if __name__ == "__main__":
    measure.run(figures)
