import csv
import pathlib
import re

import numpy as np
import pytest

from conftest import netlist
from voutrim import cli, spice, tanh
from voutrim.characterise import CharacteriseError
from voutrim.model import thermal_voltage
from voutrim.tanh import TanhError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tanh"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
VT = thermal_voltage(27)
ITAIL = 4.51e-9
N_CHAR = 1.43505
TT = {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 27.0, "kit": "sky130"}
TAIL = "m.xdut.xmtail.msky130_fd_pr__nfet_01v8"


def arguments(tmp_path, *extra, char=CASES / "summary.csv"):
    return ["study", "tanh", "--limits", str(LIMITS), "--char", str(char), "--netlist", str(netlist("ota").parent),
            "--output", str(tmp_path / "study" / "tanh"), *extra]


# fit of the synthetic curves

def test_fit_recovers_n_of_the_law():
    vid, iout = tanh.read_curve(CASES / "law.dat")
    found = tanh.fit(vid, iout, ITAIL, VT)
    assert len(vid) == 41
    assert found["n"] == pytest.approx(1.45, rel=0.01)
    assert abs(found["offset"]) < 1e-4 * ITAIL
    assert np.max(np.abs(found["residual_pct"])) < 1e-3


def test_fit_recovers_n_and_offset():
    vid, iout = tanh.read_curve(CASES / "shifted.dat")
    found = tanh.fit(vid, iout, ITAIL, VT)
    assert found["n"] == pytest.approx(1.40, rel=0.01)
    assert found["offset"] == pytest.approx(-0.01 * ITAIL, rel=0.01)
    assert found["offset_pct"] == pytest.approx(-1.0, rel=0.01)


def test_fit_of_swapped_inputs_fails():
    vid, iout = tanh.read_curve(CASES / "law.dat")
    with pytest.raises(TanhError, match="inputs may be swapped"):
        tanh.fit(vid, -iout, ITAIL, VT)


def test_fit_of_a_flat_curve_fails():
    vid, _ = tanh.read_curve(CASES / "law.dat")
    with pytest.raises(TanhError, match="does not rise"):
        tanh.fit(vid, np.zeros_like(vid), ITAIL, VT)


def test_fit_of_a_linear_curve_runs_to_its_bounds():
    vid, _ = tanh.read_curve(CASES / "law.dat")
    with pytest.raises(TanhError, match="bounds"):
        tanh.fit(vid, 1e-3 * ITAIL * vid, ITAIL, VT)


def test_fit_with_no_tail_current_fails():
    vid, iout = tanh.read_curve(CASES / "law.dat")
    with pytest.raises(TanhError, match="must both be positive"):
        tanh.fit(vid, iout, 0.0, VT)


# curve files

@pytest.mark.parametrize("name, error, message", [
    ("empty.dat", spice.SpiceError, "is empty"),
    ("header_only.dat", TanhError, "0 points"),
    ("non_number.dat", spice.SpiceError, "line 5: -nan is not a number"),
    ("missing_column.dat", spice.SpiceError, "line 7: 1 columns, not 2"),
    ("summary.csv", spice.SpiceError, "line 1: not the header v-sweep i\\(vhold\\)"),
    ("absent.dat", spice.SpiceError, "ngspice wrote no file"),
])
def test_bad_curve(name, error, message):
    with pytest.raises(error, match=message):
        tanh.read_curve(CASES / name)


def test_curve_off_the_sweep_grid():
    vid, _ = tanh.read_curve(CASES / "law.dat")
    with pytest.raises(TanhError, match="41 points, not the 401"):
        tanh.check_grid("law.dat", vid, tanh.grid(*tanh.SWEEP))


# largest residual

@pytest.mark.parametrize("residual, expected", [
    ([-3.0, 1.0, 2.0], (-3.0, -0.1)),
    ([2.0, 1.0, -3.0], (-3.0, 0.1)),
    ([0.5, -0.1, 0.2], (0.5, -0.1)),
    ([0.2, -0.1, 0.5], (0.5, 0.1)),
])
def test_largest_residual_first_and_last(residual, expected):
    assert tanh.largest([-0.1, 0.0, 0.1], residual) == expected


def test_largest_of_no_residuals_fails():
    with pytest.raises(TanhError, match="non-zero length"):
        tanh.largest([], [])


# agreement with the characterised n

@pytest.mark.parametrize("factor, difference, passes", [
    (1.099, 9.9, True),
    (1.101, 10.1, False),
    (0.901, -9.9, True),
    (0.899, -10.1, False),
])
def test_n_agreement_limit(factor, difference, passes):
    found = tanh.n_difference(N_CHAR * factor, N_CHAR)
    assert found == pytest.approx(difference)
    assert tanh.agrees(found) is passes


def test_characterised_n_of_the_tt_row():
    assert tanh.characterised_n(CASES / "summary.csv", TT) == pytest.approx(N_CHAR)


@pytest.mark.parametrize("name, error, message", [
    ("absent.csv", CharacteriseError, "no file"),
    ("summary_garbled.csv", CharacteriseError, "line 2: n '1.4x5' is not a number"),
    ("summary_no_input.csv", TanhError, "no input row at corner tt"),
    ("summary_wrong_temp.csv", TanhError, "characterised at 85 °C, not at 27 °C"),
])
def test_bad_characterisation(name, error, message):
    with pytest.raises(error, match=message):
        tanh.characterised_n(CASES / name, TT)


# netlist

def test_tail_device_of_the_built_netlist():
    assert tanh.tail_device(netlist("ota").read_text()) == TAIL


def test_netlist_without_a_tail():
    text = netlist("ota").read_text().replace("XMTAIL TAIL VBN", "XMTAIL TAIL VCN")
    with pytest.raises(TanhError, match="0 devices fit the tail"):
        tanh.tail_device(text)


def test_netlist_with_two_tails():
    text = netlist("ota").read_text().replace(".ends", "XMTWO VSS VBN TAIL VSS sky130_fd_pr__nfet_01v8\n.ends")
    with pytest.raises(TanhError, match="2 devices fit the tail"):
        tanh.tail_device(text)


def test_netlist_without_the_ota():
    with pytest.raises(spice.SpiceError, match="no subcircuit ota"):
        tanh.tail_device(netlist("bias").read_text())


# printed tail currents

GOOD = "itail_300 = 1.3653822955e-09\nitail_1k = 4.51e-09\nitail_8k = 3.5485271271e-08\n"


def test_tail_currents_read():
    assert tanh.tail_currents(GOOD) == {"300": 1.3653822955e-09, "1k": 4.51e-09, "8k": 3.5485271271e-08}


@pytest.mark.parametrize("text, error, message", [
    (GOOD.replace("4.51e-09", "nan"), spice.SpiceError, "itail_1k = nan, which is not a number"),
    (GOOD.replace("itail_8k = 3.5485271271e-08\n", ""), spice.SpiceError, "printed no itail_8k"),
    (GOOD.replace("1.3653822955e-09", "-1.2e-14"), TanhError, "carries -1.2e-14 A at the 300 Hz"),
])
def test_bad_tail_currents(text, error, message):
    with pytest.raises(error, match=message):
        tanh.tail_currents(text)


# whole command without ngspice

def fake_ngspice(monkeypatch, n=1.45, spoil=None, currents=GOOD):
    decks = []

    def run(deck, folder, name="run"):
        decks.append(deck)
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        vid = tanh.grid(*tanh.SWEEP)
        for setting, itail in tanh.tail_currents(GOOD).items():
            iout = itail * np.tanh(vid / (2 * n * VT))
            lines = [" v-sweep           i(vhold)"] + [f"{v: .10e} {i: .10e}" for v, i in zip(vid, iout)]
            if spoil and setting == "8k":
                lines = spoil(lines)
            (folder / tanh.data_name(setting)).write_text("\n".join(lines) + "\n")
        return currents

    monkeypatch.setattr(spice, "run", run)
    return decks


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_whole_run_installs_the_output(tmp_path, monkeypatch, capsys):
    decks = fake_ngspice(monkeypatch)
    assert cli.main(arguments(tmp_path)) == 0
    output = tmp_path / "study" / "tanh"
    assert {"tanh.csv", "fit.csv", "tanh.png"} <= {path.name for path in output.iterdir()}
    assert [path.name for path in (tmp_path / "study").iterdir()] == ["tanh"]

    fits = rows(output / "fit.csv")
    assert [row["setting"] for row in fits] == ["300", "1k", "8k"]
    for row in fits:
        assert float(row["n_fit"]) == pytest.approx(1.45, rel=1e-3)
        assert abs(float(row["offset_pct"])) < 1e-3
        assert float(row["n_difference_pct"]) == pytest.approx(100 * (1.45 / N_CHAR - 1), abs=0.1)
    assert len(rows(output / "tanh.csv")) == 3 * 401

    deck = decks[0]
    assert deck.count("alter idac dc=") == 3
    assert f"@{TAIL}[id]" in deck
    assert "einp INP CM VID VSS 0.5" in deck and "einn INN CM VID VSS -0.5" in deck
    assert "vhold OUT VSS 0.7" in deck and ".option gmin=1e-15" in deck
    assert "8 kHz: Itail 35.49 nA, n 1.4500" in capsys.readouterr().out


def test_n_far_from_the_input_fails_with_the_figures(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, n=N_CHAR * 1.12)
    assert cli.main(arguments(tmp_path)) == 1
    error = capsys.readouterr().err
    assert error.startswith("voutrim study tanh: fitted n lies more than 10 %")
    assert "8 kHz (n 1.6073, +12.00 %)" in error
    assert (tmp_path / "study" / "tanh" / "fit.csv").is_file()


@pytest.mark.parametrize("spoil, currents, message", [
    (lambda lines: lines[:100] + [lines[100].replace("e-0", "x-0", 1)] + lines[101:], GOOD, "line 101: .* is not a number"),
    (lambda lines: lines[:-1], GOOD, "400 points, not the 401"),
    (None, GOOD.replace("4.51e-09", "-nan"), "itail_1k = -nan, which is not a number"),
    (None, GOOD.replace("itail_300 = 1.3653822955e-09\n", ""), "printed no itail_300"),
])
def test_bad_ngspice_output_leaves_no_output(tmp_path, monkeypatch, capsys, spoil, currents, message):
    fake_ngspice(monkeypatch, spoil=spoil, currents=currents)
    assert cli.main(arguments(tmp_path)) == 1
    error = capsys.readouterr().err
    assert error.startswith("voutrim study tanh:")
    assert re.search(message, error)
    assert list((tmp_path / "study").iterdir()) == []


@pytest.mark.parametrize("extra, char, message", [
    ((), CASES / "absent.csv", "no file"),
    ((), CASES / "summary_garbled.csv", "is not a number"),
    ((), CASES / "summary_no_input.csv", "no input row at corner tt"),
    (("--kit", "nokit"), CASES / "summary.csv", "kit 'nokit' is not one of sky130"),
    (("--netlist", str(CASES / "absent")), CASES / "summary.csv", "no netlist"),
])
def test_bad_inputs_leave_no_output(tmp_path, monkeypatch, capsys, extra, char, message):
    decks = fake_ngspice(monkeypatch)
    assert cli.main(arguments(tmp_path, *extra, char=char)) == 1
    error = capsys.readouterr().err
    assert error.startswith("voutrim study tanh:") and message in error
    assert not (tmp_path / "study").exists()
    assert decks == []


def test_failed_run_keeps_the_last_whole_output(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch)
    assert cli.main(arguments(tmp_path)) == 0
    before = (tmp_path / "study" / "tanh" / "fit.csv").read_text()
    fake_ngspice(monkeypatch, currents=GOOD.replace("4.51e-09", "nan"))
    assert cli.main(arguments(tmp_path)) == 1
    assert (tmp_path / "study" / "tanh" / "fit.csv").read_text() == before
    assert [path.name for path in (tmp_path / "study").iterdir()] == ["tanh"]
