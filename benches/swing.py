"""Output swing of the driver"""

import numpy as np

import measure

TOLERANCE = 1e-3
IDEAL = -50e3 / (50e3 + 50.0)


def figures():
    columns = measure.read_wrdata(measure.data_path("swing.dat"), ["v(src)", "v(vdd)", "v(vcm)", "v(vout)"],
                                  "v-sweep", min_rows=100)
    source, output = columns["v(src)"], columns["v(vout)"]
    print(f"swing.dat: {len(source)} rows, source {source[0]:.4f} to {source[-1]:.4f} V")

    # Supply and common mode held while the source sweeps
    supply, common = columns["v(vdd)"], columns["v(vcm)"]
    if np.ptp(supply) > 1e-6 or np.ptp(common) > 1e-6:
        raise measure.MeasureError("VDD or VCM moves during the sweep")

    # Range of the output within 0.1% of the chain's slope
    low, high = measure.linear_range(source, output, IDEAL, TOLERANCE, common[0])
    print(f"slope within {100 * TOLERANCE:g}% of {IDEAL:.6f} from {low:.4f} to {high:.4f} V, VDD {supply[0]:.4f} V")
    return [("swing_low_v", low), ("swing_high_v", high), ("swing_from_vdd_v", supply[0] - high),
            ("swing_vpp", high - low)]


if __name__ == "__main__":
    measure.run(figures)
