"""Series composite transistor"""

import math

from . import acm


def equivalent_aspect(drain, source):
    """(W/L)eq of a drain section in series with a source section."""
    return 1.0 / (1.0 / drain + 1.0 / source)


def inner_level(i_f, drain, source):
    """Level at the inner node (i_r of the source section) with the drain section saturated."""
    return i_f * source / (source + drain)


def inner_offset(i_f, drain, source, phi_t=acm.PHI_T):
    """Vp - V_inner with the drain section saturated."""
    return acm.pinch_off_offset(inner_level(i_f, drain, source), phi_t)


def trapezoid(drain_units, source_units, unit=1.0):
    """Sections from source to drain, each a list of parallel unit aspect ratios."""
    return [[unit] * source_units, [unit] * drain_units]


def node_levels(sections, i_f, i_r=0.0):
    """Inversion levels at the section boundaries, from the source (i_f) to the drain (i_r).

    Every section carries the same current, so the level falls across section k by J / (W/L)_k.
    """
    aspects = [sum(section) for section in sections]
    flow = (i_f - i_r) / sum(1.0 / a for a in aspects)
    levels = [i_f]
    for a in aspects:
        levels.append(levels[-1] - flow / a)
    levels[-1] = i_r
    return levels


def threshold_weights(sections, i_f, i_r=0.0):
    """Each unit's weight in the composite's gate-referred threshold shift.

    Linearising the ACM current of every section against the pinch-off voltage of each unit
    (dVp = -dVT/n) and eliminating the inner node voltages gives, for section k,
    dI ~ sum_k (g_k - g_k+1) mean(dVT)_k with g = d(i)/d(Vp - V) at each boundary.
    A section's weight is shared by its parallel units in proportion to their W/L; the weights
    sum to one.
    """
    if i_f <= i_r:
        raise ValueError("the source level must exceed the drain level")
    slopes = [acm.level_slope(level) for level in node_levels(sections, i_f, i_r)]
    span = slopes[0] - slopes[-1]
    weights = []
    for k, section in enumerate(sections):
        share = (slopes[k] - slopes[k + 1]) / span
        weights.append([share * unit / sum(section) for unit in section])
    return weights


def threshold_sigma(sections, areas, avt, i_f, i_r=0.0):
    """Gate-referred threshold sigma of a composite; areas (um2) are laid out as sections."""
    weights = threshold_weights(sections, i_f, i_r)
    total = 0.0
    for section_weights, section_areas in zip(weights, areas):
        for weight, area in zip(section_weights, section_areas):
            total += (weight * avt) ** 2 / area
    return math.sqrt(total)


def trapezoid_weights(drain_units, source_units, i_f):
    """(weight of one drain unit, weight of one source unit) of an equal-unit trapezoid."""
    weights = threshold_weights(trapezoid(drain_units, source_units), i_f)
    return weights[1][0], weights[0][0]


def heaviest_unit(drain_units, source_units, i_f):
    """Largest single-unit weight and where it sits ('drain' or 'source')."""
    drain, source = trapezoid_weights(drain_units, source_units, i_f)
    return (drain, "drain") if drain >= source else (source, "source")


def area_factor(drain_units, source_units, i_f):
    """sigma over Avt / sqrt(total gate area) for an equal-unit trapezoid."""
    units = drain_units + source_units
    sections = trapezoid(drain_units, source_units)
    areas = [[1.0] * source_units, [1.0] * drain_units]
    return threshold_sigma(sections, areas, 1.0, i_f) * math.sqrt(units)


def stage_offset_sigma(pair_sigma, load_sigma, load_to_pair_gm):
    """Input-referred offset sigma of a differential pair with a mirror load, each side a composite."""
    return math.sqrt(2.0 * pair_sigma ** 2 + 2.0 * (load_to_pair_gm * load_sigma) ** 2)


# Orientation of the design's composites: three units at the drain, one at the source.
# The composite bench gives this orientation about three times the unit's Early voltage,
# against 4/3 for one unit at the drain (thesis, section 4.2).
DRAIN_UNITS = 3
SOURCE_UNITS = 1


def unit_width(i_d, i_f, i_sh, length, drain_units=DRAIN_UNITS, source_units=SOURCE_UNITS):
    """Width of each equal unit of a trapezoid that carries i_d at level i_f."""
    equivalent = acm.aspect_ratio(i_d, i_f, i_sh)
    unit = equivalent * (drain_units + source_units) / (drain_units * source_units)
    return acm.snap(unit * length)


def cell_devices(cell, model, width, length, i_f, drain_units=DRAIN_UNITS, source_units=SOURCE_UNITS):
    """The units of a composite cell, drain units first, each with its weight in the reason."""
    from .device import Device

    drain, source = trapezoid_weights(drain_units, source_units, i_f)
    reason = "{} unit, composite at Vp-Vs 0, weight {:.2f}"
    units = [Device(cell, f"M{k}", model, width, length, reason.format("drain", drain))
             for k in range(1, drain_units + 1)]
    units += [Device(cell, f"M{drain_units + k}", model, width, length, reason.format("source", source))
              for k in range(1, source_units + 1)]
    return units


def unit_size(model, i_d, i_f, length):
    """(W, L) of each unit of the design's composite of a kit model."""
    from . import kit

    return unit_width(i_d, i_f, kit.parameters(model, length).i_sh, length), length
