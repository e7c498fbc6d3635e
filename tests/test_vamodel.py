import math
import re
import runpy
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from voutrim import filterbench, spice, vamodel
from voutrim.vamodel import ModelError

CASES = ROOT / "tests" / "cases" / "vamodel"
KNOWN = runpy.run_path(str(CASES / "make_responses.py"))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def known_conditions(q_code):
    parameters = KNOWN["PARAMETERS"]
    return vamodel.Conditions(KNOWN["IREF"], KNOWN["F0_CODE"], q_code, KNOWN["TEMP"], parameters["n"],
                              parameters["c1"], parameters["c2"])


def band_pass(frequency, f0, q):
    s = 1j * np.asarray(frequency) / f0
    return (s / q) / (1 + s / q + s * s)


# fit against the compiled model

def test_fit_recovers_the_known_parameters():
    parameters = KNOWN["PARAMETERS"]
    gain, cm, _, _ = vamodel.fit(*vamodel.read_response(CASES / "q0.csv"), known_conditions(0))
    qgain, _ = vamodel.fit_step(*vamodel.read_response(CASES / "q15.csv"), known_conditions(15), gain, cm)
    assert gain == pytest.approx(parameters["gain"], rel=0.01)
    assert cm == pytest.approx(parameters["cm"], rel=0.01)
    assert qgain == pytest.approx(parameters["qgain"], rel=0.01)


# response against the hand calculation

def test_response_unloaded_without_mirror_poles():
    conditions = vamodel.Conditions(3.61e-9, 39, 0, 27.0, load_c=0, load_r=math.inf)
    thermal = BOLTZMANN * 300.15 / CHARGE
    tail = 1.05 * 3.61e-9 * 39 / 32

    # GmB of two units and GmC of four, Itail / (2 n VT) each; Q = sqrt(GmB GmC C1 C2) / (C2 GmD)
    unit = tail / (2 * conditions.n * thermal)
    f0 = math.sqrt(2 * unit * 4 * unit / (conditions.c1 * conditions.c2)) / (2 * math.pi)
    q = math.sqrt(2 * unit * 4 * unit * conditions.c1 * conditions.c2) / (conditions.c2 * unit)
    assert conditions.c2 == pytest.approx(2 * conditions.c1) and q == pytest.approx(2)

    frequency = np.logspace(math.log10(f0 / 3), math.log10(f0 * 3), 10001)
    read_f0, read_q, gain_db = vamodel.reading(frequency, vamodel.response(frequency, conditions, 1.05, 0.0))
    assert read_f0 == pytest.approx(f0, rel=0.005)
    assert read_q == pytest.approx(q, rel=0.005)
    assert 10 ** (gain_db / 20) == pytest.approx(1, rel=0.005)


def test_response_follows_c2_alone():
    # C2 doubled again halves GmB GmC / (C1 C2) and Q, which is sqrt(C1 / C2) at fixed Gm
    frequency = np.logspace(2, 4, 4001)
    base = vamodel.Conditions(3.61e-9, 39, 0, 27.0, load_c=0, load_r=math.inf)
    wide = vamodel.Conditions(3.61e-9, 39, 0, 27.0, c2=2 * base.c2, load_c=0, load_r=math.inf)
    f0, q, _ = vamodel.reading(frequency, vamodel.response(frequency, base, 1.05, 0.0))
    wide_f0, wide_q, _ = vamodel.reading(frequency, vamodel.response(frequency, wide, 1.05, 0.0))
    assert wide_f0 == pytest.approx(f0 / math.sqrt(2), rel=0.005)
    assert wide_q == pytest.approx(q / math.sqrt(2), rel=0.005)


# reading

def test_reading_of_an_exact_band_pass():
    frequency = np.logspace(2, 4, 2001)
    f0, q, gain_db = vamodel.reading(frequency, band_pass(frequency, 1234.0, 3.3))
    assert f0 == pytest.approx(1234.0, rel=1e-4)
    assert q == pytest.approx(3.3, rel=1e-3)
    assert gain_db == pytest.approx(0, abs=1e-3)


def broken(case):
    frequency = np.logspace(2, 4, 201)
    h = band_pass(frequency, 1000.0, 2.0)
    if case == "one_side":
        return frequency[frequency > 900], h[frequency > 900]
    if case == "flat":
        return frequency, np.ones_like(h)
    if case == "falling":
        return frequency[::-1], h
    h[50] = np.nan
    return frequency, h


@pytest.mark.parametrize("case", ["one_side", "flat", "falling", "not_finite"])
def test_reading_refuses(case):
    with pytest.raises(ModelError):
        vamodel.reading(*broken(case))


# limits of the fit

@pytest.mark.parametrize("q", [1.8, 1.98])
def test_fit_below_the_q_of_no_mirror_pole(q):
    frequency = np.logspace(2, 4, 401)
    with pytest.raises(ModelError, match="no code gain and Cm"):
        vamodel.fit(frequency, band_pass(frequency, 1000.0, q), known_conditions(0))


def test_fit_just_above_the_q_of_no_mirror_pole():
    frequency = np.logspace(2, 4, 401)
    _, cm, f0, q = vamodel.fit(frequency, band_pass(frequency, 1000.0, 2.05), known_conditions(0))
    assert 0 <= cm < 0.2e-12
    assert f0 == pytest.approx(1000.0, rel=1e-3) and q == pytest.approx(2.05, rel=1e-3)


# gain 1 reads about 1 kHz here, and the code gain is kept from 1/e to e
@pytest.mark.parametrize("f0", [360.0, 2800.0])
def test_fit_outside_the_gain_range(f0):
    frequency = np.logspace(2, 4.5, 501)
    with pytest.raises(ModelError):
        vamodel.fit(frequency, band_pass(frequency, f0, 2.5), known_conditions(0))


def test_fit_refuses_a_q_code_above_0():
    frequency, h = vamodel.read_response(CASES / "q15.csv")
    with pytest.raises(ModelError, match="Q code 0"):
        vamodel.fit(frequency, h, known_conditions(15))


@pytest.mark.parametrize("qgain, inside", [(0.198, False), (0.202, True), (1.98, True), (2.02, False)])
def test_fit_step_at_the_ends_of_its_range(qgain, inside):
    frequency = np.logspace(2, 4, 401)
    conditions = known_conditions(15)
    h = vamodel.response(frequency, conditions, 1.05, 0.7e-12, qgain)
    if inside:
        assert vamodel.fit_step(frequency, h, conditions, 1.05, 0.7e-12)[0] == pytest.approx(qgain, rel=1e-6)
    else:
        with pytest.raises(ModelError, match="no Q step gain"):
            vamodel.fit_step(frequency, h, conditions, 1.05, 0.7e-12)


def test_fit_step_refuses_q_code_0():
    frequency, h = vamodel.read_response(CASES / "q0.csv")
    with pytest.raises(ModelError):
        vamodel.fit_step(frequency, h, known_conditions(0), 1.05, 0.7e-12)


# response files

def test_response_round_trip(tmp_path):
    frequency = np.logspace(2, 4, 21)
    h = band_pass(frequency, 1000.0, 2.0)
    vamodel.write_response(tmp_path / "h.csv", frequency, h, "ideal band-pass")
    read_frequency, read_h = vamodel.read_response(tmp_path / "h.csv")
    assert np.allclose(read_frequency, frequency, rtol=1e-11) and np.allclose(read_h, h, rtol=1e-11)


@pytest.mark.parametrize("case", ["absent", "garbled", "empty_header", "two_points"])
def test_bad_response_file(case, tmp_path):
    path = CASES / f"{case}.csv"
    if case == "two_points":
        path = tmp_path / "two_points.csv"
        vamodel.write_response(path, [100.0, 200.0], [1 + 0j, 1 + 0j], "two points")
    with pytest.raises(ModelError):
        vamodel.read_response(path)


# fitted parameters

def test_committed_fit():
    rows = vamodel.read_fit()
    assert len(rows) == 18
    assert {setting for _, setting in rows} == {"1k", "8k"}
    assert len({corner for corner, _ in rows}) == 9


def edited(tmp_path, change):
    lines = vamodel.FIT.read_text().splitlines()
    path = tmp_path / "bpf_fit.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def field(lines, column, value):
    # the tt row at 1k, the first after the comment and the header
    fields = lines[2].split(",")
    fields[vamodel.COLUMNS.index(column)] = value
    return lines[:2] + [",".join(fields)] + lines[3:]


BROKEN_FITS = {
    "missing_column": lambda lines: [line.rsplit(",", 1)[0] for line in lines],
    "unparsed_number": lambda lines: field(lines, "gain", "0.97x4933"),
    "duplicate_row": lambda lines: lines + [lines[2]],
    "negative_cm": lambda lines: field(lines, "cm", "-5.47824e-13"),
    "zero_gain": lambda lines: field(lines, "gain", "0"),
}


@pytest.mark.parametrize("case", BROKEN_FITS)
def test_bad_fit_file(case, tmp_path):
    with pytest.raises(ModelError):
        vamodel.read_fit(edited(tmp_path, BROKEN_FITS[case]))


def test_absent_corner():
    with pytest.raises(ModelError, match="nocorner"):
        vamodel.fitted(vamodel.read_fit(), "nocorner", "1k")


def test_fit_round_trip(tmp_path):
    row = {"corner": "tt", "setting": "1k", "f0_code": 39, "n": 1.356, "c": 20e-12, "cm": 0.7e-12, "gain": 1.05,
           "qgain": 0.85, "f0_hz": 1048.4, "q": 2.7338, "q_top": 1.3019}
    vamodel.write_fit(tmp_path / "fit.csv", [row], "pytest")
    assert vamodel.fitted(vamodel.read_fit(tmp_path / "fit.csv"), "tt", "1k") == row


# netlist and loading

def test_loaded_needs_the_osdi_file(tmp_path):
    deck = "title\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(ModelError, match="make model"):
        vamodel.loaded(deck, tmp_path / "bpf.osdi")
    assert vamodel.loaded(deck).splitlines()[2] == f"pre_osdi {vamodel.OSDI}"


def test_model_parameters_of_a_fitted_row():
    row = vamodel.fitted(vamodel.read_fit(), "tt", "1k")
    found = vamodel.model_parameters(row)
    assert found["c1"] == row["c"] and found["c2"] == pytest.approx(2 * row["c"])
    assert {key: found[key] for key in ("n", "cm", "gain", "qgain")} == {key: row[key] for key in ("n", "cm", "gain", "qgain")}


def test_c2_ratio_against_the_sizes():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        count = tomllib.load(handle)["bpf"]["capacitor"]["count"]
    assert vamodel.C2_RATIO == count["C2"] / count["C1"]


def test_netlist_carries_every_parameter():
    parameters = {"n": 1.4, "c1": 21e-12, "c2": 42e-12, "cm": 0.65e-12, "gain": 0.97, "qgain": 0.91}
    text = vamodel.netlist(parameters)
    card = re.search(r"(?m)^\.model bpf_model bpf_va (.*)$", text)[1]
    assert {key: float(value) for key, value in (item.split("=") for item in card.split())} == parameters

    # the ports in the order of the Verilog-A module
    module = re.search(r"module bpf_va\(([^)]*)\)", vamodel.SOURCE.read_text())[1]
    assert vamodel.PORTS.split() == [port.strip() for port in module.split(",")]
    assert f".subckt bpf {vamodel.PORTS}" in text


# supply current of the compiled model

def test_model_supply_against_hand_sum(tmp_path):
    # a, two b and four c units at twice the tail, d and dampbias at twice the damping tail,
    # the units' bias at four tails, and IREF from its own source
    f0_code, q_code, iref = 40, 8, 7.22e-9
    model_netlist = tmp_path / "model.spice"
    model_netlist.write_text(vamodel.netlist(dict(KNOWN["PARAMETERS"], gain=1.0, qgain=1.0)))
    lines = filterbench.header("bpf_va supply current", f'"{model_netlist}"')
    place = lines.index(filterbench.MODELS)
    lines[place:place + 1] = [".temp 27"]
    lines += ["vin VIN VCM dc 0", ""] + filterbench.filter_lines("2k", f"{iref:g}", "VIN", f0_code, q_code)
    lines += ["", ".control", "op", "let idd_2k = -i(vdd)", "print idd_2k", ".endc", ".end"]
    output = spice.run(vamodel.loaded("\n".join(lines) + "\n"), tmp_path, "idd")
    tail = iref * f0_code / 32
    damping = tail * (16 + q_code) / 16
    hand = 7 * 2 * tail + 2 * damping + 4 * tail + 2 * damping + iref
    assert spice.printed(output, ["idd_2k"])["idd_2k"] == pytest.approx(hand, rel=1e-3)
