"""Range switch sizes"""

from sizing import acm, kit
from sizing.device import Device

CELL = "rangesw"
SWITCH_N = "nfet_01v8_lvt"
SWITCH_P = "pfet_01v8_lvt"
SWITCH_LENGTH_UM = 0.5

# Narrowest n half that keeps a closed gate under 10 kOhm at ss, 1.62 V, -40 C with
# about 40% to spare; the two gates then add about 13 fF at INN
SWITCH_N_WIDTH_UM = 1.0

# Typical supply at which both halves are matched, with the tap at VCM
TYPICAL_VDD_V = 1.8

# Inverter for the complement of RANGE: static, drives two gates
INVERTER_N = ("nfet_01v8", 0.42, 0.15)
INVERTER_P = ("pfet_01v8", 0.84, 0.15)


def conductance_per_square(model, gate_drive):
    """Channel conductance at zero Vds per square, body at the source, gate_drive = |VGB|."""
    device = kit.parameters(model, SWITCH_LENGTH_UM)
    level = acm.inversion_level((gate_drive - device.vt0) / device.n)
    return device.i_sh * acm.level_slope(level)


def p_to_n_ratio():
    """Width of the p half over the n half for equal conductance with the tap at VCM."""
    drive = TYPICAL_VDD_V / 2
    return conductance_per_square(SWITCH_N, drive) / conductance_per_square(SWITCH_P, drive)


def devices():
    width_n = SWITCH_N_WIDTH_UM
    width_p = acm.snap(width_n * p_to_n_ratio(), 0.1)
    length = SWITCH_LENGTH_UM
    ratio = f"{width_p / width_n:.1f}x n"
    return [
        Device(CELL, "M1", SWITCH_N, width_n, length, "under 10k at ss cold, body at tap"),
        Device(CELL, "M2", SWITCH_P, width_p, length, f"{ratio}: equal halves at VCM, well at tap"),
        Device(CELL, "M3", SWITCH_N, width_n, length, "under 10k at ss cold, body at tap"),
        Device(CELL, "M4", SWITCH_P, width_p, length, f"{ratio}: equal halves at VCM, well at tap"),
        Device(CELL, "M5", INVERTER_P[0], INVERTER_P[1], INVERTER_P[2], "static gate load only"),
        Device(CELL, "M6", INVERTER_N[0], INVERTER_N[1], INVERTER_N[2], "static gate load only"),
    ]
