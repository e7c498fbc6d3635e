import math
import pathlib
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import OutputError, figures, run_ngspice
from voutrim import bandpass, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "bandpass"
POINTS = 100
STOP = "1meg"
# every frequency lies within this ratio of its nearest sweep point
HALF_STEP = 10 ** (0.5 / POINTS) * (1 + 1e-9)

F0_TOLERANCE = 0.002
Q_TOLERANCE = 0.01
GAIN_TOLERANCE_DB = 0.1
# q from one edge and the peak frequency, against the filter's Q
ONE_EDGE_Q_TOLERANCE = 0.05

# all-pass of allpass.sp, -10 degrees at 1 kHz
ALLPASS_DEG = -10.0
ALLPASS_RC = math.tan(math.radians(5)) / (2 * math.pi * 1e3)


def sweep(start="10"):
    return f"ac dec {POINTS} {start} {STOP}"


def read(output, tag, source="v(vin)"):
    return bandpass.reading(output, source, tag) + bandpass.report(tag)


def simulate(tmp_path, case, lines, name="run"):
    circuit = (CASES / f"{case}.sp").read_text().rstrip()
    deck = "\n".join([circuit, ".control", *lines, ".endc", ".end", ""])
    return run_ngspice(deck, tmp_path / name, name)


def result(text, tag):
    names = {"f0": f"f0_{tag}_hz", "gain": f"gain_{tag}_db", "phase": f"phase_{tag}_deg",
             "fpeak": f"fpeak_{tag}_hz", "no_code": f"no_code_{tag}"}
    found = figures(text, list(names.values()))
    values = {key: found[name] for key, name in names.items()}
    values["q"] = figures(text, [f"q_{tag}"])[f"q_{tag}"] if printed(text, f"q_{tag}") else None
    return values


def printed(text, name):
    return re.search(rf"(?im)^\s*{re.escape(name)}\s*=", text) is not None


# closed forms

def edges(f0, q):
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


def response(frequency, f0, q, gain):
    s = 1j * np.asarray(frequency) / f0
    return gain * (s / q) / (s * s + s / q + 1)


def near_sweep_point(frequency, target):
    return 1 / HALF_STEP <= frequency / target <= HALF_STEP


def check_closed_form(values, f0, q, gain):
    assert values["no_code"] == 0
    assert values["f0"] == pytest.approx(f0, rel=F0_TOLERANCE)
    assert values["q"] == pytest.approx(q, rel=Q_TOLERANCE)
    assert values["gain"] == pytest.approx(20 * math.log10(gain), abs=GAIN_TOLERANCE_DB)
    assert near_sweep_point(values["fpeak"], f0)


# tags and lines

@pytest.mark.parametrize("tag", ["", "1K", "a-b", "a b", "f0;x", "bp.1", "x\nprint y", None, 1])
def test_tag_that_is_not_an_identifier_is_refused(tag):
    with pytest.raises(ValueError):
        bandpass.reading("v(bp_1k)", "v(vin)", tag)
    with pytest.raises(ValueError):
        bandpass.report(tag)


@pytest.mark.parametrize("output", ["", "v(bp_1k)\nprint x"])
def test_node_expression_of_more_than_one_line_is_refused(output):
    with pytest.raises(ValueError):
        bandpass.reading(output, "v(vin)", "1k")


def test_lines_keep_to_their_tag_and_use_no_measure():
    lines = bandpass.reading("v(bp_1k)", "v(vin)", "1k")
    results = {"f0_1k_hz", "q_1k", "gain_1k_db", "phase_1k_deg", "fpeak_1k_hz", "no_code_1k"}
    targets = {line.split()[1] for line in lines if line.startswith("let ")}
    assert results <= targets
    assert all(name in results or name.startswith("bp_1k_") for name in targets)
    assert not any(line.split()[0].lower() in ("meas", "measure") for line in lines)
    assert not any(line.strip().lower() in (".control", ".endc") for line in lines)


def test_report_prints_one_figure_a_line():
    lines = bandpass.report("1k")
    prints = [line for line in lines if line.startswith("print ")]
    assert [line.split()[1] for line in prints] == [
        "f0_1k_hz", "q_1k", "gain_1k_db", "phase_1k_deg", "fpeak_1k_hz", "no_code_1k"]
    assert all(len(line.split()) == 2 for line in prints)


# known band-passes

@pytest.mark.parametrize("tag, f0, q, gain", [("1k", 1e3, 2, 2), ("8k", 8e3, 5, 0.5)])
def test_reading_matches_the_closed_form(tmp_path, tag, f0, q, gain):
    text = simulate(tmp_path, "pair", [sweep(), *read(f"v(bp_{tag})", tag)])
    values = result(text, tag)
    check_closed_form(values, f0, q, gain)
    assert abs(values["phase"]) < 1.0


def test_phase_offset_moves_the_phase_and_not_f0_or_q(tmp_path):
    lines = [sweep(), *read("v(bp_plain)", "plain"), *read("v(bp_shift)", "shift"),
             "set wr_vecnames", "set wr_singlescale",
             "let phase_shift = 180*ph(v(bp_shift)/v(vin))/pi",
             "wrdata phase.dat phase_shift"]
    text = simulate(tmp_path, "allpass", lines)
    plain = result(text, "plain")
    shift = result(text, "shift")

    check_closed_form(plain, 1e3, 2, 2)
    check_closed_form(shift, 1e3, 2, 2)
    assert shift["f0"] == pytest.approx(plain["f0"], rel=1e-5)
    assert shift["q"] == pytest.approx(plain["q"], rel=1e-5)
    allpass = -2 * math.degrees(math.atan(2 * math.pi * shift["f0"] * ALLPASS_RC))
    assert allpass == pytest.approx(ALLPASS_DEG, abs=0.05)
    assert shift["phase"] - plain["phase"] == pytest.approx(allpass, abs=0.05)

    # zero crossing of the shifted phase, from the sweep and in closed form
    rows = spice.read_wrdata(tmp_path / "run" / "phase.dat", ["frequency", "phase_shift"])
    frequency, phase = rows[:, 0], rows[:, 1]
    band = np.flatnonzero((frequency > 500) & (frequency < 2e3))
    step = next(i for i in band if phase[i] > 0 >= phase[i + 1])
    crossing = 10 ** np.interp(0, [phase[i] for i in (step + 1, step)],
                               [math.log10(frequency[i]) for i in (step + 1, step)])
    tangent = 2 * math.pi * 1e3 * ALLPASS_RC
    ratio = brentq(lambda x: math.atan(2 * (1 / x - x)) - 2 * math.atan(x * tangent), 0.5, 1.0)
    assert crossing == pytest.approx(1e3 * ratio, rel=F0_TOLERANCE)
    assert 0.02 < 1 - crossing / shift["f0"] < 0.1


def test_phase_is_in_degrees_under_either_units_setting(tmp_path):
    text = simulate(tmp_path, "allpass", ["set units=degrees", sweep(), *read("v(bp_shift)", "shift")])
    assert result(text, "shift")["phase"] == pytest.approx(ALLPASS_DEG, abs=0.05)


# edges outside the sweep

@pytest.mark.parametrize("case, tag, start, f0, q, gain", [
    ("pair", "1k", 800, 1e3, 2, 2),
    ("outside", "900k", 50e3, 900e3, 2, 1),
])
def test_one_edge_outside_the_sweep(tmp_path, case, tag, start, f0, q, gain):
    low, high = edges(f0, q)
    assert (low < start) != (high > 1e6)

    values = result(simulate(tmp_path, case, [sweep(f"{start:g}"), *read(f"v(bp_{tag})", tag)]), tag)
    assert values["no_code"] == 1
    assert values["f0"] == values["fpeak"]
    assert near_sweep_point(values["fpeak"], f0)
    expected_gain = 20 * math.log10(abs(response(values["f0"], f0, q, gain)))
    assert values["gain"] == pytest.approx(expected_gain, abs=GAIN_TOLERANCE_DB)

    # the missing edge follows from f_low*f_high = f0^2 at the peak frequency
    found = high if low < start else low
    other = values["fpeak"] ** 2 / found
    assert values["q"] == pytest.approx(values["fpeak"] / abs(found - other), rel=Q_TOLERANCE)
    assert values["q"] == pytest.approx(q, rel=ONE_EDGE_Q_TOLERANCE)


def test_both_edges_outside_the_sweep(tmp_path):
    f0 = 200e3
    low, high = edges(f0, 0.1)
    assert low < 50e3 and high > 1e6

    text = simulate(tmp_path, "outside", [sweep("50k"), *read("v(bp_wide)", "wide")])
    values = result(text, "wide")
    assert values["no_code"] == 1
    assert values["q"] is None
    assert values["f0"] == values["fpeak"]
    assert near_sweep_point(values["fpeak"], f0)
    assert values["gain"] == pytest.approx(0, abs=GAIN_TOLERANCE_DB)


# failed readings

def test_missing_output_node_fails_the_run(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        simulate(tmp_path, "pair", [sweep(), *read("v(nowhere)", "1k")])
    text = (tmp_path / "run" / "run.out").read_text()
    assert re.search(r"(?im)^\s*error\b", text)
    with pytest.raises(OutputError):
        figures(text, ["f0_1k_hz"])
    assert not printed(text, "q_1k")


def test_failed_reading_leaves_no_figures_of_an_earlier_one(tmp_path):
    lines = [sweep(), *read("v(bp_1k)", "t"), "echo second reading", *read("v(nowhere)", "t")]
    with pytest.raises(AssertionError, match="ngspice failed"):
        simulate(tmp_path, "pair", lines)
    text = (tmp_path / "run" / "run.out").read_text()
    first, second = text.split("second reading")
    check_closed_form(result(first, "t"), 1e3, 2, 2)
    for name in ("f0_t_hz", "q_t", "gain_t_db", "phase_t_deg", "fpeak_t_hz", "no_code_t"):
        assert not printed(second, name)


def test_dead_output_is_flagged(tmp_path):
    text = simulate(tmp_path, "dead", [sweep(), *read("v(bp_dead)", "dead")])
    values = result(text, "dead")
    assert values["no_code"] == 1
    assert values["q"] is None
    assert values["gain"] < -300


# several readings in one deck

def test_two_tags_in_one_deck(tmp_path):
    text = simulate(tmp_path, "pair", [sweep(), *read("v(bp_1k)", "1k"), *read("v(bp_8k)", "8k")])
    check_closed_form(result(text, "1k"), 1e3, 2, 2)
    check_closed_form(result(text, "8k"), 8e3, 5, 0.5)


def test_same_tag_twice_in_one_plot(tmp_path):
    lines = [sweep(), *read("v(bp_1k)", "t"), "echo second reading", *read("v(bp_8k)", "t")]
    first, second = simulate(tmp_path, "pair", lines).split("second reading")
    check_closed_form(result(first, "t"), 1e3, 2, 2)
    check_closed_form(result(second, "t"), 8e3, 5, 0.5)


def test_same_tag_before_and_after_a_change(tmp_path):
    # both integrator capacitors doubled: f0 halves, Q and gain stay
    lines = [sweep(), *read("v(bp_1k)", "t"), "echo second reading",
             "alter c.x1k.c1 2n", "alter c.x1k.c2 2n", sweep(), *read("v(bp_1k)", "t")]
    first, second = simulate(tmp_path, "pair", lines).split("second reading")
    check_closed_form(result(first, "t"), 1e3, 2, 2)
    check_closed_form(result(second, "t"), 500, 2, 2)


def test_same_tag_drops_q_when_the_second_reading_has_none(tmp_path):
    lines = [sweep(), *read("v(bp_1k)", "t"), "echo second reading", *read("v(bp_dead)", "t")]
    first, second = simulate(tmp_path, "dead", lines).split("second reading")
    check_closed_form(result(first, "t"), 1e3, 2, 2)
    values = result(second, "t")
    assert values["no_code"] == 1
    assert values["q"] is None


# two peaks

@pytest.mark.parametrize("case, gains", [("peaks_first", (4, 2)), ("peaks_second", (2, 4))])
def test_taller_of_two_peaks_is_read(tmp_path, case, gains):
    values = result(simulate(tmp_path, case, [sweep(), *read("v(sum)", "sum")]), "sum")

    frequency = np.logspace(1, 6, 500001)
    magnitude = np.abs(response(frequency, 1e3, 5, gains[0]) + response(frequency, 10e3, 5, gains[1]))
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    low = frequency[np.flatnonzero(magnitude[:peak] < level)[-1]]
    high = frequency[peak + np.flatnonzero(magnitude[peak:] < level)[0]]
    taller = 1e3 if gains[0] > gains[1] else 10e3

    assert frequency[peak] == pytest.approx(taller, rel=0.01)
    assert values["no_code"] == 0
    assert near_sweep_point(values["fpeak"], frequency[peak])
    assert values["f0"] == pytest.approx(math.sqrt(low * high), rel=F0_TOLERANCE)
    assert values["q"] == pytest.approx(math.sqrt(low * high) / (high - low), rel=Q_TOLERANCE)
    assert values["gain"] == pytest.approx(20 * math.log10(magnitude[peak]), abs=GAIN_TOLERANCE_DB)
