import math
import pathlib

import numpy as np
import pytest

from voutrim.model import (ModelError, cascode_resistance, corner_frequency, dominant_pole, error_pct,
                           falling_crossing, output_resistance, pair_current, thermal_voltage,
                           transconductance, unit_transconductance, unity_crossing, unity_gain_frequency,
                           within)

CASES = pathlib.Path(__file__).parent / "cases" / "wi_model"
LIMIT = 20
UNIT_1K = 4.51e-9
LOAD = 20e-12

# single_pole.py places the pole and the unity crossing on data points
POLE = 1e-2
UNITY = 100.0


# equations at one point each

def test_gm_hand_value():
    # 2.255 nA / (1.39 x 25.865 mV)
    assert transconductance(2.255e-9, 1.39, thermal_voltage(27)) == pytest.approx(62.72e-9, rel=1e-3)


def test_unit_gm_is_gm_at_half_the_tail():
    vt = thermal_voltage(27)
    assert unit_transconductance(UNIT_1K, 1.39, vt) == pytest.approx(62.72e-9, rel=1e-3)
    assert unit_transconductance(UNIT_1K, 1.39, vt, mirror_gain=0.9) == pytest.approx(0.9 * 62.72e-9, rel=1e-3)


def test_tanh_law_hand_value():
    vt = thermal_voltage(27)
    assert pair_current(UNIT_1K, 2 * 1.39 * vt, 1.39, vt) == pytest.approx(UNIT_1K * math.tanh(1), rel=1e-12)
    assert pair_current(UNIT_1K, 1.0, 1.39, vt) == pytest.approx(UNIT_1K, rel=1e-9)
    assert pair_current(UNIT_1K, -1.0, 1.39, vt) == pytest.approx(-UNIT_1K, rel=1e-9)


def test_tanh_law_at_small_input_is_the_unit_gm():
    vt = thermal_voltage(-40)
    vid = 1e-5
    assert pair_current(UNIT_1K, vid, 1.42, vt) / vid == pytest.approx(
        unit_transconductance(UNIT_1K, 1.42, vt), rel=1e-6)


def test_gbw_hand_value():
    # 62.72 nS / (2 pi 20 pF)
    assert unity_gain_frequency(UNIT_1K, 1.39, thermal_voltage(27), LOAD) == pytest.approx(499.1, rel=1e-3)


def test_pole_of_a_made_up_stack():
    # NMOS: (1 + 75 nS x 2 Gohm) x 5 Gohm + 2 Gohm = 757 Gohm
    # PMOS: (1 + 60 nS x 10 Gohm) x 4 Gohm + 10 Gohm = 2414 Gohm
    nmos = (60e-9, 15e-9, 0.5e-9, 0.2e-9)
    pmos = (50e-9, 10e-9, 0.1e-9, 0.25e-9)
    assert cascode_resistance(*nmos) == pytest.approx(757e9, rel=1e-9)
    assert cascode_resistance(*pmos) == pytest.approx(2414e9, rel=1e-9)
    resistance = output_resistance(nmos, pmos)
    assert resistance == pytest.approx(576.27e9, rel=1e-4)
    assert dominant_pole(resistance, LOAD) == pytest.approx(13.81e-3, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: transconductance(1e-9, 0, 0.025),
    lambda: transconductance(1e-9, 1.4, -0.025),
    lambda: pair_current(1e-9, 0.01, -1.4, 0.025),
    lambda: unity_gain_frequency(1e-9, 1.4, 0.025, 0),
    lambda: cascode_resistance(60e-9, 15e-9, 0, 1e-10),
    lambda: dominant_pole(-1e9, 20e-12),
    lambda: error_pct(1.0, 0.0),
])
def test_impossible_arguments_fail(call):
    with pytest.raises(ModelError):
        call()


# the error figure against the limit

@pytest.mark.parametrize("predicted, inside", [
    (120.1, False), (119.9, True), (80.1, True), (79.9, False), (100.0, True),
])
def test_error_figure_against_the_limit(predicted, inside):
    figure = error_pct(predicted, 100.0)
    assert figure == pytest.approx(predicted - 100.0)
    assert within(figure, -LIMIT, LIMIT) is inside


def test_error_figure_sign():
    assert error_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert error_pct(-90.0, -100.0) == pytest.approx(-10.0)


# crossings of a committed single-pole response

@pytest.fixture(scope="module")
def response():
    data = np.loadtxt(CASES / "single_pole.txt")
    return data[:, 0], data[:, 1]


def test_crossings_of_the_whole_response(response):
    frequency, magnitude = response
    assert unity_crossing(frequency, magnitude) == pytest.approx(UNITY, rel=1e-2)
    assert corner_frequency(frequency, magnitude) == pytest.approx(POLE, rel=1e-2)


def test_crossings_between_data_points(response):
    frequency, magnitude = response
    off_grid = (abs(frequency - POLE) > 1e-9) & (abs(frequency - UNITY) > 1e-6)
    assert unity_crossing(frequency[off_grid], magnitude[off_grid]) == pytest.approx(UNITY, rel=1e-2)
    assert corner_frequency(frequency[off_grid], magnitude[off_grid]) == pytest.approx(POLE, rel=1e-2)


def test_unity_crossing_at_the_first_point(response):
    frequency, magnitude = response
    start = int(np.argmin(abs(frequency - UNITY)))
    assert unity_crossing(frequency[start:], magnitude[start:]) == pytest.approx(UNITY, rel=1e-2)


def test_unity_crossing_at_the_last_point(response):
    frequency, magnitude = response
    stop = int(np.argmin(abs(frequency - UNITY))) + 1
    assert unity_crossing(frequency[:stop], magnitude[:stop]) == pytest.approx(UNITY, rel=1e-2)


def test_corner_at_the_last_point(response):
    frequency, magnitude = response
    stop = int(np.argmin(abs(frequency - POLE))) + 1
    assert corner_frequency(frequency[:stop], magnitude[:stop]) == pytest.approx(POLE, rel=1e-2)


def test_level_at_the_first_point(response):
    frequency, magnitude = response
    start = int(np.argmin(abs(frequency - POLE)))
    found = falling_crossing(frequency[start:], magnitude[start:], magnitude[start])
    assert found == pytest.approx(POLE, rel=1e-2)


def test_response_that_never_reaches_unity_fails(response):
    frequency, magnitude = response
    stop = int(np.argmin(abs(frequency - UNITY)))
    with pytest.raises(ModelError, match="never falls"):
        unity_crossing(frequency[:stop], magnitude[:stop])


def test_response_that_starts_below_unity_fails(response):
    frequency, magnitude = response
    start = int(np.argmin(abs(frequency - UNITY))) + 1
    with pytest.raises(ModelError, match="already below"):
        unity_crossing(frequency[start:], magnitude[start:])


@pytest.mark.parametrize("frequency, magnitude, says", [
    ([], [], "one or more"),
    ([1.0, 2.0], [1.0], "equal length"),
    ([1.0, float("nan")], [2.0, 0.5], "not a number"),
    ([2.0, 1.0], [2.0, 0.5], "rise"),
    ([1.0, 2.0], [2.0, 0.0], "positive"),
])
def test_bad_responses_fail(frequency, magnitude, says):
    with pytest.raises(ModelError, match=says):
        unity_crossing(frequency, magnitude)
