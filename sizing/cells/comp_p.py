"""Mirror load composite sizes"""

from sizing import acm, composite

CELL = "comp_p"
MODEL = "pfet_01v8"
CURRENT_A = 10e-6
LEVEL = acm.inversion_level(0.0)

# Units at 0.5 um, the shortest that keeps the stage offset in budget, since the load's
# gate area loads the mirror node.
LENGTH_UM = 0.5


def unit():
    """(W, L) of one unit."""
    return composite.unit_size(MODEL, CURRENT_A, LEVEL, LENGTH_UM)


def devices():
    return composite.cell_devices(CELL, MODEL, *unit(), LEVEL)
