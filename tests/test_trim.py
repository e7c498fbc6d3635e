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
    assert hashes == {"bpf": "0123456789abcdef", "build/extracted/bpf.spice": "fedcba9876543210"}
    assert trim.stored(codes, "tt", "8k")["f0_code"] == 44


def test_file_that_names_no_searched_netlist():
    # the form of the files written before the search ran on the extraction, which the datasheet's cases keep
    codes, hashes = trim.read_codes(CASES / "not_searched.csv")
    assert hashes == {"bpf": "0123456789abcdef"}
    assert trim.stored(codes, "tt", "1k")["f0_code"] == 41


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
    ("searched_no_hash", "how and from which netlists"),
    ("searched_no_name", "how and from which netlists"),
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
    trim.write_codes(tmp_path / "codes.csv", rows, {"bpf": "00ff", "ota": "11ee"}, "voutrim trim -j 2",
                     ("build/extracted/bpf.spice", "22dd"))
    codes, hashes = trim.read_codes(tmp_path / "codes.csv")
    assert hashes == {"bpf": "00ff", "ota": "11ee", "build/extracted/bpf.spice": "22dd"}
    assert codes[("tt", "1k")]["q_code"] == 6


# committed codes against the netlists just built

def test_stored_codes_are_not_stale():
    _, hashes = trim.read_codes(trim.CODES)
    built = trim.digests(NETLISTS)
    changed = [cell for cell in trim.CELLS if hashes.get(cell) != built[cell]]
    assert not changed, f"{', '.join(changed)} changed since trim/codes.csv was made: rerun make trim and commit it"


def test_stored_codes_were_searched_on_the_extraction():
    _, hashes = trim.read_codes(trim.CODES)
    name = trim.shown(trim.EXTRACTED)
    assert name in hashes, f"trim/codes.csv was not searched on {name}: rerun make trim and commit it"
    assert hashes[name] == trim.digest(trim.EXTRACTED, trim.EXTRACT), \
        "the extracted filter changed since trim/codes.csv was made: rerun make trim and commit it"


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
        trim.trim(limits=CASES / f"{case}.limits.toml", searched=STANDIN, codes=tmp_path / "codes.csv",
                  runs=tmp_path / "runs")
    assert not (tmp_path / "codes.csv").exists()


def test_unknown_corner_leaves_the_file(tmp_path):
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(spice.SpiceError, match="no corner"):
        trim.trim(limits=CASES / "tt.limits.toml", searched=STANDIN, codes=codes, corner_names=["nokit_corner"])
    assert codes.read_text() == (CASES / "good.csv").read_text()


def test_missing_netlist_leaves_the_file(tmp_path):
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(trim.TrimError, match="no netlist"):
        trim.trim(limits=CASES / "tt.limits.toml", netlists=tmp_path, searched=STANDIN, codes=codes)
    assert codes.read_text() == (CASES / "good.csv").read_text()


def test_missing_extraction_names_the_command_and_leaves_the_file(tmp_path):
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(trim.TrimError, match="run signoff extract signoff/bpf.toml bpf"):
        trim.trim(limits=CASES / "tt.limits.toml", searched=tmp_path / "bpf.spice", codes=codes)
    assert codes.read_text() == (CASES / "good.csv").read_text()


def test_short_budget(tmp_path):
    with pytest.raises(trim.TrimError, match="budget"):
        trim.trim(limits=CASES / "tt.limits.toml", searched=STANDIN, codes=tmp_path / "codes.csv",
                  budget=trim.ANALYSES_PER_RUN - 1)


# failed corner runs

def test_crashed_run_leaves_the_file(tmp_path):
    # the nan stand-in rejects the loop gm of f0 code 41, which the search reads in step 7
    codes = tmp_path / "codes.csv"
    shutil.copy(CASES / "good.csv", codes)
    with pytest.raises(spice.SpiceError, match="out of range"):
        trim.trim(limits=CASES / "tt.limits.toml", searched=ROOT / "tests" / "cases" / "search" / "nan.spice",
                  codes=codes, runs=tmp_path / "runs", jobs=1, settings=[("garbled", "1n", 40.2e3, 2.0)],
                  report=lambda line: None)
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
                                   corner=None, netlist=str(STANDIN), schematic=False)
    assert trim.command(arguments) == 1
    assert capsys.readouterr().err.startswith("voutrim trim: ")
    assert codes.read_bytes() == (CASES / "good.csv").read_bytes()


@pytest.mark.parametrize("option, words, searched", [
    ({"schematic": True}, "voutrim trim -j 1 --schematic,", NETLISTS / "bpf.spice"),
    ({"netlist": str(STANDIN)}, f"voutrim trim -j 1 --netlist {STANDIN},", STANDIN),
    ({}, "voutrim trim -j 1,", trim.EXTRACTED),
], ids=["schematic", "netlist", "extracted"])
def test_first_line_names_the_netlist_searched_on(option, words, searched, monkeypatch, tmp_path):
    if not searched.is_file():
        pytest.fail(f"no {searched}; run {trim.EXTRACT}")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: IDEAL_OUT)
    codes = tmp_path / "codes.csv"
    arguments = argparse.Namespace(limits=str(CASES / "tt.limits.toml"), codes=str(codes), jobs=1, budget=None,
                                   corner=None, netlist=str(trim.EXTRACTED), schematic=False)
    for key, value in option.items():
        setattr(arguments, key, value)
    assert trim.command(arguments) == 0
    first = codes.read_text().splitlines()[0]
    assert first.startswith(f"# generated by {words} from the netlists ")
    assert first.endswith(f", searched on {trim.shown(searched)}={trim.digest(searched)}")


# room to the windows

def readings(f0_hz, f0_open_hz, q=2.0, q_open=2.0):
    return {"f0_hz": f0_hz, "f0_open_hz": f0_open_hz, "q": q, "q_open": q_open}


@pytest.mark.parametrize("loaded, unloaded, f0_room", [
    ("978.0", "990.0", 0.8),
    ("990.0", "978.0", 0.8),
    (1000.0, 1022.0, 0.8),
    (1022.0, 1000.0, 0.8),
    (970.0, 1000.0, 0.0),
    (969.9, 1000.0, -0.01),
    (970.1, 1000.0, 0.01),
    (1000.0, 1030.1, -0.01),
    (1000.0, 1029.9, 0.01),
])
def test_f0_room_of_the_worse_reading(loaded, unloaded, f0_room):
    found, q_room = trim.room(readings(loaded, unloaded), 1000, 2.0)
    assert found == pytest.approx(f0_room, abs=1e-9) and q_room == pytest.approx(10)


@pytest.mark.parametrize("loaded, unloaded, q_room", [
    (1.9, 2.1, 5.0),
    (2.1, 1.9, 5.0),
    (1.95, 2.1, 5.0),
    (2.1, 1.95, 5.0),
    (1.7998, 2.0, -0.01),
    (1.8002, 2.0, 0.01),
    (2.0, 2.2002, -0.01),
    (2.0, 2.1998, 0.01),
])
def test_q_room_of_the_worse_reading(loaded, unloaded, q_room):
    f0_room, found = trim.room(readings(1000, 1000, loaded, unloaded), 1000, 2.0)
    assert found == pytest.approx(q_room, abs=1e-9) and f0_room == pytest.approx(3)


def test_least_room_in_both_orders():
    rows = [{"corner": "tt", "f0_room": 0.5}, {"corner": "ss_cold", "f0_room": 0.3}]
    assert trim.least(rows, "f0_room")["corner"] == "ss_cold"
    assert trim.least(rows[::-1], "f0_room")["corner"] == "ss_cold"
    rows[1]["f0_room"] = 0.5
    assert trim.least(rows, "f0_room")["corner"] == "tt"


# no code fits, and bpf_trim on the stored codes

SETTINGS = [("1k", "3.61n", 1000, 2.0), ("8k", "28.9n", 8000, 2.0)]


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    # the ideal stand-in gives 1 kHz per code and per nA of IREF, so even code 16 is far above 1 kHz
    folder = tmp_path_factory.mktemp("standin")
    codes = folder / "codes.csv"
    trim.trim(limits=CASES / "tt.limits.toml", searched=STANDIN, codes=codes, runs=folder / "runs",
              jobs=1, settings=SETTINGS, report=lambda line: None)
    return STANDIN, codes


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
    netlist, codes = standin
    result = bench(tmp_path, netlist, codes)
    assert result.returncode == 0, result.stderr
    readings = printed(result.stdout, "f0_1k_hz")
    assert len(readings) == 2
    assert all(value > 1030 for value in readings)


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    # run as signoff runs it, on the extraction the codes were searched on, with no argument, and with
    # the old variable naming other tt codes
    if not trim.EXTRACTED.is_file():
        pytest.fail(f"no {trim.EXTRACTED}; run {trim.EXTRACT}")
    folder = tmp_path_factory.mktemp("bpf_trim")
    other = folder / "other_codes.csv"
    other.write_text((CASES / "good.csv").read_text().replace("tt,1k,41,6,", "tt,1k,20,6,")
                     .replace("tt,8k,44,8,", "tt,8k,20,8,"))
    return bench(folder, trim.EXTRACTED, VOUTRIM_CODES=str(other))


def test_bench_on_the_stored_codes(signoff_run):
    assert signoff_run.returncode == 0, signoff_run.stderr
    for name, low, high in (("f0_1k_hz", 970, 1030), ("f0_8k_hz", 7760, 8240), ("q_1k", 1.8, 2.2), ("q_8k", 1.8, 2.2)):
        values = printed(signoff_run.stdout, name)
        assert len(values) == 2 and all(low <= value <= high for value in values), (name, values)


def test_bench_reads_the_stored_figures_again(signoff_run):
    # the search's last step and the bench simulate the same extraction at the same codes
    codes, _ = trim.read_codes(trim.CODES)
    for setting in ("1k", "8k"):
        row = trim.stored(codes, "tt", setting)
        readings = printed(signoff_run.stdout, f"f0_{setting}_hz")
        assert readings == pytest.approx([row["f0_hz"], row["f0_open_hz"]], rel=1e-4), (setting, readings)
        readings = printed(signoff_run.stdout, f"q_{setting}")
        assert readings == pytest.approx([row["q"], row["q_open"]], rel=1e-3), (setting, readings)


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


# a code near the edge of the f0 window, searched without and with wiring

# 49.39 pA gives code 20 987.8 Hz unloaded and 987.8 Hz x 20 pF / 20.2 pF = 978.0 Hz with the 0.2 pF load,
# -2.2 % of 1 kHz, and code 21 reads +3.7 % unloaded, so the search keeps code 20
NEAR_EDGE = [("1k", "49.39p", 1000, 2.0)]

# wiring on BP and LP, which lowers f0 by 1.1 % loaded and unloaded as the extraction lowers the filter's
WIRING = "0.2247p"


@pytest.fixture(scope="module")
def near_edge(tmp_path_factory):
    folder = tmp_path_factory.mktemp("near_edge")
    wired = folder / "wired.spice"
    wired.write_text(STANDIN.read_text().replace(".ends", f"cwbp BP VSS {WIRING}\ncwlp LP VSS {WIRING}\n.ends"))
    searches = {}
    for name, netlist in (("schematic", STANDIN), ("wired", wired)):
        lines = []
        rows = trim.trim(limits=CASES / "tt.limits.toml", searched=netlist, codes=folder / f"{name}.csv",
                         runs=folder / name, jobs=1, settings=NEAR_EDGE, report=lines.append)
        searches[name] = (rows[0], lines, folder / f"{name}.csv", netlist)
    return searches


def test_room_of_a_code_near_the_edge(near_edge):
    row, lines, _, _ = near_edge["schematic"]
    assert (row["f0_code"], row["no_f0_code"]) == (20, 0)
    assert float(row["f0_hz"]) == pytest.approx(987.8 * 20 / 20.2, rel=5e-4)
    assert float(row["f0_open_hz"]) == pytest.approx(987.8, rel=5e-4)
    assert row["f0_room"] == pytest.approx(3 - 2.2, abs=0.05)
    table = [line.split() for line in lines]
    assert ["trim:", "tt", "1k", "20", "4", f"{row['f0_room']:.2f}", "%", f"{row['q_room']:.2f}", "%"] in table
    assert f"trim: least room to the f0 window of +-3 %: {row['f0_room']:.2f} % (tt at 1k)" in lines


def test_wiring_moves_the_kept_code(near_edge):
    # code 20 would read 978.0 Hz x 0.989 = 967.3 Hz with the wiring, -3.3 %, and code 21 reads
    # 1037.2 Hz x 20 pF / 20.22 pF = 1025.7 Hz unloaded, +2.6 %
    row, _, codes, netlist = near_edge["wired"]
    assert (row["f0_code"], row["no_f0_code"]) == (21, 0)
    assert float(row["f0_open_hz"]) == pytest.approx(21 * 49.39 * 20 / 20.2247, rel=5e-4)
    assert row["f0_room"] == pytest.approx(3 - 2.57, abs=0.05)
    _, hashes = trim.read_codes(codes)
    assert hashes[trim.shown(netlist)] == trim.digest(netlist)
