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

# Input chopper: lvt NMOS switches, bodies at VSS, gates at VDD when closed. At VCM a p half would add
# about 40% to a gate's capacitance for a fifth of its conductance, and the capacitance at INN costs the
# -1 range about 2 deg of phase margin per 100 fF. Closed at ss, 1.62 V, 85 C, both ends at VCM,
# simulated at zero Vds with W = 10 um, L = 0.35 um, in Ohm um (11,500 at ss, -40 C).
# The two closed switches add their thermal noise at the pair's input as one resistor of their sum:
# 1.3 kOhm takes the -4 range's output noise at ss hot from 145.1 to 148.7 uVrms, under the stretch
# row's 150. The INN side takes 1 kOhm of it, so that its switches load INN least; a wider INP side
# would only add its open switches' capacitance to the gates that INN drives in the other state.
INPUT_SWITCH = "nfet_01v8_lvt"
INPUT_SWITCH_LENGTH_UM = 0.35
INPUT_OHM_UM = 11169.0
INN_SWITCH_OHM = 1000.0
INP_SWITCH_OHM = 300.0

# Load cascodes on PCAS, each moving with its own load unit, so that the chopper swaps them
# too. Without them the load's output conductance turns stage2's input level error into a
# residual offset that neither chopper state cancels (about 40 uV sigma at tt); with them the
# stage's output conductance is the pair's alone. lvt at 0.35 um and Vp - Vs = 0: its low
# threshold leaves the load's drain units about 0.1 V and the cascode 0.14 V or more above
# their Vds,sat at the four corners (0.5 um left the load units 35 mV).
CASCODE_MODEL = "pfet_01v8_lvt"
CASCODE_LENGTH_UM = 0.35
CASCODE_LEVEL = acm.inversion_level(0.0)

# Drain choppers: lvt PMOS, well at VDD, between the pair's and the load's drains and
# {MIRROR, OUT1}. Closed at ss, 1.62 V, -40 C with its source at MIRROR (0.862 V), the lowest
# level of the four corners, simulated at zero Vds with W = 20 um, L = 0.35 um, in Ohm um.
# 15 mV at the 10 uA stage current, under the 20 mV budget: wider switches load MIRROR and
# cost phase margin in range -1 (about 0.7 deg at ff, -40 C for 23 against 35 um).
DRAIN_SWITCH = "pfet_01v8_lvt"
DRAIN_SWITCH_LENGTH_UM = 0.35
DRAIN_OHM_UM = 34790.0
DRAIN_DROP_V = 0.013
BRANCH_CURRENT_A = 10e-6

# Switch sites of each chopper, by phase: (name, from, to)
INPUT_SITES = (("MIN0A", "INP", "GATEA"), ("MIN0B", "INN", "GATEB"),
               ("MIN1A", "INN", "GATEA"), ("MIN1B", "INP", "GATEB"))
PAIR_SITES = (("MPAIR0A", "OUT1", "DRAINA"), ("MPAIR0B", "MIRROR", "DRAINB"),
              ("MPAIR1A", "MIRROR", "DRAINA"), ("MPAIR1B", "OUT1", "DRAINB"))
LOAD_SITES = (("MLOAD0A", "CASCODEA", "MIRROR"), ("MLOAD0B", "CASCODEB", "OUT1"),
              ("MLOAD1A", "CASCODEA", "OUT1"), ("MLOAD1B", "CASCODEB", "MIRROR"))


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


def input_switch_width(ohm):
    """Width of an input-chopper switch of the given resistance at ss, 85 C."""
    return acm.snap(INPUT_OHM_UM / ohm, 0.1)


def input_switch_ohm(ohm):
    """Closed input-chopper switch at ss, 85 C, from its drawn width."""
    return INPUT_OHM_UM / input_switch_width(ohm)


def cascode_width():
    """Width of a load cascode at CASCODE_LEVEL and the branch current."""
    device = kit.parameters(CASCODE_MODEL, CASCODE_LENGTH_UM)
    return acm.snap(acm.aspect_ratio(BRANCH_CURRENT_A, CASCODE_LEVEL, device.i_sh) * CASCODE_LENGTH_UM)


def drain_switch_width():
    """Width of a drain-chopper PMOS that drops DRAIN_DROP_V at the branch current at ss, -40 C."""
    return acm.snap(DRAIN_OHM_UM * BRANCH_CURRENT_A / DRAIN_DROP_V, 0.1)


def devices():
    offset = offset_3sigma_mv()
    if offset > OFFSET_3SIGMA_BUDGET_MV:
        raise ValueError(f"stage1 offset 3 sigma {offset:.2f} mV exceeds {OFFSET_3SIGMA_BUDGET_MV} mV")
    found = [Device(CELL, "M1", bias.NMOS, acm.snap(TAIL_UNITS * bias.unit_width(bias.NMOS)), bias.UNIT_LENGTH_UM,
                    "tail, two n mirror units, 20 uA")]

    # load cascodes
    for name, side in (("MCASA", "A"), ("MCASB", "B")):
        found.append(Device(CELL, name, CASCODE_MODEL, cascode_width(), CASCODE_LENGTH_UM,
                            f"load {side} cascode on PCAS, Vp-Vs 0 at 10 uA"))

    # input chopper
    for name, start, end in INPUT_SITES:
        target = INN_SWITCH_OHM if start == "INN" else INP_SWITCH_OHM
        found.append(Device(CELL, name, INPUT_SWITCH, input_switch_width(target), INPUT_SWITCH_LENGTH_UM,
                            f"{start} to {end}, {input_switch_ohm(target):.0f} Ohm at ss hot"))

    # drain choppers
    width = drain_switch_width()
    drop = DRAIN_OHM_UM / width * BRANCH_CURRENT_A * 1e3
    for name, start, end in PAIR_SITES + LOAD_SITES:
        found.append(Device(CELL, name, DRAIN_SWITCH, width, DRAIN_SWITCH_LENGTH_UM,
                            f"{start} to {end}, {drop:.0f} mV at 10 uA at ss cold"))
    return found
