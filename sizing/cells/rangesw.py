"""Range switch sizes"""

from sizing import acm
from sizing.device import Device

CELL = "rangesw"
SWITCH_N = "nfet_01v8_lvt"
SWITCH_P = "pfet_01v8_lvt"
SWITCH_LENGTH_UM = 0.5

# The bodies sit at the rails, so the ACM fit (body at the source) does not hold here.
# Closed halves at tt, 27 C, 1.8 V, tap at VCM, W = 1 um, L = 0.5 um, simulated at zero Vds
N_OHM_UM = 8677.0
P_OHM_UM = 26995.0

# Narrowest n half past which the -1 range's phase margin at ss, 1.62 V, -40 C grows by less
# than 1 deg: 4.2 kOhm there against the 20 kOhm limit
SWITCH_N_WIDTH_UM = 2.0

# Inverter for the complement of RANGE: static, drives two gates
INVERTER_N = ("nfet_01v8", 0.42, 0.15)
INVERTER_P = ("pfet_01v8", 0.84, 0.15)


def p_to_n_ratio():
    """Width of the p half over the n half for equal conductance with the tap at VCM."""
    return P_OHM_UM / N_OHM_UM


def devices():
    width_n = SWITCH_N_WIDTH_UM
    width_p = acm.snap(width_n * p_to_n_ratio(), 0.1)
    length = SWITCH_LENGTH_UM
    ratio = f"{width_p / width_n:.1f}x n"
    return [
        Device(CELL, "M1", SWITCH_N, width_n, length, "phase margin at ss cold, body at VSS"),
        Device(CELL, "M2", SWITCH_P, width_p, length, f"{ratio}: equal halves at VCM, well at VDD"),
        Device(CELL, "M3", SWITCH_N, width_n, length, "phase margin at ss cold, body at VSS"),
        Device(CELL, "M4", SWITCH_P, width_p, length, f"{ratio}: equal halves at VCM, well at VDD"),
        Device(CELL, "M5", INVERTER_P[0], INVERTER_P[1], INVERTER_P[2], "static gate load only"),
        Device(CELL, "M6", INVERTER_N[0], INVERTER_N[1], INVERTER_N[2], "static gate load only"),
    ]
