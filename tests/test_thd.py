import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, committed_deck, figures, header, models, netlist, run_ngspice
from voutrim import thd
from voutrim.filterbench import VCM, filter_lines
from voutrim.thd import ThdError

CASES = ROOT / "tests" / "cases" / "thd"
POST = ROOT / "benches" / "thd.py"
FREQUENCY = 1000.0
NAME = "record_1k"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# n of the 13.85/1 input finger at the 1 kHz unit tail and its own source-bulk voltage, tt 27 °C,
# printed by bpf_model in the adoption run (Band-pass filter, section Model)
N_1K = 1.356

# figures of the committed run in the order the post script prints them
RUN_FIGURES = [("thd_1k_pct", 0.4), ("thd_8k_pct", 0.25), ("thd_1k_pct", 0.3), ("thd_8k_pct", 0.27),
               ("thd75_1k_pct", 1.9), ("thd75_8k_pct", 2.0)]
ASSIGNED = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


def generator():
    spec = importlib.util.spec_from_file_location("bpf_thd", ROOT / "benches" / "bpf_thd.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def percent(name):
    return 100 * thd.thd(*thd.read_record(CASES / name, NAME), FREQUENCY)


def grid(periods, points, frequency=FREQUENCY):
    time = np.arange(int(round(periods * points)) + 1) / (points * frequency)
    return time, np.sin(2 * np.pi * frequency * time) + 0.02 * np.sin(6 * np.pi * frequency * time)


# committed records

@pytest.mark.parametrize("name, expected", [
    ("sine.dat", 0.0),
    ("third_1pct.dat", 1.0),
    ("third_3pct.dat", 3.0),
    ("second_2pct.dat", 2.0),
    ("below_limit.dat", 0.99),
    ("above_limit.dat", 1.01),
])
def test_thd_of_known_records(name, expected):
    assert percent(name) == pytest.approx(expected, abs=1e-6)


def test_limit_cases_fall_on_either_side():
    assert percent("below_limit.dat") < 1 < percent("above_limit.dat")


def test_harmonics_land_in_their_own_bins():
    amplitudes, periods = thd.harmonics(*thd.read_record(CASES / "second_2pct.dat", NAME), FREQUENCY)
    assert periods == 4
    assert amplitudes[0] == pytest.approx(0.015, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.0003, rel=1e-6)
    assert np.all(amplitudes[2:] < 1e-12)


@pytest.mark.parametrize("name, message", [
    ("fraction.dat", "4.5 periods"),
    ("coarse.dat", "16 points a period"),
    ("empty.dat", "is empty"),
    ("header_only.dat", "no samples"),
    ("garbled.dat", "line 101: -nan is not a number"),
    ("absent.dat", "wrote no file"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(ThdError, match=message):
        percent(name)


def test_binary_record_fails(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\x00\xff\xfe time record_1k\n")
    with pytest.raises(ThdError, match="binary.dat is not text"):
        thd.read_record(path, NAME)


# whole periods and sampling

def test_record_without_its_closing_sample_gives_the_same_thd():
    time, value = grid(4, 64)
    assert thd.thd(time[:-1], value[:-1], FREQUENCY) == pytest.approx(thd.thd(time, value, FREQUENCY), rel=1e-9)
    assert thd.thd(time, value, FREQUENCY) == pytest.approx(0.02, rel=1e-9)


def test_period_tolerance_is_held():
    time, value = grid(4, 64)
    inside = FREQUENCY * (1 + 0.5 * thd.PERIOD_TOLERANCE / 4)
    outside = FREQUENCY * (1 + 2 * thd.PERIOD_TOLERANCE / 4)
    assert thd.harmonics(time, value, inside)[1] == 4
    with pytest.raises(ThdError, match="not a whole number"):
        thd.harmonics(time, value, outside)


@pytest.mark.parametrize("excess, whole", [(0.5e-3, True), (-0.5e-3, True), (1.5e-3, False), (-1.5e-3, False)])
def test_span_within_the_period_tolerance(excess, whole):
    # 256 steps over 4 periods and excess of a period
    time = np.arange(257) * (4 + excess) / (256 * FREQUENCY)
    value = np.sin(2 * np.pi * FREQUENCY * time) + 0.02 * np.sin(6 * np.pi * FREQUENCY * time)
    if whole:
        assert thd.harmonics(time, value, FREQUENCY)[1] == 4
        assert thd.thd(time, value, FREQUENCY) == pytest.approx(0.02, abs=1e-4)
    else:
        with pytest.raises(ThdError, match="not a whole number"):
            thd.harmonics(time, value, FREQUENCY)


def test_fewest_points_a_period_pass():
    time, value = grid(4, thd.MIN_POINTS_PER_PERIOD)
    assert thd.thd(time, value, FREQUENCY) == pytest.approx(0.02, rel=1e-6)
    time, value = grid(4, thd.MIN_POINTS_PER_PERIOD - 1)
    with pytest.raises(ThdError, match="points a period"):
        thd.thd(time, value, FREQUENCY)


def test_uneven_samples_fail():
    time, value = grid(4, 64)
    time[10] += 0.01 * (time[1] - time[0])
    with pytest.raises(ThdError, match="evenly spaced"):
        thd.thd(time, value, FREQUENCY)


@pytest.mark.parametrize("shift, even", [(0.5e-3, True), (-0.5e-3, True), (1.5e-3, False), (-1.5e-3, False)])
def test_sample_time_within_the_step_tolerance(shift, even):
    # moving one sample by shift of a step changes the steps on either side of it by that much
    time, value = grid(4, 64)
    time[10] += shift * (time[1] - time[0])
    if even:
        assert thd.thd(time, value, FREQUENCY) == pytest.approx(0.02, rel=1e-3)
    else:
        with pytest.raises(ThdError, match="evenly spaced"):
            thd.thd(time, value, FREQUENCY)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_fundamental_at_its_floor(share):
    # a third harmonic of 1 V peak over a fundamental of share x 1e-9 V, so THD is 1e9/share by hand
    time, _ = grid(4, 64)
    value = np.sin(6 * np.pi * FREQUENCY * time) + share * 1e-9 * np.sin(2 * np.pi * FREQUENCY * time)
    assert np.max(np.abs(value)) == pytest.approx(1, abs=1e-6)
    if share < 1:
        with pytest.raises(ThdError, match="no component"):
            thd.thd(time, value, FREQUENCY)
    else:
        assert thd.thd(time, value, FREQUENCY) == pytest.approx(1e9 / share, rel=1e-4)


def test_flat_record_fails():
    time, _ = grid(4, 64)
    with pytest.raises(ThdError, match="no component"):
        thd.thd(time, np.full_like(time, 0.7), FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -1000.0, math.nan, "1000"])
def test_bad_frequency_fails(frequency):
    time, value = grid(4, 64)
    with pytest.raises(ThdError, match="not a positive number"):
        thd.thd(time, value, frequency)


# post script on the committed run

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    (folder / "deck.out").rename(folder / "run.log")
    return folder


def test_post_prints_every_figure_in_order(run):
    result = post(run)
    assert result.returncode == 0, result.stderr
    found = [(name, float(value)) for name, value in ASSIGNED.findall(result.stdout)]
    assert [name for name, _ in found] == [name for name, _ in RUN_FIGURES]
    for (_, value), (_, expected) in zip(found, RUN_FIGURES):
        assert value == pytest.approx(expected, rel=1e-4)


def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "thd_8k_unloaded.dat").unlink(), "wrote no file"),
    (lambda folder: (folder / "thd75_1k_loaded.dat").write_text(""), "is empty"),
    (lambda folder: garble(folder / "thd_1k_loaded.dat"), "not a number"),
    (lambda folder: (folder / "run.log").unlink(), "no deck output"),
    (lambda folder: (folder / "run.log").write_text("sine_1k_hz = 1.0060000000e+03\n"), "printed no sine_8k_hz"),
    (lambda folder: (folder / "run.log").write_text("sine_1k_hz = 1.0060000000e+03\nsine_8k_hz = 8000\n"),
     "not a whole number"),
])
def test_post_fails_without_a_figure(run, spoil, message):
    spoil(run)
    result = post(run)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not ASSIGNED.search(result.stdout), result.stdout


# deck

def test_committed_deck_matches_generator():
    assert (ROOT / "benches" / "bpf_thd.sp").read_text() == generator().deck(), "rerun benches/bpf_thd.py"


def test_deck_writes_every_record_the_post_script_reads():
    module = generator()
    written = re.findall(r"(?m)^wrdata (\S+) (\S+)$", (ROOT / "benches" / "bpf_thd.sp").read_text())
    read = [(module.record_file(prefix, tag, loaded), module.signal(tag))
            for prefix, _, loaded in module.RECORDS for tag, *_ in module.SETTINGS]
    assert sorted(written) == sorted(read)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    deck = committed_deck("bpf_thd")
    folder = tmp_path_factory.mktemp("bpf_thd")
    output = run_ngspice(deck, folder, "bpf_thd")
    (folder / "run.log").write_text(output)
    return folder, output


def readings(text, name):
    return [float(value) for value in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)]


def test_sine_sits_at_the_loaded_f0(typical):
    _, output = typical
    for tag in ("1k", "8k"):
        loaded, _ = readings(output, f"f0_{tag}_hz")
        assert readings(output, f"sine_{tag}_hz") == [round(loaded)]


# each headroom figure, the device whose own VDS it is, and the instances read; ngspice gives a PMOS its VSD
HEADROOM = {"vds_pair": ("xmina1", "nfet"), "vsd_pmirror": ("xmpmira", "pfet"), "vds_nmirror": ("xmnmiro", "nfet")}
INSTANCES = {"d": "xd", "unit": "xa"}


def headroom_deck(codes):
    lines = [
        "filter headroom at the kept codes",
        f".lib {models()} tt",
        f".include {netlist('bpf')}",
        ".option gmin=1e-15",
        "",
        ".param vdd=1.5",
        f".param vcm={VCM:.2f}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vcm VCM VSS {vcm}",
        "vin VIN VCM dc 0 ac 1",
        "",
    ]
    for tag, iref, *_ in generator().SETTINGS:
        lines += filter_lines(tag, iref, "VIN", *codes[tag]) + [""]

    lines += [".control", "op"]
    names = []
    for tag in codes:
        for label, instance in INSTANCES.items():
            for quantity, (device, kind) in HEADROOM.items():
                names.append(f"{quantity}_{label}_{tag}")
                lines.append(f"let {names[-1]} = @m.x{tag}.{instance}.{device}.msky130_fd_pr__{kind}_01v8[vds]")
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def test_headroom_against_its_devices(typical, tmp_path):
    _, output = typical
    tags = [tag for tag, *_ in generator().SETTINGS]
    kept = figures(output, [f"{kind}_code_{tag}" for tag in tags for kind in ("f0", "q")])
    codes = {tag: (round(kept[f"f0_code_{tag}"]), round(kept[f"q_code_{tag}"])) for tag in tags}

    # OTA D at the kept Q codes sits 4.5 mV to 11 mV from the unit in each figure
    deck, names = headroom_deck(codes)
    expected = figures(run_ngspice(deck, tmp_path, "headroom"), names)
    found = figures(output, names)
    apart = {name: (found[name], expected[name]) for name in names if abs(found[name] - expected[name]) > 1e-3}
    assert not apart, apart


def test_filter_meets_the_thd_rows_at_tt(typical):
    folder, _ = typical
    result = post(folder)
    assert result.returncode == 0, result.stderr
    for tag in ("1k", "8k"):
        values = readings(result.stdout, f"thd_{tag}_pct")
        assert len(values) == 2 and all(0 < value < 1 for value in values), values
        assert len(readings(result.stdout, f"thd75_{tag}_pct")) == 1


# ota against the tanh law

def ota_deck(amplitude, frequency, points):
    step = 1 / (frequency * points)
    return "\n".join([
        "ota output current distortion",
        header(),
        ".option gmin=1e-15",
        "",
        "vdd VDD 0 1.5",
        "vss VSS 0 0",
        "vcm CM VSS 0.7",
        f"vid VID VSS dc 0 sin(0 {amplitude:g} {frequency:g})",
        "einp INP CM VID VSS 0.5",
        "einn INN CM VID VSS -0.5",
        "idac IDAC VSS 4.51n",
        "xbias VDD VSS IDAC VBN VCN VCP bias",
        "xdut VDD VSS INP INN OUT VBN VCN VCP ota",
        "vhold OUT VSS 0.7",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {step:g} {3 / frequency:g} {1 / frequency:g} {step:g}",
        "linearize i(vhold)",
        "wrdata current.dat i(vhold)",
        ".endc",
        ".end",
    ]) + "\n"


def test_ota_current_distortion_against_the_tanh_law(tmp_path):
    amplitude, frequency = 0.015, 1000.0
    run_ngspice(ota_deck(amplitude, frequency, 128), tmp_path, "ota_thd")
    time, current = thd.read_record(tmp_path / "current.dat", "i(vhold)")

    # third harmonic of Itail tanh(x sin wt) over its fundamental
    x = amplitude / (2 * N_1K * BOLTZMANN * 300.15 / CHARGE)
    hand = x ** 2 / 12

    amplitudes, _ = thd.harmonics(time, current, frequency)
    assert 0.8 < amplitudes[2] / amplitudes[0] / hand < 1.25, amplitudes / amplitudes[0]
    assert 0.75 < thd.thd(time, current, frequency) / hand < 1.5
