"""Mirror load composite sizes"""

from sizing import acm, composite

CELL = "comp_p"
MODEL = "pfet_01v8_lvt"
CURRENT_A = 10e-6
LEVEL = acm.inversion_level(0.0)

# Low-threshold units, so that the load takes about 0.75 V at ss, 1.62 V, -40 C and
# leaves the pair's drain units over 0.5 V. The pfet_01v8 load took 1.18 V there and
# left them 145 to 159 mV, too little for equal gm/gds on both sides.
# Units at 0.8 um. The lvt PMOS has nearly twice the pfet_01v8's Avt, so 0.6 um is the
# shortest within the stage offset budget. 0.8 um keeps the 3 sigma offset at the old
# load's figure and stays inside the kit's 0.5 to 1 um bin.
LENGTH_UM = 0.8

# The specification's composite device, compared with the cell on the composite bench
SPECIFIED_MODEL = "pfet_01v8"
SPECIFIED_LENGTH_UM = 0.5


def unit():
    """(W, L) of one unit."""
    return composite.unit_size(MODEL, CURRENT_A, LEVEL, LENGTH_UM)


def specified_unit():
    """(W, L) of one pfet_01v8 unit at the same current and level."""
    return composite.unit_size(SPECIFIED_MODEL, CURRENT_A, LEVEL, SPECIFIED_LENGTH_UM)


def devices():
    return composite.cell_devices(CELL, MODEL, *unit(), LEVEL)
