"""Middle stage sizes"""

from sizing import acm, kit
from sizing.cells import bias, comp_p
from sizing.device import Device

CELL = "stage2"

# Input device at the load's current density and length, at twice its current
INPUT_MODEL = comp_p.MODEL
INPUT_CURRENT_A = 2 * comp_p.CURRENT_A

# Mirror units: signal mirror 1:1, fixed sink and source in whole units
SIGNAL_UNITS = 2
SINK_UNITS = 2
SOURCE_UNITS = 4


def input_width():
    device = kit.parameters(INPUT_MODEL, comp_p.LENGTH_UM)
    return acm.snap(acm.aspect_ratio(INPUT_CURRENT_A, comp_p.LEVEL, device.i_sh) * comp_p.LENGTH_UM)


def devices():
    unit_n = bias.unit_width(bias.NMOS)
    unit_p = bias.unit_width(bias.PMOS)
    unit = bias.UNIT_LENGTH_UM
    return [
        Device(CELL, "MINPUT", INPUT_MODEL, input_width(), comp_p.LENGTH_UM,
               "load's density at 2x its current"),
        Device(CELL, "MDIODE", bias.NMOS, acm.snap(SIGNAL_UNITS * unit_n), unit, "two n units"),
        Device(CELL, "MMIRROR", bias.NMOS, acm.snap(SIGNAL_UNITS * unit_n), unit, "1:1 with the diode"),
        Device(CELL, "MSINK", bias.NMOS, acm.snap(SINK_UNITS * unit_n), unit,
               "two n units, half the floating current"),
        Device(CELL, "MSINKCAS", bias.CASCODE_MODEL[bias.NMOS],
               acm.snap(SINK_UNITS * bias.cascode_width(bias.NMOS)), unit, "cascode at the bias density"),
        Device(CELL, "MSOURCE", bias.PMOS, acm.snap(SOURCE_UNITS * unit_p), unit,
               "four p units: signal plus sink"),
        Device(CELL, "MSOURCECAS", bias.CASCODE_MODEL[bias.PMOS],
               acm.snap(SOURCE_UNITS * bias.cascode_width(bias.PMOS)), unit, "cascode at the bias density"),
    ]
