"""Middle stage sizes"""

from sizing import acm, kit
from sizing.cells import bias, comp_p
from sizing.device import Device

CELL = "stage2"

# Input device at the load's current density and length, at twice its current
INPUT_MODEL = comp_p.MODEL
INPUT_CURRENT_A = 2 * comp_p.CURRENT_A

# Mirror units: signal mirror 1:1, fixed sink in whole units
SIGNAL_UNITS = 2
SINK_UNITS = 2

# Signal mirror at four times the unit length and the unit's density. Its output
# conductance is the largest at GN, and the longer pair lifts the stage's gain by
# about 2 dB at ff, 1.62 V, 85 C while its pole stays near 30 MHz.
SIGNAL_LENGTH_UM = 4.0

# Source into GP: plain long devices at a low inversion level, with their own diode fed
# by one n unit. GP sits only one output-device Vsg under VDD (0.23 V at fs, 1.62 V, 85 C
# at the swing's peak), where a cascoded source at the bias lines' density is in triode.
# The feed has no cascode: its drain is the diode's fixed level, and a cascode there has
# no room at 1.62 V when cold.
SOURCE_MODEL = bias.PMOS
SOURCE_LENGTH_UM = 2.0
SOURCE_LEVEL = 2.5
SOURCE_UNITS = 4


def input_width():
    device = kit.parameters(INPUT_MODEL, comp_p.LENGTH_UM)
    return acm.snap(acm.aspect_ratio(INPUT_CURRENT_A, comp_p.LEVEL, device.i_sh) * comp_p.LENGTH_UM)


def source_width():
    """Width of one 10 uA source unit at SOURCE_LEVEL."""
    device = kit.parameters(SOURCE_MODEL, SOURCE_LENGTH_UM)
    return acm.snap(acm.aspect_ratio(bias.UNIT_CURRENT_A, SOURCE_LEVEL, device.i_sh) * SOURCE_LENGTH_UM)


def devices():
    unit_n = bias.unit_width(bias.NMOS)
    unit = bias.UNIT_LENGTH_UM
    signal_width = acm.snap(SIGNAL_UNITS * unit_n * SIGNAL_LENGTH_UM / unit)
    source = source_width()
    found = [
        Device(CELL, "MINPUT", INPUT_MODEL, input_width(), comp_p.LENGTH_UM,
               "load's density at 2x its current"),
        Device(CELL, "MDIODE", bias.NMOS, signal_width, SIGNAL_LENGTH_UM, "two n units' density, 4x long"),
        Device(CELL, "MMIRROR", bias.NMOS, signal_width, SIGNAL_LENGTH_UM, "1:1 with the diode"),
        Device(CELL, "MSINK", bias.NMOS, acm.snap(SINK_UNITS * unit_n), unit,
               "two n units, half the floating current"),
        Device(CELL, "MSINKCAS", bias.CASCODE_MODEL[bias.NMOS],
               acm.snap(SINK_UNITS * bias.cascode_width(bias.NMOS)), unit, "cascode at the bias density"),
        Device(CELL, "MFEED", bias.NMOS, unit_n, unit, "one n unit feeds the source diode"),
        Device(CELL, "MLOCAL", SOURCE_MODEL, source, SOURCE_LENGTH_UM, f"source diode, i_f {SOURCE_LEVEL:g}"),
    ]
    for place in range(SOURCE_UNITS):
        found.append(Device(CELL, f"MSOURCE{place + 1}", SOURCE_MODEL, source, SOURCE_LENGTH_UM,
                            f"copy of the diode, {place + 1} of {SOURCE_UNITS}: signal plus sink"))
    return found
