"""Middle stage sizes"""

from sizing import acm, kit
from sizing.cells import bias, stage1
from sizing.device import Device

CELL = "stage2"

# Input: two of the load's composite cells, so that the load and the input share model,
# length and density and their supply terms cancel. The composite's drain units take the
# input's larger Vsd, which with the sink below keeps |OUT1 - MIRROR| within 5 mV.
INPUT_COMPOSITES = 2

# Each input composite sits under a cascode on PCAS, equal to the load's, so that the input and
# the load see the same drain voltage. With the load cascoded alone, the load's drains sat 0.3 V
# under VDD against stage2's 1 V and |OUT1 - MIRROR| rose to 7 to 12 mV.
INPUT_CASCODES = 2

# Mirror units: signal mirror 1:1, fixed sink in whole units. The sink repeats the
# feed's one-unit device, because the kit fits a two-unit-wide device in another width
# bin that carries 5 to 11% more per unit, and the input would lose that against the tail.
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
# Kept plain because its supply term is small enough. A 1 kHz ripple on the source's own
# supply terminals alone reads 66.0 to 70.8 dB input-referred in range -1 (0.29 to 0.50
# mV/V), and the whole driver's rejection is 67.5 dB or more at the four corners.
SOURCE_MODEL = bias.PMOS
SOURCE_LENGTH_UM = 2.0
SOURCE_LEVEL = 2.5
SOURCE_UNITS = 4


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
        Device(CELL, "MDIODE", bias.NMOS, signal_width, SIGNAL_LENGTH_UM, "two n units' density, 4x long"),
        Device(CELL, "MMIRROR", bias.NMOS, signal_width, SIGNAL_LENGTH_UM, "1:1 with the diode"),
        Device(CELL, "MSINKCAS", bias.CASCODE_MODEL[bias.NMOS],
               acm.snap(SINK_UNITS * bias.cascode_width(bias.NMOS)), unit, "cascode at the bias density"),
        Device(CELL, "MFEED", bias.NMOS, unit_n, unit, "one n unit feeds the source diode"),
        Device(CELL, "MLOCAL", SOURCE_MODEL, source, SOURCE_LENGTH_UM, f"source diode, i_f {SOURCE_LEVEL:g}"),
    ]
    for place in range(INPUT_CASCODES):
        found.append(Device(CELL, f"MCAS{place + 1}", stage1.CASCODE_MODEL, stage1.cascode_width(),
                            stage1.CASCODE_LENGTH_UM, f"cascode of P{place + 1}, the load's cascode"))
    for place in range(SINK_UNITS):
        found.append(Device(CELL, f"MSINK{place + 1}", bias.NMOS, unit_n, unit,
                            f"one n unit, {place + 1} of {SINK_UNITS}: half the floating current"))
    for place in range(SOURCE_UNITS):
        found.append(Device(CELL, f"MSOURCE{place + 1}", SOURCE_MODEL, source, SOURCE_LENGTH_UM,
                            f"copy of the diode, {place + 1} of {SOURCE_UNITS}: signal plus sink"))
    return found
