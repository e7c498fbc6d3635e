import math
import pathlib
import shutil

import numpy as np
import pytest

from voutrim import characterise, cli, spice
from voutrim.characterise import CharacteriseError, Device

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
SIZES = ROOT / "cells" / "sizes.toml"
CASES = ROOT / "tests" / "cases" / "char"
OPERATING = ROOT / "tests" / "cases" / "characterise"
HAND = OPERATING / "hand.sizes.toml"
FIXTURE = ROOT / "tests" / "cases" / "size" / "operating.csv"
INPUT = Device("input", "nfet", 10.0, 2.0, ("input",))


def columns(rows, *names):
    return [np.array([row[name] for row in rows]) for name in names]


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# size table

def test_devices_of_the_ota_cell():
    found = characterise.devices(SIZES)
    names = {device.name: device for device in found}
    assert sum(device.type == "nfet" for device in found) == 4
    assert sum(device.type == "pfet" for device in found) == 2
    assert len({(device.type, device.w, device.l) for device in found}) == len(found)
    assert names["input"].type == "nfet"
    assert any(set(device.groups) == {"load", "pmirror"} for device in found)


def test_same_size_of_both_types_stays_apart():
    cascodes = [device for device in characterise.devices(HAND) if device.w == 4 and device.l == 1]
    assert sorted(device.type for device in cascodes) == ["nfet", "pfet"]


# hand values

def test_n_of_the_committed_sweep_against_two_points():
    rows = characterise.read_sweeps(CASES / "tt.csv")
    vgs, ids, vth = columns(rows, "vgs", "id", "vth")
    found = characterise.analyse(vgs, ids, vth, 27, INPUT)

    # VT = kT/q at 300.15 K, points at VGS 0.15 V and 0.20 V of the file
    id_low, id_high = 3.865783647e-11, 1.479248106e-10
    assert ids[0] == id_low and ids[10] == id_high
    hand = (0.20 - 0.15) / (0.025865 * math.log(id_high / id_low))
    assert found["n"] == pytest.approx(hand, rel=0.02)

    summary = characterise.read_summary(CASES / "summary.csv")
    assert found["n"] == pytest.approx(summary[0]["n"], rel=1e-5)
    assert found["i_do"] == pytest.approx(summary[0]["i_do"], rel=1e-5)


def test_i_do_of_equation_1_at_the_point_of_n():
    rows = characterise.read_sweeps(CASES / "tt.csv")
    vgs, ids, vth = columns(rows, "vgs", "id", "vth")
    found = characterise.analyse(vgs, ids, vth, 27, INPUT)
    vt = 0.025865
    expected = found["id_at_n"] / math.exp((found["vgs_at_n"] - 0.54873585) / (found["n"] * vt))
    assert found["i_do"] == pytest.approx(expected, rel=1e-3)
    assert found["i_do_per_square"] == pytest.approx(found["i_do"] / 5)


def test_gm_id_against_ngspice_gm(tmp_path):
    output = tmp_path / "char"
    characterise.characterise(LIMITS, HAND, output, ["tt"], 1, None, ["input"], (0.15, 0.40, 0.005),
                              report=lambda line: None)
    assert files_under(output) == [
        "gm_id_input.png", "operating.csv", "runs/tt/.spiceinit", "runs/tt/char.out", "runs/tt/char.sp",
        "runs/tt/sweep.dat", "summary.csv", "tt.csv",
    ]

    rows = characterise.read_sweeps(output / "tt.csv")
    point = next(row for row in rows if math.isclose(row["vgs"], 0.25))
    assert point["gm_id"] == pytest.approx(point["gm_ngspice"] / point["id"], rel=0.02)

    # the committed sweeps still come out of the kit
    committed = characterise.read_sweeps(CASES / "tt.csv")
    assert len(committed) == 31 and len(rows) == 51
    for fresh, stored in zip(rows, committed):
        assert fresh["vgs"] == pytest.approx(stored["vgs"])
        assert fresh["id"] == pytest.approx(stored["id"], rel=1e-6)
    fresh = characterise.read_operating(output / "operating.csv")
    stored = characterise.read_operating(OPERATING / "operating.csv")
    assert [row["setting"] for row in fresh] == [row["setting"] for row in stored]
    for row, expected in zip(fresh, stored):
        for column in ("id_na", "vgs", "n", "gm_id"):
            assert row[column] == pytest.approx(expected[column], rel=1e-5)


# picks in both orders

def stepped_sweep(factors, vt, step=0.005, points=20):
    vgs = [0.0]
    ids = [1e-12]
    for factor in factors:
        for _ in range(points):
            vgs.append(round(vgs[-1] + step, 9))
            ids.append(ids[-1] * math.exp(step / (factor * vt)))
    return np.array(vgs), np.array(ids)


@pytest.mark.parametrize("profile, index", [([1.5, 1.3, 1.4], 1), ([1.4, 1.3, 1.5], 1), ([1.3, 1.6], 0),
                                            ([1.6, 1.3], 1)])
def test_steepest_is_the_least_factor(profile, index):
    assert characterise.steepest(np.array(profile)) == index


@pytest.mark.parametrize("factors", [(1.3, 1.6), (1.6, 1.3)])
def test_n_and_its_point_in_both_orders(factors):
    vt = 0.025865
    vgs, ids = stepped_sweep(factors, vt)
    vth = np.full_like(vgs, 0.5)
    found = characterise.analyse(vgs, ids, vth, 27, INPUT)
    assert found["n"] == pytest.approx(1.3, rel=1e-3)
    steep = (0.0, 0.1) if factors[0] == 1.3 else (0.1, 0.2)
    assert steep[0] < found["vgs_at_n"] < steep[1]
    assert steep[0] <= found["weak"][0] < found["weak"][1] <= steep[1]
    assert found["i_do_spread"] == pytest.approx(0, abs=0.1)
    assert found["gm_id_peak"] == pytest.approx(1 / (1.3 * vt), rel=1e-3)


@pytest.mark.parametrize("values", [[1.0, 1.1, 1.05], [1.05, 1.1, 1.0]])
def test_spread_in_both_orders(values):
    assert characterise.spread(np.array(values)) == pytest.approx(10.0)


@pytest.mark.parametrize("inside, at, run", [
    ([False, True, True, True, False, True], 2, (1, 3)),
    ([True, False, True, True, True, False], 3, (2, 4)),
])
def test_weak_run_around_the_point_of_n(inside, at, run):
    vt = 0.025
    gm_id = np.array([1 / (1.3 * vt) if flag else 1 / (1.6 * vt) for flag in inside])
    assert characterise.weak_run(gm_id, 1.3, vt, at) == run


# operating points

@pytest.mark.parametrize("group, share", [("input", 1 / 8), ("tail", 1), ("load", 1 / 2), ("pmirror", 1 / 2),
                                          ("pcascode", 1 / 2), ("nmirror", 1 / 2), ("ncascode", 1 / 2)])
def test_current_of_each_role_at_the_1k_tail(group, share):
    device = next(device for device in characterise.devices(SIZES) if group in device.groups)
    fingers = characterise.input_fingers(SIZES)
    assert fingers == 4
    assert characterise.currents(device, 4.51e-9, fingers) == [pytest.approx(4.51e-9 * share)]


def test_input_finger_by_hand():
    assert characterise.currents(INPUT, characterise.TAILS["1k"], 4) == [pytest.approx(0.56375e-9)]


def test_one_size_in_two_roles_gives_both_currents():
    shared = Device("tail_nmirror", "nfet", 8.0, 8.0, ("tail", "nmirror"))
    assert characterise.currents(shared, 4.51e-9, 4) == [pytest.approx(2.255e-9), pytest.approx(4.51e-9)]


def test_size_table_without_fingers():
    with pytest.raises(CharacteriseError, match=r"\[ota\] input needs a whole number of fingers"):
        characterise.input_fingers(OPERATING / "no_fingers.sizes.toml")


def test_n_at_the_operating_current_by_hand():
    rows = characterise.read_sweeps(CASES / "tt.csv")
    vgs, ids, gm_id = columns(rows, "vgs", "id", "gm_id")
    vt = 0.025865
    found = characterise.operating_point(vgs, ids, gm_id, vt, 4.51e-9 / 8)

    # points at VGS 0.245 V and 0.255 V of the file, either side of 0.564 nA
    id_low, id_high = 4.92778701e-10, 6.43296095e-10
    assert ids[19] == id_low and ids[21] == id_high
    hand = (0.255 - 0.245) / (vt * math.log(id_high / id_low))
    assert found["n"] == pytest.approx(hand, rel=2e-3)
    assert found["n"] == pytest.approx(1.4505, abs=1e-3)

    # the steepest slope of the same sweep lies 0.8 % lower
    assert characterise.read_summary(CASES / "summary.csv")[0]["n"] < 0.995 * found["n"]

    assert 0.250 < found["vgs"] < 0.255
    assert found["gm_id"] == pytest.approx(1 / (found["n"] * vt), rel=1e-3)
    assert found["gm_id"] == pytest.approx(rows[20]["gm_ngspice"] / rows[20]["id"], rel=2e-3)


@pytest.mark.parametrize("current", [1e-12, 1e-8])
def test_current_outside_the_sweep(current):
    rows = characterise.read_sweeps(CASES / "tt.csv")
    vgs, ids, gm_id = columns(rows, "vgs", "id", "gm_id")
    with pytest.raises(CharacteriseError, match="outside the swept currents"):
        characterise.operating_point(vgs, ids, gm_id, 0.025865, current)


def test_operating_table_of_a_short_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run("input_tt.dat", OPERATING))
    status, output = command(tmp_path, *COVERING)
    assert status == 0, capsys.readouterr().err

    header = (output / "operating.csv").read_text().splitlines()[0]
    assert header == "corner,process,temp,device,type,w,l,setting,tail_na,id_na,vgs,n,gm_id"
    rows = characterise.read_operating(output / "operating.csv")
    assert [row["setting"] for row in rows] == ["300", "1k", "2k", "8k", "20k"]
    assert [row["tail_na"] for row in rows] == [1.35, 4.51, 9.02, 36.1, 90.2]
    assert all(row["id_na"] == pytest.approx(row["tail_na"] / 8) for row in rows)
    assert all((row["corner"], row["device"], row["temp"]) == ("tt", "input", 27) for row in rows)

    # n rises with current, from the steepest slope of the summary upwards
    summary = characterise.read_summary(output / "summary.csv")
    n = [row["n"] for row in rows]
    assert summary[0]["n"] < n[0] and n == sorted(n)
    assert (output / "operating.csv").read_text() == (OPERATING / "operating.csv").read_text()


def test_sweep_that_misses_an_operating_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run("good.dat"))
    status, _ = command(tmp_path, *SHORT)
    error = capsys.readouterr().err
    assert status == 1
    assert "tt input at the 300 setting: 1.6875e-10 A lies outside the swept currents" in error
    assert error.count("\n") == 1
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("source, message", [
    ("missing.csv", "no file .*missing.csv"),
    ("no_gm_id.csv", r"no_gm_id.csv line 1: not the header .* \(no gm_id\)"),
    ("unparsed_n.csv", "unparsed_n.csv line 3: n '1.45051x' is not a number"),
])
def test_garbled_operating_table(source, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_operating(OPERATING / source)


def test_fixture_of_the_size_command():
    rows = characterise.read_operating(FIXTURE)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    assert len(corners) == 9 and len(rows) == 9 * 6 * 5
    keys = {(row["corner"], row["device"], row["setting"]) for row in rows}
    assert len(keys) == len(rows)
    input_1k = next(row for row in rows if (row["corner"], row["device"], row["setting"]) == ("tt", "input", "1k"))
    assert input_1k["id_na"] == pytest.approx(4.51 / 8)
    assert input_1k["n"] == pytest.approx(1.4505, abs=1e-3)


# failures

def fake_run(source, cases=CASES):
    def run(deck, folder, name="run", timeout=None):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        if source:
            shutil.copy(cases / source, folder / characterise.DATA)
        return ""
    return run


def command(tmp_path, *extra, limits=LIMITS, sizes=HAND):
    output = tmp_path / "build" / "char"
    argv = ["characterise", "--limits", str(limits), "--sizes", str(sizes), "--output", str(output), "--jobs", "1"]
    return cli.main(argv + list(extra)), output


SHORT = ("--corner", "tt", "--device", "input", "--vgs", "0.15", "0.165", "0.005")
# reaches the input current of every setting at tt
COVERING = ("--corner", "tt", "--device", "input", "--vgs", "0.15", "0.4", "0.005")


def test_short_sweep_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run("input_tt.dat", OPERATING))
    status, output = command(tmp_path, *COVERING)
    assert status == 0, capsys.readouterr().err
    assert files_under(output) == ["gm_id_input.png", "operating.csv", "runs/tt/char.sp", "runs/tt/sweep.dat",
                                   "summary.csv", "tt.csv"]
    assert files_under(output.parent) == [f"char/{name}" for name in files_under(output)]


@pytest.mark.parametrize("source, message", [
    (None, "ngspice wrote no file"),
    ("unparsed_line.dat", "sweep.dat line 4: unparsed line 'Warning: singular matrix'"),
    ("short_row.dat", "sweep.dat line 4: 3 columns, not 4"),
    ("not_a_number.dat", "sweep.dat line 4: 5.0573111738e-1l is not a number"),
])
def test_bad_sweep_file(tmp_path, monkeypatch, capsys, source, message):
    monkeypatch.setattr(spice, "run", fake_run(source))
    status, output = command(tmp_path, *SHORT)
    error = capsys.readouterr().err
    assert status == 1
    assert message in error and error.startswith("voutrim characterise: ")
    assert error.count("\n") == 1
    assert files_under(tmp_path) == []


def test_failure_keeps_the_last_whole_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run("input_tt.dat", OPERATING))
    assert command(tmp_path, *COVERING)[0] == 0
    before = {name: (tmp_path / "build" / name).read_bytes() for name in files_under(tmp_path / "build")}

    monkeypatch.setattr(spice, "run", fake_run("short_row.dat"))
    assert command(tmp_path, *SHORT)[0] == 1
    assert "3 columns, not 4" in capsys.readouterr().err
    after = {name: (tmp_path / "build" / name).read_bytes() for name in files_under(tmp_path / "build")}
    assert after == before


def test_sweep_that_does_not_cover_the_grid(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run("good.dat"))
    status, _ = command(tmp_path, "--corner", "tt", "--device", "input", "--vgs", "0.15", "0.2", "0.005")
    assert status == 1
    assert "4 points, not the 11 of the VGS sweep" in capsys.readouterr().err
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("extra, files, message", [
    (("--corner", "foo"), {}, "no corner foo"),
    (("--corner", "tt"), {"limits": CASES / "no_temp.limits.toml"}, "corner ss_cold has no temp"),
    (("--kit", "nokit"), {}, "kit 'nokit' is not one of sky130"),
    ((), {"sizes": CASES / "no_tail.sizes.toml"}, "[ota] has no tail"),
    (("--device", "dummy"), {}, "no device dummy in [ota]"),
    (("--vgs", "0.3", "0.1", "0.005"), {}, "does not rise"),
])
def test_bad_arguments(tmp_path, monkeypatch, capsys, extra, files, message):
    monkeypatch.setattr(spice, "run", fake_run("good.dat"))
    status, output = command(tmp_path, *extra, **files)
    error = capsys.readouterr().err
    assert status == 1
    assert message in error and error.count("\n") == 1
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("source, message", [
    ("short_row.csv", "line 5: 9 columns, not 10"),
    ("not_a_number.csv", "line 4: id '5.057311174e-11x' is not a number"),
    ("bad_header.csv", "line 1: not the header"),
])
def test_garbled_csv(source, message):
    with pytest.raises(CharacteriseError, match=message.replace("(", r"\(")):
        characterise.read_sweeps(CASES / source)


def test_table_of_the_committed_summary(tmp_path, capsys):
    output = tmp_path / "char"
    output.mkdir()
    shutil.copy(CASES / "summary.csv", output / "summary.csv")
    assert cli.main(["characterise", "--output", str(output), "--table"]) == 0
    text = capsys.readouterr().out
    assert "input 10/2" in text
    assert "1.439" in text and "0.348" in text


@pytest.mark.parametrize("source, message", [
    ("bad_header.csv", "summary.csv line 1: not the header"),
    ("tt.csv", "summary.csv line 1: not the header"),
])
def test_table_of_a_garbled_summary(tmp_path, capsys, source, message):
    output = tmp_path / "char"
    output.mkdir()
    shutil.copy(CASES / source, output / "summary.csv")
    assert cli.main(["characterise", "--output", str(output), "--table"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err and captured.err.count("\n") == 1


def test_summary_with_a_non_number(tmp_path):
    path = tmp_path / "summary.csv"
    text = (CASES / "summary.csv").read_text().replace("1.43887", "1.43887.1")
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="line 2: n '1.43887.1' is not a number"):
        characterise.read_summary(path)


@pytest.mark.parametrize("spread_pct, steady", [(14.9, True), (15.1, False), (float("nan"), False)])
def test_steady_limit(spread_pct, steady):
    if steady:
        characterise.check_steady("tt input", spread_pct)
    else:
        with pytest.raises(characterise.CharacteriseError, match="I_do moves"):
            characterise.check_steady("tt input", spread_pct)


def test_installed_output_is_readable_by_everyone(tmp_path):
    staging = pathlib.Path(characterise.tempfile.mkdtemp(dir=tmp_path))
    (staging / "summary.csv").write_text("x\n")
    output = tmp_path / "char"
    output.mkdir()
    (output / "old.csv").write_text("y\n")

    characterise.install(staging, output)

    assert output.stat().st_mode & 0o777 == 0o755
    assert [path.name for path in output.iterdir()] == ["summary.csv"]
