"""Feedback chain sizes"""

from sizing import acm
from sizing.device import Device

CELL = "chain"
MODEL = "res_high_po_2p85"
WIDTH_UM = 2.85
UNIT_OHM = 10e3

# res_high_po_2p85 at tt, 27 C, 0.1 V across, simulated at L = 80 and 90 um:
# R = HEAD_OHM + BODY_OHM_PER_UM * L, heads included
HEAD_OHM = 143.22
BODY_OHM_PER_UM = 113.9005

# Arms from VIN: 20k to TAPA, 30k to TAPB, 50k to VOUT, all of one unit
ARMS = (("input arm", 2), ("middle arm", 3), ("feedback arm", 5))


def unit_length():
    """Length of a 10 kOhm unit at typical, heads included."""
    return acm.snap((UNIT_OHM - HEAD_OHM) / BODY_OHM_PER_UM)


def devices():
    length = unit_length()
    found = []
    for arm, count in ARMS:
        for place in range(count):
            name = f"R{len(found) + 1}"
            found.append(Device(CELL, name, MODEL, WIDTH_UM, length, f"10k unit, {arm} {place + 1} of {count}"))
    return found
