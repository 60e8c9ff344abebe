"""Gain of the whole driver in range -16, chopped by the sequencer"""

import measure

IDEAL = -16.0
SETTLED_PART = 0.25


def figures():
    columns = measure.read_wrdata(measure.data_path("function16.dat"),
                                  ["v(vin)", "v(vcm)", "v(vout)", "v(chopstate)"], "time", min_rows=100)
    time = columns["time"]
    print(f"function16.dat: {len(time)} rows, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # Both chopper states averaged, gain from the VIN pin
    output, first, second = measure.chopped_mean(time, columns["v(vout)"] - columns["v(vcm)"],
                                                 columns["v(chopstate)"], SETTLED_PART)
    steps = measure.find_steps(time, columns["v(chopstate)"])
    start, stop = steps[-2].start, steps[-1].start
    source = measure.mean_between(time, columns["v(vin)"] - columns["v(vcm)"], start, stop)
    if abs(source) < 1e-3:
        raise measure.MeasureError(f"the input is {source * 1e3:.4f} mV from VCM, too small to set a gain")
    gain = output / source
    print(f"{len(steps)} chopper toggles, at {', '.join(f'{step.start * 1e6:.3f}' for step in steps)} us")
    print(f"input {source * 1e3:.4f} mV, output {first:.6f} and {second:.6f} V in the two states, "
          f"gain {gain:.6f}, ideal {IDEAL:.6f}")
    return [("err_m16_pct", measure.gain_error_pct(gain, IDEAL)),
            ("vos_state_out_mv", 1e3 * abs(first - second) / 2)]


if __name__ == "__main__":
    measure.run(figures)
