import math

import numpy as np
import pytest

from voutrim.model import ModelError, slope_factor, slope_profile, thermal_voltage


def exponential_sweep(n, vt, start=0.1, stop=0.4, points=31):
    vgs = np.linspace(start, stop, points)
    return vgs, 1e-12 * np.exp(vgs / (n * vt))


def test_thermal_voltage_at_room_and_corners():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert thermal_voltage(-40) == pytest.approx(0.020092, rel=1e-4)
    assert thermal_voltage(85) == pytest.approx(0.030863, rel=1e-4)


def test_pure_exponential_gives_its_own_n():
    vt = thermal_voltage(27)
    vgs, ids = exponential_sweep(1.39, vt)
    assert slope_factor(vgs, ids, vt) == pytest.approx(1.39, rel=1e-9)
    assert slope_factor(vgs, ids, vt, at_current=ids[10]) == pytest.approx(1.39, rel=1e-9)


def test_two_point_hand_value():
    vt = 0.025
    vgs = [0.30, 0.31]
    ids = [1e-9, 1e-9 * math.exp(0.01 / (1.5 * vt))]
    current, n = slope_profile(vgs, ids, vt)
    assert n[0] == pytest.approx(1.5)
    assert current[0] == pytest.approx(math.sqrt(ids[0] * ids[1]))


@pytest.mark.parametrize("reverse", [False, True])
def test_steepest_slope_is_taken(reverse):
    vt = 0.025
    vgs = np.array([0.0, 0.01, 0.02, 0.03])
    steps = [1.8, 1.3, 1.6]
    if reverse:
        steps = steps[::-1]
    ids = [1e-12]
    for n in steps:
        ids.append(ids[-1] * math.exp(0.01 / (n * vt)))
    assert slope_factor(vgs, ids, vt) == pytest.approx(1.3)


@pytest.mark.parametrize("vgs, ids, says", [
    ([0.1], [1e-9], "two or more"),
    ([0.1, 0.2], [1e-9], "equal length"),
    ([0.1, 0.2], [1e-9, float("nan")], "not a number"),
    ([0.1, 0.2], [0.0, 1e-9], "zero"),
    ([0.2, 0.1], [1e-9, 2e-9], "rise"),
    ([0.1, 0.2], [2e-9, 1e-9], "does not rise"),
])
def test_bad_sweeps_fail(vgs, ids, says):
    with pytest.raises(ModelError, match=says):
        slope_factor(vgs, ids, 0.025)


def test_current_outside_sweep_fails():
    vt = 0.025
    vgs, ids = exponential_sweep(1.4, vt)
    with pytest.raises(ModelError, match="outside"):
        slope_factor(vgs, ids, vt, at_current=ids[-1] * 10)
