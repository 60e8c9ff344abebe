"""Output stage sizes"""

from sizing import acm, kit
from sizing.cells import bias
from sizing.device import Device

CELL = "stage3"

# Reference stacks: one mirror unit each, run at low inversion so that two Vgs and the
# feeding unit's Vds,sat fit 100 mV under 1.62 V at -40 C
REFERENCE_CURRENT_A = bias.UNIT_CURRENT_A
P_MODEL = "pfet_01v8_lvt"
P_LENGTH_UM = 0.35
P_LEVEL = 5.0
N_MODEL = "nfet_01v8_lvt"
N_LENGTH_UM = 0.5
N_LEVEL = acm.inversion_level(0.0)

# The floating PMOS and its reference diode are twice as wide as the output pair's density
# (i_f 2.5), in fingers of the output's width. Both move together, so the translinear loop
# keeps its current, while the PMOS stack gains about 45 mV of room under VDD at sf, 1.62 V,
# -40 C.
P_FLOATING_WIDENING = 2

# Floating devices carry twice, output devices 25 times the reference current. Five units above the
# first twenty raise gm3, which keeps the 100 pF step's overshoot within 10% at ff, 1.98 V, -40 C with
# the core extracted.
FLOATING_RATIO = 2
OUTPUT_RATIO = 25

# Each floating device and its reference diode is a stack of segments in series on one gate,
# each segment at the output device's length and as many times wider as there are segments,
# so the stack keeps the density of one device. The floating devices' Vds is GP - GN, which
# follows VDD, and the drain-side segment holds the source-side one's Vds nearly still. A
# single device twice as long would do the same, but the lvt PMOS threshold rises by about
# 0.13 V from 0.35 to 0.7 um, more than the PMOS stack's room at ss, 1.62 V, -40 C.
SEGMENTS = 2
SEGMENT_SIDES = ("S", "D")


def reference_width(model, length, level):
    device = kit.parameters(model, length)
    return acm.snap(acm.aspect_ratio(REFERENCE_CURRENT_A, level, device.i_sh) * length)


def stack(name, model, width, length, reason):
    """The segments of a stacked device, source side first."""
    return [Device(CELL, f"{name}{side}", model, acm.snap(SEGMENTS * width), length,
                   f"{reason}, {where} segment of {SEGMENTS}")
            for side, where in zip(SEGMENT_SIDES, ("source", "drain"))]


def devices():
    reference_p = reference_width(P_MODEL, P_LENGTH_UM, P_LEVEL)
    floating_p = acm.snap(P_FLOATING_WIDENING * reference_p)
    floating_level = P_LEVEL / P_FLOATING_WIDENING
    reference_n = reference_width(N_MODEL, N_LENGTH_UM, N_LEVEL)
    return [
        Device(CELL, "MOUTP", P_MODEL, acm.snap(OUTPUT_RATIO * reference_p), P_LENGTH_UM,
               f"{OUTPUT_RATIO}x the reference: quiescent current"),
        Device(CELL, "MOUTN", N_MODEL, acm.snap(OUTPUT_RATIO * reference_n), N_LENGTH_UM,
               f"{OUTPUT_RATIO}x the reference: quiescent current"),
        *stack("MFLOATP", P_MODEL, FLOATING_RATIO * floating_p, P_LENGTH_UM,
               f"2x its diode, i_f {floating_level:g}, well at GP"),
        *stack("MFLOATN", N_MODEL, FLOATING_RATIO * reference_n, N_LENGTH_UM,
               "2x the reference, p-well at GN"),
        Device(CELL, "MREFP1", P_MODEL, reference_p, P_LENGTH_UM, f"i_f {P_LEVEL:g}: stack headroom"),
        *stack("MREFP2", P_MODEL, floating_p, P_LENGTH_UM,
               f"matches the floating device, {P_FLOATING_WIDENING}x wide"),
        Device(CELL, "MSINK", bias.NMOS, bias.unit_width(bias.NMOS), bias.UNIT_LENGTH_UM, "one n unit"),
        Device(CELL, "MSOURCE", bias.PBIAS_MODEL, bias.unit_width(bias.PBIAS_MODEL), bias.UNIT_LENGTH_UM,
               "one p unit, copies PBIAS"),
        Device(CELL, "MREFN1", N_MODEL, reference_n, N_LENGTH_UM, "Vp-Vs 0: stack headroom"),
        *stack("MREFN2", N_MODEL, reference_n, N_LENGTH_UM, "matches the floating device"),
    ]
