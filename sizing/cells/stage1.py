"""Input stage sizes"""

import math

from sizing import acm, composite, kit
from sizing.cells import bias, comp_n, comp_p
from sizing.device import Device

CELL = "stage1"

# Tail of two mirror units
TAIL_UNITS = 2

# Per-device threshold sigma times sqrt(W L), from the kit's matching constants
# (sw_mm_vth0_sky130_fd_pr__MODEL among its global model parameters)
AVT_MV_UM = {"nfet_01v8_lvt": 5.5, "pfet_01v8": 5.9, "pfet_01v8_lvt": 10.9}
OFFSET_3SIGMA_BUDGET_MV = 7.0


def composite_sigma_mv(cell):
    """Threshold sigma of one composite, in mV, from its units' weights."""
    width, length = cell.unit()
    units = composite.DRAIN_UNITS + composite.SOURCE_UNITS
    factor = composite.area_factor(composite.DRAIN_UNITS, composite.SOURCE_UNITS, cell.LEVEL)
    return factor * AVT_MV_UM[cell.MODEL] / math.sqrt(units * width * length)


def load_to_pair_gm():
    """gm of the load over gm of the pair, both at Vp - Vs = 0, from the kit's slope factors."""
    pair = kit.parameters(comp_n.MODEL, comp_n.LENGTH_UM)
    load = kit.parameters(comp_p.MODEL, comp_p.LENGTH_UM)
    return acm.gm_over_id(comp_p.LEVEL, load.n) / acm.gm_over_id(comp_n.LEVEL, pair.n)


def offset_3sigma_mv():
    """Input-referred 3 sigma offset of both pair and both load composites."""
    sigma = composite.stage_offset_sigma(composite_sigma_mv(comp_n), composite_sigma_mv(comp_p),
                                         load_to_pair_gm())
    return 3.0 * sigma


def devices():
    offset = offset_3sigma_mv()
    if offset > OFFSET_3SIGMA_BUDGET_MV:
        raise ValueError(f"stage1 offset 3 sigma {offset:.2f} mV exceeds {OFFSET_3SIGMA_BUDGET_MV} mV")
    return [Device(CELL, "M1", bias.NMOS, acm.snap(TAIL_UNITS * bias.unit_width(bias.NMOS)), bias.UNIT_LENGTH_UM,
                   "tail, two n mirror units, 20 uA")]
