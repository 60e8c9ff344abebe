"""Compensation sizes of the core"""

from sizing.device import Device

CELL = "core"

# Set on the openloop bench: the -1 range keeps 55 deg at ss, 1.62 V, -40 C, the worst corner.
# Cm1 is four 24 um plates (4.67 pF), because the kit's MIM generator stops at 30 um.
MILLER_OUTER_UM = 24.0
MILLER_OUTER_PLATES = "ABCD"

# Set on the openloop and step benches at ff, 1.98 V, -40 C, the worst corner of both: the Cm2 loop keeps
# about 11 dB of lower gain margin and a 20 mV step into 100 pF overshoots by about 7%. A larger Cm2 or a
# smaller nulling resistance buys inner margin with overshoot. Cm2 is two plates.
MILLER_INNER_UM = 22.0
MILLER_INNER_PLATES = "AB"
NULLING_WIDTH_UM = 3.2
NULLING_LENGTH_UM = 0.5

# Power-down: switches at L = 0.5 um, and a local inverter that makes the enable from PD. The
# n-channel ones are 3 um wide, so that the drawing's three buses fit over each.
SWITCH_WIDTH_UM = 2.0
SWITCH_N_WIDTH_UM = 3.0
SWITCH_LENGTH_UM = 0.5


def devices():
    outer = [Device(CELL, f"C1{plate}", "cap_mim_m3_1", MILLER_OUTER_UM, MILLER_OUTER_UM,
                    "a quarter of Cm1, about 4.6 pF: GBW from gm1, margin in -1")
             for plate in MILLER_OUTER_PLATES]
    inner = [Device(CELL, f"C2{plate}", "cap_mim_m3_1", MILLER_INNER_UM, MILLER_INNER_UM,
                    "half of Cm2, about 2.4 pF: inner loop's lower gain margin")
             for plate in MILLER_INNER_PLATES]
    return outer + inner + [
        Device(CELL, "MZ", "nfet_01v8_lvt", NULLING_WIDTH_UM, NULLING_LENGTH_UM,
               "triode, 0.5-1.6 kOhm: nulling zero at 40-140 MHz"),
    ] + power_down()


def power_down():
    switch, short = SWITCH_WIDTH_UM, SWITCH_LENGTH_UM
    return [
        Device(CELL, "MINVP", "pfet_01v8", switch, short, "PD inverter"),
        Device(CELL, "MINVN", "nfet_01v8", SWITCH_N_WIDTH_UM, short, "PD inverter"),
        Device(CELL, "MGPOFF", "pfet_01v8", switch, short, "GP to VDD: output PMOS off"),
        Device(CELL, "MBIASPOFF", "pfet_01v8", switch, short, "BIASP to VDD: floating PMOS off"),
        Device(CELL, "MOUT1OFF", "pfet_01v8", switch, short, "OUT1 to VDD: stage2 input off"),
        Device(CELL, "MGNOFF", "nfet_01v8", SWITCH_N_WIDTH_UM, short, "GN to VSS: output NMOS off"),
        Device(CELL, "MBIASNOFF", "nfet_01v8", SWITCH_N_WIDTH_UM, short, "BIASN to VSS: floating NMOS off"),
    ]
