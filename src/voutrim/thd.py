import math

import numpy as np

from voutrim import spice

# harmonics 2 to HARMONICS count towards THD
HARMONICS = 9

# a record must end within this fraction of a period of a whole number of periods
PERIOD_TOLERANCE = 1e-3

# well above the 2 (HARMONICS + 1) that sampling needs, because linear interpolation in linearize
# flattens the upper harmonics of a coarse record
MIN_POINTS_PER_PERIOD = 32

# sample times may stray from a uniform grid by this fraction of a step
STEP_TOLERANCE = 1e-3


class ThdError(Exception):
    pass


def read_record(path, name):
    """Time and one signal of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        table = spice.read_wrdata(path, ("time", name))
    except spice.SpiceError as error:
        raise ThdError(str(error))
    except UnicodeDecodeError:
        raise ThdError(f"{path} is not text")
    if len(table) == 0:
        raise ThdError(f"{path}: a header but no samples")
    return table[:, 0], table[:, 1]


def whole_periods(time, frequency):
    """Number of samples that span a whole number of periods, and that number of periods."""
    # linearize writes the sample that closes the window too, and it is dropped when that makes the span whole
    count = len(time)
    step = (time[-1] - time[0]) / (count - 1)
    for kept in (count - 1, count):
        periods = kept * step * frequency
        if round(periods) >= 1 and abs(periods - round(periods)) <= PERIOD_TOLERANCE:
            return kept, int(round(periods))
    raise ThdError(f"the record spans {(count - 1) * step * frequency:.6g} periods of {frequency:g} Hz, "
                   f"not a whole number within {PERIOD_TOLERANCE:g} of a period")


def harmonics(time, value, frequency, count=HARMONICS):
    """Amplitudes of harmonics 1 to count of a uniform record over whole periods of frequency."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ThdError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise ThdError(f"a record needs two or more samples, not {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ThdError("the record holds a value that is not a number")
    if not (isinstance(frequency, (int, float, np.number)) and math.isfinite(frequency) and frequency > 0):
        raise ThdError(f"frequency {frequency!r} is not a positive number")
    frequency = float(frequency)

    # uniform sampling
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise ThdError("the samples are not evenly spaced in time")
    points = 1 / (step * frequency)
    if points < MIN_POINTS_PER_PERIOD * (1 - STEP_TOLERANCE):
        raise ThdError(f"{points:.3g} points a period, fewer than {MIN_POINTS_PER_PERIOD}")

    # dft at the harmonic bins
    kept, periods = whole_periods(time, frequency)
    time = time[:kept] - time[0]
    value = value[:kept] - np.mean(value[:kept])
    orders = np.arange(1, count + 1)
    phases = np.exp(-2j * np.pi * frequency * np.outer(orders, time))
    amplitudes = 2 * np.abs(phases @ value) / kept
    return amplitudes, periods


def thd(time, value, frequency, count=HARMONICS):
    """Total harmonic distortion as a fraction of the fundamental."""
    amplitudes, _ = harmonics(time, value, frequency, count)
    fundamental = amplitudes[0]
    if fundamental <= 1e-9 * np.max(np.abs(value)):
        raise ThdError(f"the record holds no component at {frequency:g} Hz")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)
