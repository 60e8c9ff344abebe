"""Feedback chain sizes"""

import math

from sizing import acm
from sizing.device import Device

CELL = "chain"
MODEL = "res_high_po_5p73"
WIDTH_UM = 5.73
UNIT_OHM = 10e3

# res_high_po_5p73 at tt, 27 C, 0.1 V across, simulated at L = 170 and 180 um:
# R = HEAD_OHM + BODY_OHM_PER_UM * L, heads included
HEAD_OHM = 72.76
BODY_OHM_PER_UM = 56.6421

# Kit mismatch of res_high_po: body 2.06% / sqrt(W L), head 6.3% / sqrt(W), in um
BODY_MISMATCH = 0.0206
HEAD_MISMATCH = 0.063

# Gain error of the -4 range, mean +/- 3 sigma. The ratio's own 3 sigma takes at most half,
# which leaves room for the systematic error and for a 30-sample estimate's spread.
GAIN_ERROR_BUDGET_PCT = 0.35

# Arms from VIN: 20k to TAPA, 30k to TAPB, 50k to VOUT, all of one unit. The input and
# feedback arms sit in n-wells at VIN and VOUT, so that their capacitance couples the chain's
# ends instead of loading the taps; the middle arm sits on the substrate.
ARMS = (("input arm", 2, "n-well at VIN"), ("middle arm", 3, "on the substrate"), ("feedback arm", 5, "n-well at VOUT"))

# Units of the -4 range: input arm, then middle and feedback arms
INPUT_UNITS = 2
FEEDBACK_UNITS = 8


def unit_length(head_ohm=HEAD_OHM, body_ohm_per_um=BODY_OHM_PER_UM):
    """Length of a 10 kOhm unit at typical, heads included."""
    return acm.snap((UNIT_OHM - head_ohm) / body_ohm_per_um)


def unit_sigma(width, length, head_ohm, body_ohm_per_um):
    """Relative sigma of one unit from its body's and its head's mismatch."""
    body = body_ohm_per_um * length
    head_share = head_ohm / (head_ohm + body)
    body_sigma = (1.0 - head_share) * BODY_MISMATCH / math.sqrt(width * length)
    head_sigma = head_share * HEAD_MISMATCH / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma)


def ratio_sigma_pct(width=WIDTH_UM, head_ohm=HEAD_OHM, body_ohm_per_um=BODY_OHM_PER_UM):
    """Sigma of the -4 range's ratio, eight units over two, in percent."""
    length = unit_length(head_ohm, body_ohm_per_um)
    sigma = unit_sigma(width, length, head_ohm, body_ohm_per_um)
    return 100.0 * sigma * math.sqrt(1.0 / INPUT_UNITS + 1.0 / FEEDBACK_UNITS)


def ladder_devices(cell, model, width, length, arms, unit, ratio):
    """Equal units R1, R2, ... arm by arm, each with its place and the ratio's spread as its reason."""
    found = []
    for arm, count, body in arms:
        for place in range(count):
            reason = f"{unit} unit, {arm} {place + 1} of {count}, {body}, {ratio}"
            found.append(Device(cell, f"R{len(found) + 1}", model, width, length, reason))
    return found


def devices():
    spread = 3.0 * ratio_sigma_pct()
    return ladder_devices(CELL, MODEL, WIDTH_UM, unit_length(), ARMS, "10k", f"ratio 3 sigma {spread:.2f}%")
