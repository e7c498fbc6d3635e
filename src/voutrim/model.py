import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    if temp_c <= -KELVIN:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def slope_profile(vgs, ids, vt):
    """n between neighbouring points of an ID(VGS) sweep, at their geometric mean current."""
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if vgs.ndim != 1 or vgs.shape != ids.shape or len(vgs) < 2:
        raise ModelError("a sweep needs two or more points of VGS and ID of equal length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise ModelError("the sweep holds a value that is not a number")
    if np.any(ids <= 0):
        raise ModelError("the sweep holds a drain current of zero")
    if np.any(np.diff(vgs) <= 0):
        raise ModelError("VGS must rise from point to point")

    log_current = np.log(ids)
    rise = np.diff(log_current)
    if np.any(rise <= 0):
        raise ModelError("the drain current does not rise with VGS")
    n = np.diff(vgs) / (rise * vt)
    current = np.exp(log_current[:-1] + rise / 2)
    return current, n


def slope_factor(vgs, ids, vt, at_current=None):
    """Weak-inversion slope factor n of a sweep.

    With no current given, n is the steepest slope of ln ID over VGS, which lies
    in weak inversion between junction leakage below and moderate inversion above.
    With a current, n is interpolated in ln ID at that current.
    """
    current, n = slope_profile(vgs, ids, vt)
    if at_current is None:
        return float(n.min())
    if not current[0] <= at_current <= current[-1]:
        raise ModelError(f"{at_current:g} A lies outside the swept currents {current[0]:g} A to {current[-1]:g} A")
    return float(np.interp(math.log(at_current), np.log(current), n))
