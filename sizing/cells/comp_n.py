"""Input pair composite sizes"""

from sizing import acm, composite, kit
from sizing.device import Device

CELL = "comp_n"
MODEL = "nfet_01v8_lvt"
CURRENT_A = 10e-6
LEVEL = acm.inversion_level(0.0)

# Units at 1.5 um. At 1 um the tail kept only 45 mV over its Vds,sat at ss in the whole
# driver; the longer lvt unit has a lower threshold (reverse short-channel effect).
LENGTH_UM = 1.5


def unit():
    """(W, L) of one unit."""
    device = kit.parameters(MODEL, LENGTH_UM)
    return composite.unit_width(CURRENT_A, LEVEL, device.i_sh, LENGTH_UM), LENGTH_UM


def reasons():
    """(drain unit, source unit) reasons."""
    drain, source = composite.trapezoid_weights(composite.DRAIN_UNITS, composite.SOURCE_UNITS, LEVEL)
    return (f"drain unit, composite at Vp-Vs 0, weight {drain:.2f}",
            f"source unit, composite at Vp-Vs 0, weight {source:.2f}")


def devices():
    width, length = unit()
    drain, source = reasons()
    units = [Device(CELL, f"M{k}", MODEL, width, length, drain) for k in range(1, composite.DRAIN_UNITS + 1)]
    units += [Device(CELL, f"M{composite.DRAIN_UNITS + k}", MODEL, width, length, source)
              for k in range(1, composite.SOURCE_UNITS + 1)]
    return units
