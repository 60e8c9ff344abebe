"""Range -16 gain and the input resistance of each range"""

import measure

COLUMNS = ["range_pin", "x16_pin", "input", "output", "current"]
GAIN_M16 = -16.0
LEAST_STEP_V = 1e-3

# Pin levels of each gain point pair in dc.sp
PAIRS = {"m4": (1, 0), "m1": (0, 0), "m16_range_high": (1, 1), "m16_range_low": (0, 1)}


def pair(columns, range_level, x16_level):
    """Steps of v(vin), v(vout) and the current into VIN between the two points at these pin levels."""
    rows = [row for row, (range_pin, x16_pin) in enumerate(zip(columns["range_pin"], columns["x16_pin"]))
            if range_pin == range_level and x16_pin == x16_level]
    if len(rows) != 2:
        raise measure.MeasureError(f"dc_points.dat: {len(rows)} points with RANGE {range_level} and X16 "
                                   f"{x16_level}, not two")
    first, second = rows
    step_in = columns["input"][second] - columns["input"][first]
    step_out = columns["output"][second] - columns["output"][first]

    # The source's branch current flows into its positive node, so VIN takes its negative
    step_current = columns["current"][first] - columns["current"][second]
    if abs(step_in) < LEAST_STEP_V:
        raise measure.MeasureError(f"dc_points.dat: v(vin) moves {step_in * 1e3:.4f} mV between the points with "
                                   f"RANGE {range_level} and X16 {x16_level}, too little for a gain")
    if step_current * step_in <= 0:
        raise measure.MeasureError(f"dc_points.dat: with RANGE {range_level} and X16 {x16_level} the current into "
                                   f"VIN does not rise with v(vin)")
    return step_in, step_out, step_current


def figures():
    columns = measure.read_wrdata(measure.data_path("dc_points.dat"), COLUMNS, "point", min_rows=8)
    gains, resistances = {}, {}
    for name, levels in PAIRS.items():
        step_in, step_out, step_current = pair(columns, *levels)
        gains[name] = step_out / step_in
        resistances[name] = step_in / step_current
        print(f"RANGE {levels[0]}, X16 {levels[1]}: gain from VIN {gains[name]:.6f}, "
              f"input resistance {resistances[name] / 1e3:.4f} kOhm")

    # The worse -16 error and the lower -16 input resistance of both RANGE levels
    errors = {name: 100 * (gains[name] / GAIN_M16 - 1) for name in ("m16_range_high", "m16_range_low")}
    worst = max(errors.values(), key=abs)
    rin_m16 = min(resistances["m16_range_high"], resistances["m16_range_low"])
    return [("err_m16_range_high_pct", errors["m16_range_high"]), ("err_m16_range_low_pct", errors["m16_range_low"]),
            ("err_m16_pct", worst), ("rin_m1_kohm", resistances["m1"] / 1e3), ("rin_m4_kohm", resistances["m4"] / 1e3),
            ("rin_m16_kohm", rin_m16 / 1e3)]


if __name__ == "__main__":
    measure.run(figures)
