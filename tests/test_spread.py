import csv
import math
import pathlib
import re
import zlib

import numpy as np
import pytest

from voutrim import characterise, cli, spice, spread
from voutrim.characterise import CharacteriseError, Device
from voutrim.spread import Instance, SpreadError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CASES = ROOT / "tests" / "cases" / "spread"
HAND = CASES / "hand.sizes.toml"
INPUT = Device("input", "nfet", 10.0, 2.0, ("input",))
LOAD = Device("load_pmirror", "pfet", 4.0, 18.0, ("load", "pmirror"))
PAIR = [Instance("n01", "nfet", INPUT, 0), Instance("p01", "pfet", LOAD, 0)]
VT = 0.025865
N = {"nfet": 1.43505, "pfet": 1.26335}


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# statistics

def test_statistics_of_the_synthetic_table():
    with open(CASES / "stats.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    names = list(dict.fromkeys(row["device"] for row in rows))
    vgs = sorted({float(row["vgs"]) for row in rows})
    ids = np.array([[next(float(row["id"]) for row in rows if row["device"] == name and float(row["vgs"]) == value)
                     for value in vgs] for name in names])
    found = spread.statistics(ids)

    # ddof 1: VGS 0.2 V gives sqrt(5/3) nA, VGS 0.3 V gives sqrt(12/3) = 2 nA
    assert spread.DDOF == 1
    assert found["mean"] == pytest.approx([2.5e-9, 11e-9])
    assert found["sigma"] == pytest.approx([math.sqrt(5 / 3) * 1e-9, 2e-9])
    assert found["sigma_over_mean_pct"] == pytest.approx([51.63978, 18.18182], rel=1e-6)


@pytest.mark.parametrize("ids, message", [
    ([[1.0, 2.0]], "two or more devices"),
    ([[1.0, float("nan")], [1.0, 2.0]], "not a number"),
    ([[0.0, 1.0], [0.0, 2.0]], "mean drain current of zero"),
])
def test_statistics_of_bad_tables(ids, message):
    with pytest.raises(SpreadError, match=message):
        spread.statistics(ids)


@pytest.mark.parametrize("vgs, pct", [([0.1, 0.5, 1.0], [3.0, 2.0, 1.5]), ([1.0, 0.5, 0.1], [1.5, 2.0, 3.0]),
                                      ([0.5, 0.1, 1.0], [2.0, 3.0, 1.5])])
def test_ratio_of_lowest_to_highest_vgs(vgs, pct):
    assert spread.ratio(vgs, pct) == pytest.approx(2.0)


def test_ratio_against_zero_spread():
    with pytest.raises(SpreadError, match="no ratio"):
        spread.ratio([0.1, 1.0], [2.0, 0.0])


# distinct devices

def test_distinct_devices_pass():
    spread.check_distinct("nfet", ["n01", "n02", "n03"], [[1.0, 2.0], [1.01, 2.02], [0.99, 1.98]])


@pytest.mark.parametrize("ids, pairs", [
    ([[1.0, 2.0], [1.01, 2.02], [1.0, 2.0]], "n01 and n03"),
    ([[1.0, 2.0], [1.0, 2.0], [1.0, 2.0]], "n01 and n02, n01 and n03, n02 and n03"),
])
def test_equal_devices_fail(ids, pairs):
    with pytest.raises(SpreadError, match=f"nfet: {pairs} have the same ID curve, so mismatch is not active"):
        spread.check_distinct("nfet", ["n01", "n02", "n03"], ids)


# agreement with sigma(Vth)/(n VT)

def row(error):
    return {"vgs": 0.25, "mean_id": 1e-9, "sigma_id_pct": 2.0, "sigma_vth_mv": 0.8, "n": 1.4, "vt_mv": 25.9,
            "predicted_pct": 2.0 * (1 + error / 100), "error_pct": error}


@pytest.mark.parametrize("error, passing", [(29.9, True), (-29.9, True), (30.1, False), (-30.1, False),
                                            (0.0, True), (float("nan"), False)])
def test_agreement_limit(error, passing):
    assert spread.passes(row(error)) is passing


@pytest.mark.parametrize("errors, picked", [((10.0, -25.0), -25.0), ((-25.0, 10.0), -25.0), ((25.0, -10.0), 25.0),
                                            ((-10.0, 25.0), 25.0)])
def test_worst_point_in_both_orders(errors, picked):
    assert spread.worst([row(error) for error in errors])["error_pct"] == picked


def test_agreement_by_hand():
    vgs = np.array([0.2, 0.25])
    ids = np.array([[0.97e-9, 0.97e-9], [1.00e-9, 1.00e-9], [1.03e-9, 1.03e-9]])
    vth = np.array([[0.500, 0.500], [0.501, 0.501], [0.502, 0.502]])
    rows = spread.agreement(vgs, ids, vth, 1.5, 0.025, [1])

    # sigma(Vth) 1 mV over n VT 37.5 mV, against sigma(ID)/ID of 3 %
    assert len(rows) == 1
    assert rows[0]["sigma_vth_mv"] == pytest.approx(1.0)
    assert rows[0]["predicted_pct"] == pytest.approx(100 / 37.5)
    assert rows[0]["sigma_id_pct"] == pytest.approx(3.0)
    assert rows[0]["error_pct"] == pytest.approx((100 / 37.5 - 3) / 3 * 100)


# deep weak inversion

def knee_sweep(knee, n=1.435):
    vgs = np.round(np.arange(0.1, 0.5001, 0.01), 9)
    factor = np.where(vgs[1:] <= knee + 1e-9, n, 2 * n)
    ids = 1e-12 * np.exp(np.concatenate([[0.0], np.cumsum(0.01 / (factor * VT))]))
    return vgs, ids


@pytest.mark.parametrize("knee, deep", [(0.34, True), (0.33, False)])
def test_deep_weak_inversion_a_decade_below_the_limit(knee, deep):
    vgs, ids = knee_sweep(knee)
    chosen = spread.window(vgs)
    assert list(vgs[chosen]) == pytest.approx([0.20, 0.21, 0.22, 0.23, 0.24, 0.25])
    if deep:
        limit_vgs, limit_id = spread.check_deep_weak("nfet", vgs, ids, 1.435, VT, chosen)
        assert limit_vgs == pytest.approx(knee + 0.005)
        assert limit_id / ids[chosen[-1]] == pytest.approx(math.exp((knee - 0.25 + 0.0025) / (1.435 * VT)))
    else:
        with pytest.raises(SpreadError, match="nfet: VGS 0.25 V is not in deep weak inversion"):
            spread.check_deep_weak("nfet", vgs, ids, 1.435, VT, chosen)


def test_first_crossing_is_the_limit():
    vgs, ids = knee_sweep(0.34)
    late_vgs, late_ids = knee_sweep(0.45)
    assert spread.weak_limit(vgs, ids, 1.435, VT, 15)[0] == pytest.approx(0.345)
    assert spread.weak_limit(late_vgs, late_ids, 1.435, VT, 15)[0] == pytest.approx(0.455)


def test_sweep_that_stays_in_weak_inversion():
    vgs, ids = knee_sweep(1.0)
    assert spread.weak_limit(vgs, ids, 1.435, VT, 15) == (pytest.approx(0.5), pytest.approx(ids[-1]))


def test_window_outside_the_sweep():
    with pytest.raises(SpreadError, match="no point in the check window"):
        spread.window(np.array([0.3, 0.4, 0.5]))


# deck and runs

def test_runs_and_seeds():
    members = spread.instances({"nfet": INPUT, "pfet": LOAD})
    assert len(members) == 48 and len({member.name for member in members}) == 48
    assert spread.RUNS <= 8 and len(set(spread.SEEDS)) == spread.RUNS
    for index in range(spread.RUNS):
        share = [member for member in members if member.run == index]
        assert sorted(member.type for member in share) == ["nfet"] * 4 + ["pfet"] * 4


def test_uneven_split():
    with pytest.raises(SpreadError, match="do not split evenly"):
        spread.instances({"nfet": INPUT, "pfet": LOAD}, count=25)


def test_deck_of_one_run():
    corner = spice.corners(LIMITS, ["tt"])[0]
    vgs = characterise.grid(*spread.SWEEP)
    text = spread.deck(corner, "/kit/sky130.lib.spice", PAIR, 5, vgs)
    lines = text.splitlines()
    assert lines[1] == ".option seed=5"
    assert lines[2] == ".lib /kit/sky130.lib.spice tt_mm"
    assert ".dc vg 0.1 1 0.01" in lines
    assert any(line.startswith("xn01 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ") for line in lines)
    assert any(line.startswith("xp01 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=18 nf=1 ") for line in lines)
    assert f"wrdata {spread.DATA} @m.xn01.msky130_fd_pr__nfet_01v8[id] @m.xn01.msky130_fd_pr__nfet_01v8[vth] " \
           "@m.xp01.msky130_fd_pr__pfet_01v8[id] @m.xp01.msky130_fd_pr__pfet_01v8[vth]" in lines


# parser

GRID = np.array([0.1, 0.11, 0.12])


def test_parser_of_a_good_file():
    found = spread.read_data(CASES / "good.dat", PAIR, GRID)
    assert found["n01"]["id"] == pytest.approx([1.0462930752e-11, 1.3693447409e-11, 1.7920265614e-11])
    assert found["p01"]["vth"] == pytest.approx([1.041662923] * 3)


@pytest.mark.parametrize("source, error, message", [
    ("missing.dat", spice.SpiceError, "ngspice wrote no file"),
    ("not_a_number.dat", spice.SpiceError, "not_a_number.dat line 3: 1.3693447409e-1l is not a number"),
    ("short_row.dat", spice.SpiceError, "short_row.dat line 3: 4 columns, not 5"),
    ("unparsed_line.dat", spice.SpiceError, "unparsed_line.dat line 3: unparsed line 'Warning: singular matrix'"),
    ("zero_current.dat", SpreadError, "p01 has a drain current of zero"),
    ("stats.csv", spice.SpiceError, "stats.csv line 1: not the header v-sweep @m.xn01"),
])
def test_parser_of_a_bad_file(source, error, message):
    with pytest.raises(error, match=re.escape(message)):
        spread.read_data(CASES / source, PAIR, GRID)


def test_parser_against_the_sweep():
    with pytest.raises(SpreadError, match="3 points, not the 4 of the VGS sweep"):
        spread.read_data(CASES / "good.dat", PAIR, np.array([0.1, 0.11, 0.12, 0.13]))


# characterised n

def test_slope_factors_of_the_summary():
    corner = {"name": "tt"}
    assert spread.slope_factors(CASES / "summary.csv", corner, {"nfet": INPUT, "pfet": LOAD}) == N


# whole study with a stand-in for ngspice

def fake_run(vth_scale=1.0, equal=False):
    """ngspice in weak inversion: ID = I0 exp((VGS - Vth)/(n VT)), Vth drawn from the seed and device name."""
    def run(deck, folder, name="run", timeout=None):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        seed = int(re.search(r"^\.option seed=(\d+)$", deck, re.MULTILINE).group(1))
        start, stop, step = (float(value) for value in re.search(r"^\.dc vg (\S+) (\S+) (\S+)$", deck,
                                                                 re.MULTILINE).groups())
        vgs = np.round(np.arange(start, stop + step / 2, step), 9)
        members = re.findall(r"^x(\w+) \S+ \S+ 0 0 sky130_fd_pr__(\w)fet_01v8 ", deck, re.MULTILINE)

        columns, header = [vgs], ["v-sweep"]
        for member, kind in members:
            draw = 0.0 if equal else np.random.default_rng([seed, zlib.crc32(member.encode())]).normal(0, 8e-4)
            vth = 0.5 + draw
            n = N[f"{kind}fet"]
            columns += [1e-6 * np.exp((vgs - vth) / (n * VT)), np.full_like(vgs, 0.5 + vth_scale * draw)]
            header += [f"@m.x{member}.msky130_fd_pr__{kind}fet_01v8[{quantity}]" for quantity in ("id", "vth")]
        lines = [" ".join(header)] + ["  ".join(f"{value:.10e}" for value in point) for point in zip(*columns)]
        (folder / spread.DATA).write_text("\n".join(lines) + "\n")
        return ""
    return run


def checked(text):
    """Worst error and verdict of each type's check line."""
    found = re.findall(r"^check (\w+) at VGS .* error ([-+]\d+\.\d) %.*: (pass|FAIL)$", text, re.MULTILINE)
    return {kind: (float(error), verdict) for kind, error, verdict in found}


def command(tmp_path, *extra, char=CASES / "summary.csv"):
    output = tmp_path / "build" / "study" / "spread"
    argv = ["study", "spread", "--limits", str(LIMITS), "--sizes", str(HAND), "--char", str(char),
            "--output", str(output), "--jobs", "2"]
    return cli.main(argv + list(extra)), output


def test_study_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run())
    status, output = command(tmp_path)
    captured = capsys.readouterr()
    assert status == 0, captured.err
    runs = [f"runs/run{index}/{name}" for index in range(1, 7) for name in ("spread.sp", "sweep.dat")]
    assert files_under(output) == sorted(["check.csv", "devices.csv", "spread.csv", "spread.png"] + runs)
    assert files_under(tmp_path) == [f"build/study/spread/{name}" for name in files_under(output)]

    decks = [(output / f"runs/run{index}/spread.sp").read_text() for index in range(1, 7)]
    assert [re.search(r"seed=(\d+)", deck).group(1) for deck in decks] == [str(seed) for seed in spread.SEEDS]

    with open(output / "spread.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert tuple(rows[0]) == spread.SPREAD_COLUMNS and len(rows) == 91
    assert float(rows[0]["vgs"]) == pytest.approx(0.1) and float(rows[-1]["vgs"]) == pytest.approx(1.0)

    # a pure exponential has the same spread at every VGS
    assert "nfet ratio of sigma/mean at VGS 0.1 V to VGS 1 V: 1.000" in captured.out
    errors = checked(captured.out)
    assert set(errors) == {"nfet", "pfet"}
    assert all(abs(error) < 2 and verdict == "pass" for error, verdict in errors.values())


@pytest.mark.parametrize("scale, sign", [(1.5, "+"), (0.5, "-")])
def test_check_outside_the_limit_leaves_no_output(tmp_path, monkeypatch, capsys, scale, sign):
    monkeypatch.setattr(spice, "run", fake_run(vth_scale=scale))
    status, output = command(tmp_path)
    captured = capsys.readouterr()
    assert status == 1
    for error, verdict in checked(captured.out).values():
        assert error == pytest.approx(50 if sign == "+" else -50, abs=2) and verdict == "FAIL"
    assert captured.err.startswith("voutrim study spread: check outside 30 %, nfet at VGS")
    assert not output.exists()
    assert files_under(tmp_path) == []


def test_equal_devices_stop_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run(equal=True))
    status, output = command(tmp_path)
    error = capsys.readouterr().err
    assert status == 1
    assert "nfet: n01 and n02" in error and "mismatch is not active" in error
    assert files_under(tmp_path) == []


def test_failure_keeps_the_last_whole_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run())
    assert command(tmp_path)[0] == 0
    before = {name: (tmp_path / name).read_bytes() for name in files_under(tmp_path)}

    monkeypatch.setattr(spice, "run", fake_run(equal=True))
    assert command(tmp_path)[0] == 1
    assert "mismatch is not active" in capsys.readouterr().err
    assert {name: (tmp_path / name).read_bytes() for name in files_under(tmp_path)} == before


def never_run(deck, folder, name="run", timeout=None):
    raise AssertionError("ngspice must not run")


@pytest.mark.parametrize("extra, char, message", [
    (("--kit", "nokit"), CASES / "summary.csv", "kit 'nokit' is not one of sky130"),
    ((), CASES / "missing.csv", "no file"),
    ((), CASES / "not_a_number.csv", "not_a_number.csv line 2: n '1.43505x' is not a number"),
    ((), CASES / "no_load.csv", "no_load.csv has no row for tt load_pmirror"),
    ((), CASES / "wrong_size.csv", "tt load_pmirror is pfet 4/8, not pfet 4/18"),
    ((), CASES / "stats.csv", "stats.csv line 1: not the header"),
    (("--jobs", "0"), CASES / "summary.csv", "--jobs 0 is not a positive count"),
])
def test_bad_inputs_leave_no_output(tmp_path, monkeypatch, capsys, extra, char, message):
    monkeypatch.setattr(spice, "run", never_run)
    status, output = command(tmp_path, *extra, char=char)
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.startswith("voutrim study spread: ")
    assert message in captured.err and captured.err.count("\n") == 1
    assert files_under(tmp_path) == [] and not output.parent.exists()


def test_garbled_summary_is_a_characterisation_error():
    with pytest.raises(CharacteriseError, match="n '1.43505x' is not a number"):
        spread.slope_factors(CASES / "not_a_number.csv", {"name": "tt"}, {"nfet": INPUT, "pfet": LOAD})
