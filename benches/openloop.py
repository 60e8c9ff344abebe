"""Loop margins, open-loop gain and stage gains"""

import math

import measure

BETA_M4 = (20e3 + 50) / (100e3 + 50)
STAGE_FREQUENCY = 0.1
STAGE_NODES = ["v(vcm)", "v(x1.inn)", "v(x1.xcore.out1)", "v(gn)", "v(x)"]
POINTS_PER_DECADE = 200
OUTPUT_LEVELS = {"low": "VCM - 0.5 V", "mid": "VCM", "high": "VCM + 0.5 V"}


def margins(name):
    """Margins of the loop gain t in one range; wrdata writes a complex vector as two columns of one name."""
    columns = measure.read_wrdata(measure.data_path(f"loop_{name}.dat"), ["t"], "frequency", min_rows=10)
    loop = columns["t"]
    if loop.dtype.kind != "c":
        raise measure.MeasureError(f"loop_{name}.dat: t has one column, not its real and imaginary parts")
    density = measure.points_per_decade(columns["frequency"])
    if density < POINTS_PER_DECADE * (1 - 1e-6):
        raise measure.MeasureError(f"loop_{name}.dat: {density:.0f} points a decade, fewer than {POINTS_PER_DECADE}")
    result = measure.loop_margins(columns["frequency"], loop)
    print(f"loop_{name}.dat: {len(loop)} points, {columns['frequency'][0]:g} to {columns['frequency'][-1]:g} Hz, "
          f"-180 deg at {result.phase_crossing_frequency:.4g} Hz")

    # |T| is read at the lowest frequency, so a phase there means a reading under the DC gain
    under = -20 * math.log10(math.cos(math.radians(result.low_frequency_phase)))
    print(f"loop_{name}.dat: |T| {result.low_frequency_db:.2f} dB at {result.low_frequency_phase:.2f} deg; "
          f"one pole would put its DC value {under:.2f} dB higher")
    return result


def inner_loop():
    """Gain margins of the Cm2 branch's return ratio at the three output levels, the least of each kind."""
    lower, upper = [], []
    for name, level in OUTPUT_LEVELS.items():
        columns = measure.read_wrdata(measure.data_path(f"inner_{name}.dat"), ["t"], "frequency", min_rows=10)
        if columns["t"].dtype.kind != "c":
            raise measure.MeasureError(f"inner_{name}.dat: t has one column, not its real and imaginary parts")
        density = measure.points_per_decade(columns["frequency"])
        if density < POINTS_PER_DECADE * (1 - 1e-6):
            raise measure.MeasureError(f"inner_{name}.dat: {density:.0f} points a decade, fewer than "
                                       f"{POINTS_PER_DECADE}, and the resonance is narrow")
        result = measure.inner_margins(columns["frequency"], columns["t"])
        words = []
        if result.lower_db is not None:
            lower.append((result.lower_db, result.lower_frequency, level))
            words.append(f"|T| {result.lower_db:.2f} dB at -180 deg, {result.lower_frequency / 1e6:.2f} MHz")
        if result.upper_db is not None:
            upper.append((result.upper_db, result.upper_frequency, level))
            words.append(f"1/|T| {result.upper_db:.2f} dB at -180 deg, {result.upper_frequency / 1e6:.2f} MHz")
        print(f"inner_{name}.dat, output at {level}: " + "; ".join(words))

    # The nearer margin sets the figure, whichever way the gain would have to move
    worst = min(lower + upper)
    print(f"inner loop: least margin {worst[0]:.2f} dB at {worst[1] / 1e6:.2f} MHz, output at {worst[2]}; "
          + ("conditionally stable" if lower else "no -180 deg crossing above unity"))
    figures = [("inner_gm_db", worst[0]), ("inner_f180_mhz", worst[1] / 1e6), ("inner_conditional", float(bool(lower)))]
    if lower:
        figures.append(("inner_lower_gm_db", min(lower)[0]))
    if upper:
        figures.append(("inner_upper_gm_db", min(upper)[0]))
    return figures


def stage_gains():
    """Gains of the three stages as node ratios of the closed loop driven from VIN, at the sweep's first point."""
    columns = measure.read_wrdata(measure.data_path("stages.dat"), STAGE_NODES, "frequency")
    for name in STAGE_NODES:
        if columns[name].dtype.kind != "c":
            raise measure.MeasureError(f"stages.dat: {name} has one column, not its real and imaginary parts")
    frequency = columns["frequency"][0]
    if abs(frequency / STAGE_FREQUENCY - 1) > 1e-6:
        raise measure.MeasureError(f"stages.dat starts at {frequency:g} Hz, not {STAGE_FREQUENCY:g} Hz")
    inp, inn, out1, gn, vout = (columns[name][0] for name in STAGE_NODES)

    # OUT1 falls as INP rises, stage2 follows, stage3 inverts
    gains = (measure.stage_gain_db(out1, inp - inn, True, "stage1"),
             measure.stage_gain_db(gn, out1, False, "stage2"),
             measure.stage_gain_db(vout, gn, True, "stage3"))
    print(f"stages.dat at {frequency:g} Hz: " + ", ".join(f"stage{n} {gain:.2f} dB" for n, gain in enumerate(gains, 1)))
    return gains


def figures():
    m1 = margins("m1")
    m4 = margins("m4")
    m16 = margins("m16")
    a0 = m4.low_frequency_db - 20 * math.log10(BETA_M4)
    inner = inner_loop()
    a1, a2, a3 = stage_gains()
    print(f"stage gains add up to {a1 + a2 + a3:.3f} dB against a0 {a0:.3f} dB")
    return [("pm_m1_deg", m1.phase_margin), ("gm_m1_db", m1.gain_margin), ("ugf_m1_mhz", m1.unity_frequency / 1e6),
            ("pm_m4_deg", m4.phase_margin), ("gm_m4_db", m4.gain_margin), ("ugf_m4_mhz", m4.unity_frequency / 1e6),
            ("pm_m16_deg", m16.phase_margin), ("gm_m16_db", m16.gain_margin),
            ("ugf_m16_mhz", m16.unity_frequency / 1e6),
            ("a0_db", a0), ("a1_db", a1), ("a2_db", a2), ("a3_db", a3), ("sum_err_db", abs(a1 + a2 + a3 - a0))] + inner


if __name__ == "__main__":
    measure.run(figures)
