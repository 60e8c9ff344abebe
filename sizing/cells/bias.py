"""Bias cell sizes"""

import math

from sizing import acm, kit
from sizing.device import Device

CELL = "bias"

# Mirror unit shared by every cell
UNIT_CURRENT_A = 10e-6
UNIT_LENGTH_UM = 1.0
UNIT_OFFSET_V = 0.1
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"

# PBIAS diode in lvt and without a cascode: a regular one sits 1.36 V under VDD at ss, 1.62 V,
# -40 C, which leaves its cascoded sink 42 mV for its cascode, while the lvt diode's Vsg falls to
# 0.54 V at fs, 1.62 V, 85 C, too little to share with a p cascode. Every PBIAS mirror copies it in lvt.
PBIAS_MODEL = "pfet_01v8_lvt"

# Cascodes above the n units, wider than the unit, so their lower Vds,sat leaves room for
# the unit within 0.45 V of the rail
CASCODE_MODEL = {NMOS: "nfet_01v8"}
CASCODE_UNITS = {NMOS: 2}

# Drain of a unit under its cascode, by the ACM relations. The kit's models put it about
# 110 mV higher, which gives Vds,sat + 50 mV at every corner and still leaves a cascoded
# unit saturated 0.45 V from its rail at ss, 1.62 V, -40 C.
CASCODE_DROP_V = 0.22

# Cascode gate diodes run several times deeper in inversion than a unit. A diode too
# narrow for one device becomes a series stack of unit-length devices with one gate,
# which keeps the cascode's threshold where a long or sub-micron device would shift it.
DIODE_MIN_WIDTH_UM = 1.0

# IREF pin apart from the NBIAS line (no DC current flows in it)
ISOLATION_MODEL = "res_high_po_0p69"
ISOLATION_WIDTH_UM = 0.69
ISOLATION_LENGTH_UM = 4.0


# Power-down switches and the EN inverter: minimum-current devices at L = 0.5 um, which
# leak well under a nanoampere into the lines that they hold
SWITCH_WIDTH_UM = 2.0
SWITCH_LENGTH_UM = 0.5
INVERTER_N_WIDTH_UM = 1.0
INVERTER_P_WIDTH_UM = 2.0


def unit_width(model):
    """Width of a 10 uA mirror unit at L = 1 um and Vp - Vs = 0.1 V."""
    device = kit.parameters(model, UNIT_LENGTH_UM)
    level = acm.inversion_level(UNIT_OFFSET_V)
    return acm.snap(acm.aspect_ratio(UNIT_CURRENT_A, level, device.i_sh) * UNIT_LENGTH_UM)


def cascode_width(unit_model):
    return acm.snap(CASCODE_UNITS[unit_model] * unit_width(unit_model))


def cascode_diode_level(unit_model):
    """Inversion level of the diode whose gate holds a unit's drain CASCODE_DROP_V from its rail.

    The diode is of the cascode's model and length with its source at the rail, so both
    share one pinch-off voltage: the drop plus the cascode's own Vp - Vs at 10 uA.
    """
    model = CASCODE_MODEL[unit_model]
    device = kit.parameters(model, UNIT_LENGTH_UM)
    ratio = cascode_width(unit_model) / UNIT_LENGTH_UM
    cascode_level = UNIT_CURRENT_A / (ratio * device.i_sh)
    return acm.inversion_level(CASCODE_DROP_V + acm.pinch_off_offset(cascode_level))


def cascode_diode(unit_model):
    """(devices in series, width of each) of a cascode gate diode at L = 1 um."""
    device = kit.parameters(CASCODE_MODEL[unit_model], UNIT_LENGTH_UM)
    ratio = acm.aspect_ratio(UNIT_CURRENT_A, cascode_diode_level(unit_model), device.i_sh)
    series = max(1, math.ceil(DIODE_MIN_WIDTH_UM / (ratio * UNIT_LENGTH_UM)))
    return series, acm.snap(ratio * UNIT_LENGTH_UM * series)


def devices():
    unit_n = unit_width(NMOS)
    unit_p = unit_width(PBIAS_MODEL)
    cascode_n = cascode_width(NMOS)
    unit = UNIT_LENGTH_UM
    found = [
        Device(CELL, "R1", ISOLATION_MODEL, ISOLATION_WIDTH_UM, ISOLATION_LENGTH_UM,
               "IREF pin apart from NBIAS line"),
        Device(CELL, "M1", NMOS, unit_n, unit, "n unit, Vp-Vs 0.1 V at 10 uA"),
        Device(CELL, "M2", CASCODE_MODEL[NMOS], cascode_n, unit,
               f"n cascode, {CASCODE_UNITS[NMOS]} units wide"),
        Device(CELL, "M3", NMOS, unit_n, unit, "n unit, no cascode: NCAS hangs on it"),
        Device(CELL, "M4", NMOS, unit_n, unit, "n unit"),
        Device(CELL, "M5", CASCODE_MODEL[NMOS], cascode_n, unit,
               f"n cascode, {CASCODE_UNITS[NMOS]} units wide"),
        Device(CELL, "M6", PBIAS_MODEL, unit_p, unit, "p diode, lvt, Vp-Vs 0.1 V at 10 uA, no cascode"),
    ]

    # NCAS gate diode, then the PCAS diode and its copy that feeds NCAS
    reason = f"NCAS diode, unit Vds {CASCODE_DROP_V * 1000:.0f} mV"
    series, width = cascode_diode(NMOS)
    number = 8
    for place in range(series):
        note = reason if series == 1 else f"{reason}, {place + 1} of {series} in series"
        found.append(Device(CELL, f"M{number}", CASCODE_MODEL[NMOS], width, unit, note))
        number += 1
    found += [
        Device(CELL, f"M{number}", PBIAS_MODEL, unit_p, unit, "PCAS diode, p unit"),
        Device(CELL, f"M{number + 1}", PBIAS_MODEL, unit_p, unit, "copy of PCAS diode, feeds NCAS"),
    ]

    # power-down
    switch = SWITCH_WIDTH_UM
    short = SWITCH_LENGTH_UM
    found += [
        Device(CELL, "MDIVERT", NMOS, switch, short, "IREF to VSS while EN is low"),
        Device(CELL, "MNCASOFF", NMOS, switch, short, "NCAS to VSS while EN is low"),
        Device(CELL, "MPBIASOFF", PMOS, switch, short, "PBIAS to VDD while EN is low"),
        Device(CELL, "MPCASOFF", PMOS, switch, short, "PCAS to VDD while EN is low"),
        Device(CELL, "MINVN", NMOS, INVERTER_N_WIDTH_UM, short, "EN inverter, makes PD"),
        Device(CELL, "MINVP", PMOS, INVERTER_P_WIDTH_UM, short, "EN inverter, makes PD"),
    ]
    return found
