"""-16 ladder sizes"""

import math

from sizing import acm
from sizing.cells import chain

CELL = "chain16"
MODEL = "res_high_po_2p85"
WIDTH_UM = 2.85
UNIT_OHM = 20e3

# res_high_po_2p85 at tt, 27 C, 0.1 V across, simulated at L = 170 and 180 um:
# R = HEAD_OHM + BODY_OHM_PER_UM * L, heads included
HEAD_OHM = 143.23
BODY_OHM_PER_UM = 113.9005

# One unit from VIN to TAPC, sixteen from TAPC to VOUT
INPUT_UNITS = 1
FEEDBACK_UNITS = 16
ARMS = (("input unit", INPUT_UNITS, "n-well at VIN"), ("feedback arm", FEEDBACK_UNITS, "n-well at VOUT"))

# The -16 row holds mean +/- 3 sigma within 0.5%. The ratio's own 3 sigma takes at most 60% of it, so
# that a 30-sample estimate two standard errors high (about 26%) still clears the row.
GAIN_ERROR_ROW_PCT = 0.5
RATIO_SHARE = 0.6

# Source resistance of the bench and the -4 range's input arm of the 100k chain
SOURCE_OHM = 50.0
CHAIN_INPUT_OHM = 20e3

# Drawn area of the ladder's poly, against the block's 16,000 um2 budget with its spacing, wells and dummies
POLY_AREA_SHARE = 0.6
AREA_BUDGET_UM2 = 16000.0


def unit_length(head_ohm=HEAD_OHM, body_ohm_per_um=BODY_OHM_PER_UM, unit_ohm=UNIT_OHM):
    """Length of a unit at typical, heads included."""
    return acm.snap((unit_ohm - head_ohm) / body_ohm_per_um)


def ratio_sigma_pct(width=WIDTH_UM, head_ohm=HEAD_OHM, body_ohm_per_um=BODY_OHM_PER_UM, unit_ohm=UNIT_OHM):
    """Sigma of the -16 ratio, sixteen units over one, in percent."""
    length = unit_length(head_ohm, body_ohm_per_um, unit_ohm)
    sigma = chain.unit_sigma(width, length, head_ohm, body_ohm_per_um)
    return 100.0 * sigma * math.sqrt(1.0 / INPUT_UNITS + 1.0 / FEEDBACK_UNITS)


def m4_loading_pct(unit_ohm=UNIT_OHM):
    """Change of the -4 gain from the source, in percent, with the ladder across VIN and VOUT.

    In range -4 VOUT moves four times as far as VIN the other way, so the ladder draws the current of
    a fifth of its resistance to VCM.
    """
    ladder = (INPUT_UNITS + FEEDBACK_UNITS) * unit_ohm
    loaded = 1.0 / (1.0 / CHAIN_INPUT_OHM + 5.0 / ladder)
    divider = loaded / (loaded + SOURCE_OHM)
    return 100.0 * (divider / (CHAIN_INPUT_OHM / (CHAIN_INPUT_OHM + SOURCE_OHM)) - 1.0)


def poly_area_um2(width=WIDTH_UM, length=None):
    """Poly area of the seventeen units."""
    if length is None:
        length = unit_length()
    return (INPUT_UNITS + FEEDBACK_UNITS) * width * length


def devices():
    spread = 3.0 * ratio_sigma_pct()
    return chain.ladder_devices(CELL, MODEL, WIDTH_UM, unit_length(), ARMS, "20k",
                                f"16:1 ratio 3 sigma {spread:.2f}%")
