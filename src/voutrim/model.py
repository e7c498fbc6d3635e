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


# equations of A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region

def transconductance(drain_current, n, vt):
    """(2): gm of a device in weak inversion, ID / (n VT)."""
    if n <= 0 or vt <= 0:
        raise ModelError(f"n = {n:g} and VT = {vt:g} V must both be positive")
    return abs(drain_current) / (n * vt)


def pair_current(tail_current, differential_input, n, vt):
    """(7) with the slope factor: ID1 - ID2 = Itail tanh(Vid / (2 n VT))."""
    if n <= 0 or vt <= 0:
        raise ModelError(f"n = {n:g} and VT = {vt:g} V must both be positive")
    return tail_current * math.tanh(differential_input / (2 * n * vt))


def unit_transconductance(tail_current, n, vt, mirror_gain=1.0):
    """(9): Gm of one unit, the gm of one side at Itail / 2 times the mirror gain."""
    return transconductance(tail_current / 2, n, vt) * mirror_gain


def unity_gain_frequency(tail_current, n, vt, load, mirror_gain=1.0):
    """(11) in Hz: GBW = gm A_IM / C_load, divided by 2 pi."""
    if load <= 0:
        raise ModelError(f"load {load:g} F must be positive")
    return unit_transconductance(tail_current, n, vt, mirror_gain) / (2 * math.pi * load)


def cascode_resistance(gm, gmbs, gds_cascode, gds_mirror):
    """Output resistance of a cascode over a mirror device, from their small-signal parameters."""
    if gds_cascode <= 0 or gds_mirror <= 0:
        raise ModelError("an output conductance of zero or below has no resistance")
    ro_cascode = 1 / gds_cascode
    ro_mirror = 1 / gds_mirror
    return (1 + (abs(gm) + abs(gmbs)) * ro_cascode) * ro_mirror + ro_cascode


def output_resistance(nmos_stack, pmos_stack):
    """The NMOS and PMOS output stacks in parallel, each given as (gm, gmbs, gds_cascode, gds_mirror)."""
    nmos = cascode_resistance(*nmos_stack)
    pmos = cascode_resistance(*pmos_stack)
    return nmos * pmos / (nmos + pmos)


def dominant_pole(resistance, load):
    """(10) in Hz: w1 = 1 / (R_out C_load), divided by 2 pi."""
    if resistance <= 0 or load <= 0:
        raise ModelError(f"R_out = {resistance:g} ohm and C_load = {load:g} F must both be positive")
    return 1 / (2 * math.pi * resistance * load)


# comparison with simulation

def error_pct(predicted, simulated):
    if simulated == 0 or not math.isfinite(simulated):
        raise ModelError(f"a simulated value of {simulated:g} cannot be compared")
    return (predicted - simulated) / simulated * 100


def within(figure, low, high):
    return low <= figure <= high


def falling_crossing(frequency, magnitude, level, tolerance=1e-6):
    """First frequency at which a magnitude response falls to a level, interpolated in log-log.

    A point within the tolerance (relative to the level) counts as lying on it, because
    ngspice writes its values to eight digits.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 1:
        raise ModelError("a response needs one or more points of frequency and magnitude of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ModelError("the response holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must be positive and rise from point to point")
    if level <= 0 or np.any(magnitude <= 0):
        raise ModelError("the level and every magnitude must be positive")

    for index, value in enumerate(magnitude):
        if abs(value - level) <= tolerance * level:
            return float(frequency[index])
        if value < level:
            if index == 0:
                raise ModelError(f"the response starts at {value:g}, already below {level:g}")
            low, high = np.log(magnitude[index - 1]), np.log(value)
            share = (np.log(level) - low) / (high - low)
            start, stop = np.log(frequency[index - 1]), np.log(frequency[index])
            return float(np.exp(start + share * (stop - start)))
    raise ModelError(f"the response never falls to {level:g} between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")


def unity_crossing(frequency, magnitude):
    return falling_crossing(frequency, magnitude, 1.0)


def corner_frequency(frequency, magnitude):
    """-3 dB frequency against the first point, which must lie well below the pole."""
    return falling_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2))
