"""ACM relations"""

import math

# Slope factor used for sizing (thesis, appendix C)
N = 1.25

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


PHI_T = thermal_voltage()


def _lambert_log(s):
    # Solve exp(t) + t = s for t, so that w = exp(t) solves w + ln(w) = s.
    # Newton from the right of the root converges monotonically (the function is convex).
    t = s if s < 1.0 else math.log(s)
    for _ in range(100):
        step = (math.exp(t) + t - s) / (math.exp(t) + 1.0)
        t -= step
        if abs(step) < 1e-15 * max(1.0, abs(t)):
            break
    return t


def inversion_level(vp_minus_vs, phi_t=PHI_T):
    """i_f from Vp - Vs: Vp - Vs = phi_t [sqrt(1 + i_f) - 2 + ln(sqrt(1 + i_f) - 1)]."""
    # With u = sqrt(1 + i_f) - 1 the relation reads u + ln(u) = 1 + (Vp - Vs)/phi_t.
    u = math.exp(_lambert_log(1.0 + vp_minus_vs / phi_t))
    return u * (u + 2.0)


def pinch_off_offset(i_f, phi_t=PHI_T):
    """Vp - Vs for an inversion level i_f."""
    if i_f <= 0:
        raise ValueError(f"inversion level must be positive, got {i_f}")
    root = math.sqrt(1.0 + i_f)
    return phi_t * (root - 2.0 + math.log(root - 1.0))


def level_slope(i, phi_t=PHI_T):
    """d(i)/d(Vp - V) at level i, 1/V."""
    return 2.0 * (math.sqrt(1.0 + i) - 1.0) / phi_t


def gm_over_id(i_f, n=N, phi_t=PHI_T):
    """Gate transconductance over drain current in saturation, 1/V."""
    return 2.0 / (n * phi_t * (1.0 + math.sqrt(1.0 + i_f)))


def aspect_ratio(i_d, i_f, i_sh):
    """W/L = I_D / (i_f I_SH)."""
    if i_d <= 0 or i_f <= 0 or i_sh <= 0:
        raise ValueError("current, level and sheet current must be positive")
    return i_d / (i_f * i_sh)


def snap(x_um, grid=0.01):
    """Round a dimension to the drawing grid."""
    return round(round(x_um / grid) * grid, 6)
