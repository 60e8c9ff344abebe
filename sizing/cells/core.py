"""Compensation sizes of the core"""

from sizing.device import Device

CELL = "core"

# Set on the openloop bench: the -1 range keeps 55 deg at ss, 1.62 V, -40 C, the worst corner
MILLER_OUTER_UM = 48.0
MILLER_INNER_UM = 22.0
NULLING_WIDTH_UM = 10.0
NULLING_LENGTH_UM = 0.5


def devices():
    return [
        Device(CELL, "C1", "cap_mim_m3_1", MILLER_OUTER_UM, MILLER_OUTER_UM,
               "Cm1 about 4.6 pF: GBW from gm1, margin in -1"),
        Device(CELL, "C2", "cap_mim_m3_1", MILLER_INNER_UM, MILLER_INNER_UM,
               "Cm2 about 1 pF: second pole above GBW"),
        Device(CELL, "MZ", "nfet_01v8_lvt", NULLING_WIDTH_UM, NULLING_LENGTH_UM,
               "triode, 0.2-0.6 kOhm: nulls the RHP zero"),
    ]
