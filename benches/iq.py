"""Output stage quiescent current over the supply"""

import measure

SUPPLIES_V = (1.62, 1.8, 1.98)
NOMINAL_V = 1.8

# The output PMOS conducts its quiescent current at every supply; less than this is a dead stage
LEAST_UA = 1.0


def figures():
    columns = measure.read_wrdata(measure.data_path("iq.dat"), ["iq"], "supply", min_rows=len(SUPPLIES_V))
    currents = [1e6 * value for value in measure.values_at(columns["supply"], columns["iq"], SUPPLIES_V, 1e-3)]
    for supply, current in zip(SUPPLIES_V, currents):
        if not current >= LEAST_UA:
            raise measure.MeasureError(f"the output PMOS carries {current:.4g} uA at {supply:g} V")
    spread = measure.spread_pct(currents, currents[SUPPLIES_V.index(NOMINAL_V)])
    print("iq.dat: " + ", ".join(f"{current:.2f} uA at {supply:g} V" for supply, current in zip(SUPPLIES_V, currents)))
    return [("iq_162_ua", currents[0]), ("iq_180_ua", currents[1]), ("iq_198_ua", currents[2]),
            ("iq_spread_pct", spread)]


if __name__ == "__main__":
    measure.run(figures)
