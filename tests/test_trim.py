import argparse
import math
import shutil

import pytest

from conftest import ROOT, corner_environment, run_command_bench
from voutrim import spice, trim

CASES = ROOT / "tests" / "cases" / "trim"
STANDIN = ROOT / "tests" / "cases" / "search" / "ideal.spice"
BENCH = ROOT / "benches" / "bpf_trim.py"
NETLISTS = ROOT / "build" / "netlist"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


# stored codes

def test_good_file():
    codes, hashes = trim.read_codes(CASES / "good.csv")
    assert hashes == {"bpf": "0123456789abcdef"}
    assert trim.stored(codes, "tt", "8k")["f0_code"] == 44


@pytest.mark.parametrize("case, message", [
    ("duplicated", "stored twice"),
    ("not_a_number", "not a number"),
    ("f0_code_15", "outside 16 to 63"),
    ("f0_code_64", "outside 16 to 63"),
    ("q_code_16", "outside 0 to 15"),
    ("q_code_minus_1", "outside 0 to 15"),
    ("bad_flag", "neither 0 nor 1"),
    ("no_f0_code_minus_1", "neither 0 nor 1"),
    ("no_q_code_minus_1", "neither 0 nor 1"),
    ("no_rows", "holds no codes"),
    ("empty", "is empty"),
    ("no_first_line", "how and from which netlists"),
    ("short_columns", "columns"),
    ("absent", "run voutrim trim"),
])
def test_bad_file(case, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_codes(CASES / f"{case}.csv")


def test_missing_corner_and_setting():
    codes, _ = trim.read_codes(CASES / "good.csv")
    with pytest.raises(trim.TrimError, match="ff_hot at the 1k setting"):
        trim.stored(codes, "ff_hot", "1k")
    with pytest.raises(trim.TrimError, match="tt at the 2k setting"):
        trim.stored(codes, "tt", "2k")


def test_round_trip(tmp_path):
    rows = [{"corner": "tt", "setting": "1k", "f0_code": 41, "q_code": 6, "f0_hz": 1006.4,
             "f0_open_hz": 1016.5, "q": 1.939, "q_open": 1.951, "no_f0_code": 0, "no_q_code": 0}]
    trim.write_codes(tmp_path / "codes.csv", rows, {"bpf": "00ff", "ota": "11ee"}, "voutrim trim -j 2")
    codes, hashes = trim.read_codes(tmp_path / "codes.csv")
    assert hashes == {"bpf": "00ff", "ota": "11ee"}
    assert codes[("tt", "1k")]["q_code"] == 6


# committed codes against the netlists just built

def test_stored_codes_are_not_stale():
    _, hashes = trim.read_codes(trim.CODES)
    built = trim.digests(NETLISTS)
    changed = [cell for cell in trim.CELLS if hashes.get(cell) != built[cell]]
    assert not changed, f"{', '.join(changed)} changed since trim/codes.csv was made: rerun voutrim trim and commit it"


def test_a_changed_netlist_changes_its_hash(tmp_path):
    text = (NETLISTS / "dac6.spice").read_text()
    (tmp_path / "same.spice").write_text("** sch_path: /elsewhere/dac6.sch\n" + text)
    (tmp_path / "halved.spice").write_text(text.replace("MU5_32", "MU5_32_removed", 1))
    assert trim.digest(tmp_path / "same.spice") == trim.digest(NETLISTS / "dac6.spice")
    assert trim.digest(tmp_path / "halved.spice") != trim.digest(NETLISTS / "dac6.spice")


def test_every_corner_and_setting_stored():
    codes, _ = trim.read_codes(trim.CODES)
    names = [corner["name"] for corner in spice.corners(trim.LIMITS)]
    for corner in names:
        for setting, *_ in trim.SETTINGS:
            trim.stored(codes, corner, setting)
    assert len(codes) == len(names) * len(trim.SETTINGS)


def test_corners_of_equal_temperature_and_supply_have_their_own_codes():
    codes, _ = trim.read_codes(trim.CODES)
    assert trim.stored(codes, "ff_hot", "1k")["f0_code"] != trim.stored(codes, "ff_hot_slow_passives", "1k")["f0_code"]


def test_stored_code_against_hand_prediction():
    # f0 at code 40 from (2) with n = 1.356 of the input finger at its own source-bulk voltage
    # (bpf_model at tt), IDAC = IREF x code / 32 and 20.00 pF of 11 units, then f0 proportional to the code
    codes, _ = trim.read_codes(trim.CODES)
    thermal = BOLTZMANN * 300.15 / CHARGE
    f0_40 = 3.61e-9 * 40 / 32 / (2 * math.pi * 1.356 * thermal * 20.00e-12)
    hand = round(40 * 1000 / f0_40)
    assert abs(trim.stored(codes, "tt", "1k")["f0_code"] - hand) <= 1, (hand, f0_40)


# corner headers

def test_header_of_a_passive_corner():
    corner = spice.corners(trim.LIMITS, ["ss_cold"])[0]
    text = "\n".join(trim.header(corner))
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40" in text


@pytest.mark.parametrize("case, error", [("mixed_passives", trim.TrimError), ("nokit", spice.SpiceError)])
def test_bad_corner(case, error, tmp_path):
    with pytest.raises(error):
        trim.trim(limits=CASES / f"{case}.limits.toml", codes=tmp_path / "codes.csv", runs=tmp_path / "runs")
    assert not (tmp_path / "codes.csv").exists()


def test_unknown_corner_leaves_the_file(tmp_path):
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(spice.SpiceError, match="no corner"):
        trim.trim(limits=CASES / "tt.limits.toml", codes=codes, corner_names=["nokit_corner"])
    assert codes.read_text() == (CASES / "good.csv").read_text()


def test_missing_netlist_leaves_the_file(tmp_path):
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(trim.TrimError, match="no netlist"):
        trim.trim(limits=CASES / "tt.limits.toml", netlists=tmp_path, codes=codes)
    assert codes.read_text() == (CASES / "good.csv").read_text()


def test_short_budget(tmp_path):
    with pytest.raises(trim.TrimError, match="budget"):
        trim.trim(limits=CASES / "tt.limits.toml", codes=tmp_path / "codes.csv", budget=trim.ANALYSES_PER_RUN - 1)


# failed corner runs

def standin_netlists(folder, standin):
    netlists = folder / "netlist"
    netlists.mkdir()
    for cell in trim.CELLS:
        shutil.copy(NETLISTS / f"{cell}.spice", netlists / f"{cell}.spice")
    shutil.copy(standin, netlists / "bpf.spice")
    return netlists


def test_crashed_run_leaves_the_file(tmp_path):
    # the nan stand-in rejects the loop gm of f0 code 41, which the search reads in step 7
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    netlists = standin_netlists(tmp_path, ROOT / "tests" / "cases" / "search" / "nan.spice")
    with pytest.raises(spice.SpiceError, match="out of range"):
        trim.trim(limits=CASES / "tt.limits.toml", netlists=netlists, codes=codes, runs=tmp_path / "runs", jobs=1,
                  settings=[("garbled", "1n", 40.2e3, 2.0)], report=lambda line: None)
    assert codes.read_bytes() == (CASES / "good.csv").read_bytes()


# ideal.out is the ngspice output of the trim deck at tt on the ideal search stand-in, every setting
IDEAL_OUT = (CASES / "ideal.out").read_text()


def test_ideal_output_gives_every_row():
    rows = trim.figures(IDEAL_OUT)
    assert [row["setting"] for row in rows] == [setting for setting, *_ in trim.SETTINGS]
    assert (rows[1]["f0_code"], rows[1]["q_code"], rows[1]["f0_hz"], rows[1]["q"]) == (16, 4, "57188", "1.999")


@pytest.mark.parametrize("line, garbled", [
    ("f0_1k_hz = 5.718789e+04", "f0_1k_hz = nan"),
    ("f0_1k_hz = 5.776028e+04", "f0_1k_hz = -nan"),
    ("q_1k = 1.998736e+00", "q_1k = 1.99x736e+00"),
    ("q_1k = 1.998736e+00", ""),
    ("f0_code_1k = 1.600000e+01", "f0_code_1k = 6.400000e+01"),
    ("q_code_1k = 4.000000e+00", "q_code_1k = 4.500000e+00"),
    ("no_f0_code_1k = 1.000000e+00", "no_f0_code_1k = -1.000000e+00"),
], ids=lambda text: text.replace(" ", ""))
def test_garbled_output_stops_the_command(line, garbled, monkeypatch, tmp_path, capsys):
    assert IDEAL_OUT.count(line + "\n") == 1
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: IDEAL_OUT.replace(line + "\n", garbled + "\n"))
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    arguments = argparse.Namespace(limits=str(CASES / "tt.limits.toml"), codes=str(codes), jobs=1, budget=None,
                                   corner=None)
    assert trim.command(arguments) == 1
    assert capsys.readouterr().err.startswith("voutrim trim: ")
    assert codes.read_bytes() == (CASES / "good.csv").read_bytes()


# no code fits, and bpf_trim on the stored codes

SETTINGS = [("1k", "3.61n", 1000, 2.0), ("8k", "28.9n", 8000, 2.0)]


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    # the ideal stand-in gives 1 kHz per code and per nA of IREF, so even code 16 is far above 1 kHz
    folder = tmp_path_factory.mktemp("standin")
    netlists = folder / "netlist"
    netlists.mkdir()
    for cell in trim.CELLS:
        shutil.copy(NETLISTS / f"{cell}.spice", netlists / f"{cell}.spice")
    shutil.copy(STANDIN, netlists / "bpf.spice")
    codes = folder / "codes.csv"
    trim.trim(limits=CASES / "tt.limits.toml", netlists=netlists, codes=codes, runs=folder / "runs",
              jobs=1, settings=SETTINGS, report=lambda line: None)
    return netlists, codes


def test_no_code_fits(standin):
    _, path = standin
    codes, _ = trim.read_codes(path)
    for setting in ("1k", "8k"):
        row = trim.stored(codes, "tt", setting)
        assert row["f0_code"] == 16 and row["no_f0_code"] == 1


def bench(folder, netlist, codes=None, corner="tt", **changes):
    environment = corner_environment(folder, netlist, ".option gmin=1e-15\n", SIGNOFF_CORNER=corner, **changes)
    return run_command_bench(BENCH, environment, 600, [] if codes is None else [codes])


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.split("=")[0].strip() == name]


def test_bench_fails_its_row_when_no_code_fits(standin, tmp_path):
    netlists, codes = standin
    result = bench(tmp_path, netlists / "bpf.spice", codes)
    assert result.returncode == 0, result.stderr
    readings = printed(result.stdout, "f0_1k_hz")
    assert len(readings) == 2
    assert all(value > 1030 for value in readings)


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    # run as signoff runs it, with no argument, and with the old variable naming other tt codes
    folder = tmp_path_factory.mktemp("bpf_trim")
    other = folder / "other_codes.csv"
    other.write_text((CASES / "good.csv").read_text().replace("tt,1k,41,6,", "tt,1k,20,6,")
                     .replace("tt,8k,44,8,", "tt,8k,20,8,"))
    return bench(folder, NETLISTS / "bpf.spice", VOUTRIM_CODES=str(other))


def test_bench_on_the_stored_codes(signoff_run):
    assert signoff_run.returncode == 0, signoff_run.stderr
    for name, low, high in (("f0_1k_hz", 970, 1030), ("f0_8k_hz", 7760, 8240), ("q_1k", 1.8, 2.2), ("q_8k", 1.8, 2.2)):
        values = printed(signoff_run.stdout, name)
        assert len(values) == 2 and all(low <= value <= high for value in values), (name, values)


def test_bench_reads_the_stored_file_whatever_the_environment(signoff_run):
    assert signoff_run.returncode == 0, signoff_run.stderr
    codes, _ = trim.read_codes(ROOT / "trim" / "codes.csv")
    for setting in ("1k", "8k"):
        row = trim.stored(codes, "tt", setting)
        assert printed(signoff_run.stdout, f"stored_f0_code_{setting}") == [row["f0_code"]]
        assert printed(signoff_run.stdout, f"stored_q_code_{setting}") == [row["q_code"]]


def test_bench_fails_on_two_codes_files(tmp_path):
    environment = corner_environment(tmp_path, NETLISTS / "bpf.spice")
    result = run_command_bench(BENCH, environment, 60, [CASES / "good.csv", trim.CODES])
    assert result.returncode != 0 and "one codes file at most, 2 given" in result.stderr
    assert "f0_1k_hz" not in result.stdout


@pytest.mark.parametrize("case", ["absent", "empty", "not_a_number"])
def test_bench_fails_on_a_bad_file(case, tmp_path):
    result = bench(tmp_path, NETLISTS / "bpf.spice", CASES / f"{case}.csv")
    assert result.returncode != 0 and "bpf_trim:" in result.stderr
    assert "f0_1k_hz" not in result.stdout


def test_bench_fails_on_a_missing_corner(tmp_path):
    result = bench(tmp_path, NETLISTS / "bpf.spice", CASES / "good.csv", corner="ff_hot")
    assert result.returncode != 0 and "ff_hot" in result.stderr


def test_deck_runs_at_the_corner_supply():
    corner = spice.corners(trim.LIMITS, ["ss_cold_fast_passives"])[0]
    lines = trim.deck(corner, NETLISTS / "bpf.spice").splitlines()
    assert lines.count(".param vdd=1.575") == 1 and ".param vdd=1.5" not in lines
