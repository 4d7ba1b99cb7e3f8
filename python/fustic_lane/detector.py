"""Weak-inversion law of the output peak detector."""

import math

from scipy.optimize import brentq
from scipy.special import i0e

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON_CHARGE


def log_bessel_i0(x):
    # i0e keeps large arguments finite: ln I0(x) = ln i0e(x) + x
    return math.log(i0e(x)) + abs(x)


def shift_from_amplitude(amplitude, slope, temp_c):
    """det - rep for a peak amplitude per side at rf_out.

    The follower bodies sit at vss, so the source moves by V_T ln I0(A / n V_T)
    and not by n V_T ln I0(A / n V_T).
    """
    if amplitude < 0:
        raise ValueError(f"amplitude must not be negative, got {amplitude}")
    if slope <= 0:
        raise ValueError(f"slope factor must be positive, got {slope}")
    ut = thermal_voltage(temp_c)
    return ut * log_bessel_i0(amplitude / (slope * ut))


def amplitude_from_shift(shift, slope, temp_c, largest=2.0):
    """Peak amplitude per side that gives a detector shift (volts)."""
    if not shift > 0:
        raise ValueError(f"det - rep must be positive, got {shift}")
    if shift >= shift_from_amplitude(largest, slope, temp_c):
        raise ValueError(f"det - rep of {shift} V lies beyond a {largest} V swing")
    return brentq(lambda a: shift_from_amplitude(a, slope, temp_c) - shift,
                  0.0, largest, xtol=1e-9, rtol=1e-12)
