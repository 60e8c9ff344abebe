"""Input pair composite sizes"""

from sizing import acm, composite

CELL = "comp_n"
MODEL = "nfet_01v8_lvt"
CURRENT_A = 10e-6
LEVEL = acm.inversion_level(0.0)

# Units at 1.5 um. At 1 um the tail kept only 45 mV over its Vds,sat at ss in the whole
# driver; the longer lvt unit has a lower threshold (reverse short-channel effect).
LENGTH_UM = 1.5


def unit():
    """(W, L) of one unit."""
    return composite.unit_size(MODEL, CURRENT_A, LEVEL, LENGTH_UM)


def devices():
    return composite.cell_devices(CELL, MODEL, *unit(), LEVEL)
