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

# Gates A (-4), B (-1) and C (-16) are alike, so the three taps see one switch
GATES = (("A", "gain -4"), ("B", "gain -1"), ("C", "gain -16"))

# Static decode of RANGE and X16: inverters, and NOR gates whose series PMOS are twice as wide
LOGIC_N = ("nfet_01v8", 0.42, 0.15)
LOGIC_P = ("pfet_01v8", 0.84, 0.15)
SERIES_P_FACTOR = 2

# Decode devices in order: name, kind, what it drives
DECODE = (
    ("M7", "p", "RANGE_BAR inverter"),
    ("M8", "n", "RANGE_BAR inverter"),
    ("M9", "p", "X16_BAR inverter"),
    ("M10", "n", "X16_BAR inverter"),
    ("M11", "series p", "SELECT_A, NOR of RANGE_BAR and X16"),
    ("M12", "series p", "SELECT_A, NOR of RANGE_BAR and X16"),
    ("M13", "n", "SELECT_A, NOR of RANGE_BAR and X16"),
    ("M14", "n", "SELECT_A, NOR of RANGE_BAR and X16"),
    ("M15", "p", "SELECT_A_BAR inverter"),
    ("M16", "n", "SELECT_A_BAR inverter"),
    ("M17", "series p", "SELECT_B, NOR of RANGE and X16"),
    ("M18", "series p", "SELECT_B, NOR of RANGE and X16"),
    ("M19", "n", "SELECT_B, NOR of RANGE and X16"),
    ("M20", "n", "SELECT_B, NOR of RANGE and X16"),
    ("M21", "p", "SELECT_B_BAR inverter"),
    ("M22", "n", "SELECT_B_BAR inverter"),
    ("M23", "p", "SELECT_C inverter"),
    ("M24", "n", "SELECT_C inverter"),
)


def p_to_n_ratio():
    """Width of the p half over the n half for equal conductance with the tap at VCM."""
    return P_OHM_UM / N_OHM_UM


def decode_device(name, kind, role):
    if kind == "n":
        model, width, length = LOGIC_N
        reason = f"{role}, static gate load only"
    elif kind == "p":
        model, width, length = LOGIC_P
        reason = f"{role}, twice the n width"
    else:
        model, width, length = LOGIC_P
        width = acm.snap(width * SERIES_P_FACTOR)
        reason = f"{role}, two in series at twice the inverter's width"
    return Device(CELL, name, model, width, length, reason)


def devices():
    width_n = SWITCH_N_WIDTH_UM
    width_p = acm.snap(width_n * p_to_n_ratio(), 0.1)
    length = SWITCH_LENGTH_UM
    ratio = f"{width_p / width_n:.1f}x n"
    found = []
    for index, (gate, gain) in enumerate(GATES):
        found.append(Device(CELL, f"M{2 * index + 1}", SWITCH_N, width_n, length,
                            f"gate {gate}, {gain}: phase margin at ss cold, body at VSS"))
        found.append(Device(CELL, f"M{2 * index + 2}", SWITCH_P, width_p, length,
                            f"gate {gate}, {gain}: {ratio}, equal halves at VCM, well at VDD"))
    found.extend(decode_device(name, kind, role) for name, kind, role in DECODE)
    return found
