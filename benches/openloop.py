"""Loop margins and open-loop gain"""

import math

import measure

BETA_M4 = (20e3 + 50) / (100e3 + 50)


def margins(name):
    """Margins of the loop gain t in one range; wrdata writes a complex vector as two columns of one name."""
    columns = measure.read_wrdata(measure.data_path(f"loop_{name}.dat"), ["t"], "frequency", min_rows=10)
    loop = columns["t"]
    if loop.dtype.kind != "c":
        raise measure.MeasureError(f"loop_{name}.dat: t has one column, not its real and imaginary parts")
    result = measure.loop_margins(columns["frequency"], loop)
    print(f"loop_{name}.dat: {len(loop)} points, {columns['frequency'][0]:g} to {columns['frequency'][-1]:g} Hz, "
          f"-180 deg at {result.phase_crossing_frequency:.4g} Hz")

    # |T| is read at the lowest frequency, so a phase there means a reading under the DC gain
    under = -20 * math.log10(math.cos(math.radians(result.low_frequency_phase)))
    print(f"loop_{name}.dat: |T| {result.low_frequency_db:.2f} dB at {result.low_frequency_phase:.2f} deg; "
          f"one pole would put its DC value {under:.2f} dB higher")
    return result


def figures():
    m1 = margins("m1")
    m4 = margins("m4")
    return [("pm_m1_deg", m1.phase_margin), ("gm_m1_db", m1.gain_margin), ("ugf_m1_mhz", m1.unity_frequency / 1e6),
            ("pm_m4_deg", m4.phase_margin), ("gm_m4_db", m4.gain_margin), ("ugf_m4_mhz", m4.unity_frequency / 1e6),
            ("a0_db", m4.low_frequency_db - 20 * math.log10(BETA_M4))]


if __name__ == "__main__":
    measure.run(figures)
