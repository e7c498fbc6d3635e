import collections
import dataclasses
import importlib.util
import math
import re

import pytest

from conftest import OutputError, ROOT, figures, models, run_ngspice
from voutrim.filterbench import searched
from voutrim.search import check_sweep, search, sweep

CASES = ROOT / "tests" / "cases" / "search"

# loaded over unloaded f0, with 0.2 pF on each 20 pF node
LOADED = 20 / 20.2
POINTS = 100

# seven search steps and the kept codes, each read loaded and then unloaded
ANALYSES = 16

# tag, IREF, f0 target (Hz), Q target
WINDOW = [("inside", "1n", 30e3, 2.0), ("below", "1n", 15e3, 2.0), ("above", "1n", 65e3, 2.0),
          ("edge_inside", "1n", 16e3 / 1.029, 2.0), ("edge_past", "1n", 16e3 / 1.031, 2.0)]
Q_ENDS = [("zero", "1n", 30e3, 2.5), ("top", "1n", 30e3, 40 / 31), ("over", "1n", 30e3, 40 / 36),
          ("q_inside", "1n", 30e3, 40 / 31 / 1.099), ("q_past", "1n", 30e3, 40 / 31 / 1.101)]
LOAD = [("loaded", "1n", 40.2e3, 2.0), ("unloaded", "2n", 78.8e3, 2.0)]
SPREAD = [("spread", "1n", 38.2e3, 1.98)]
TIES = [("f0tie", "1n", 30.5e3, 2.0), ("qtie", "1n", 30e3, 40 / 20.9)]
NEIGHBOURS = [("plus", "1n", 27.86e3, 2.0), ("minus", "1n", 35.82e3, 2.0)]
LOST = [("lost", "1n", 27.86e3, 2.0)]
PROBE = [("probe", "1n", 30e3, 40 / 22)]
GARBLED = [("garbled", "1n", 40.2e3, 2.0)]
STALE = [("stale", "1n", 30.3e3, 2.0)]
SECOND = [("second", "1n", 30.45e3, 2.0), ("qsecond", "1n", 30e3, 1.94)]

RUNS = [("ideal", WINDOW), ("ideal", Q_ENDS), ("ideal", LOAD), ("uneven", SPREAD), ("stuck", TIES),
        ("offset", NEIGHBOURS), ("wide", LOST), ("probe", PROBE), ("lsb", SECOND)]

STEP = re.compile(r"(?m)^search (\w+) step (\d) f0 code (\S+) Q code (\S+) f0 (\S+) (\S+) Q (\S+) (\S+)\s*$")
Step = collections.namedtuple("Step", "code qcode f0_loaded f0_unloaded q_loaded q_unloaded")


def generator():
    spec = importlib.util.spec_from_file_location("bpf_ac", ROOT / "benches" / "bpf_ac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BPF_AC = generator()


def deck(case, settings):
    netlist = CASES / f"{case}.spice"
    lines = BPF_AC.deck(settings, str(netlist), probes=False).splitlines()
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|include)\b", line)]
    return "\n".join([lines[0], f".lib {models()} tt", f".include {netlist}", *body, ""])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Log of one deck on one stand-in, each run once for the module."""
    logs = {}

    def run(case, settings):
        key = (case, tuple(settings))
        if key not in logs:
            logs[key] = run_ngspice(deck(case, settings), tmp_path_factory.mktemp(case))
        return logs[key]

    return run


def target(settings, tag):
    return next(f0 for name, _, f0, _ in settings if name == tag)


def q_target(settings, tag):
    return next(q for name, _, _, q in settings if name == tag)


def kept(text, tag):
    names = [f"f0_code_{tag}", f"q_code_{tag}", f"no_f0_code_{tag}", f"no_q_code_{tag}"]
    return tuple(figures(text, names).values())


def final(text, tag):
    """Loaded and unloaded values of each figure of the reading at the kept codes."""
    names = {"f0": f"f0_{tag}_hz", "q": f"q_{tag}", "gain": f"gain_{tag}_db", "phase": f"phase_{tag}_deg",
             "fpeak": f"fpeak_{tag}_hz", "no_code": f"no_code_{tag}"}
    found = {}
    for key, name in names.items():
        values = [float(value) for value in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)]
        assert len(values) == 2 and all(map(math.isfinite, values)), f"{name}: {values}"
        found[key] = values
    return found


def steps(text, tag):
    found = {}
    for match in STEP.finditer(text):
        if match[1] == tag:
            code, qcode, *values = map(float, match.groups()[2:])
            found[int(match[2])] = Step(int(code), int(qcode), *values)
    assert sorted(found) == list(range(1, 8)), f"{tag}: steps {sorted(found)}"
    return found


def check_reading(text, tag, per_code, f0_code, q_code, offset=0, f0_load=LOADED, q_load=1):
    # unloaded, a stand-in reads f0 = per_code * (code - offset), Q = 40/(16 + Q code) and a gain of Q/2
    unloaded = per_code * (f0_code - offset)
    q = 40 / (16 + q_code)
    found = final(text, tag)
    assert found["f0"] == pytest.approx([unloaded * f0_load, unloaded], rel=1e-3)
    assert found["q"] == pytest.approx([q * q_load, q], rel=5e-3)
    # the gain at f0 is the input gm over the damping gm, so the load leaves it alone
    assert found["gain"] == pytest.approx([20 * math.log10(q / 2)] * 2, abs=0.05)
    assert found["phase"] == pytest.approx([0, 0], abs=0.5)
    assert found["no_code"] == [0, 0]
    for fpeak, f0 in zip(found["fpeak"], found["f0"]):
        assert abs(math.log10(fpeak / f0)) <= 0.5 / POINTS + 1e-9, (fpeak, f0)


def copy_errors(step, f0_target):
    return [abs(step.f0_loaded / f0_target - 1), abs(step.f0_unloaded / f0_target - 1)]


def candidates(found, f0_target):
    """Loaded and unloaded f0 errors of each f0 code tried at the kept Q code."""
    return {found[step].code: copy_errors(found[step], f0_target) for step in (3, 6, 7)}


def q_candidates(found, q_target):
    """Loaded and unloaded Q errors of each Q code tried at the predicted f0 code."""
    return {found[step].qcode: [abs(found[step].q_loaded / q_target - 1), abs(found[step].q_unloaded / q_target - 1)]
            for step in (3, 4, 5)}


# f0 code

def test_target_at_the_predicted_code(bench):
    # The readings at code 40 average 40 kHz * sqrt(20/20.2) = 39.80 kHz, so the predicted
    # code is round(40 * 30 / 39.80) = 30. Its worse reading is the loaded one, 1.0 % low,
    # and codes 29 and 31 are more than 3 % off.
    text = bench("ideal", WINDOW)
    assert kept(text, "inside") == (30, 4, 0, 0)
    check_reading(text, "inside", 1e3, 30, 4)
    found = steps(text, "inside")
    assert [(step.code, step.qcode) for step in found.values()] == [
        (40, 4), (40, 12), (30, 4), (30, 3), (30, 5), (29, 4), (31, 4)]


@pytest.mark.parametrize("tag, predicted, best", [("plus", 35, 36), ("minus", 45, 44)])
def test_best_code_next_to_the_predicted_one(bench, tag, predicted, best):
    # f0 is (code - 8) kHz, so the readings at code 40 average 32 kHz * 0.995 = 31.84 kHz.
    # plus: 40 * 27.86 / 31.84 predicts 35, but 28 kHz is reached at code 36 (0.5 % worse error).
    # minus: 40 * 35.82 / 31.84 predicts 45, but 36 kHz is reached at code 44.
    text = bench("offset", NEIGHBOURS)
    assert steps(text, tag)[3].code == predicted
    assert kept(text, tag) == (best, 4, 0, 0)
    check_reading(text, tag, 1e3, best, 4, offset=8)


@pytest.mark.parametrize("tag, codes, edge", [
    ("below", [16, 16, 17], 16),
    ("above", [63, 62, 63], 63),
])
def test_f0_target_outside_the_window(bench, tag, codes, edge):
    # 15 kHz predicts code 15 and 65 kHz code 65, each clamped to the window. The edge code
    # misses by 6.7 % (16 kHz unloaded) and 4.0 % (62.4 kHz loaded).
    text = bench("ideal", WINDOW)
    found = steps(text, tag)
    assert [found[step].code for step in (3, 6, 7)] == codes
    assert kept(text, tag) == (edge, 4, 1, 0)
    check_reading(text, tag, 1e3, edge, 4)


@pytest.mark.parametrize("tag, miss, flag", [("edge_inside", 0.029, 0), ("edge_past", 0.031, 1)])
def test_f0_flag_at_its_tolerance(bench, tag, miss, flag):
    # code 16 reads 15.84 and 16.00 kHz, and the unloaded reading is the worse one for a target below both
    text = bench("ideal", WINDOW)
    assert kept(text, tag) == (16, 4, flag, 0)
    readings = final(text, tag)["f0"]
    assert max(abs(f0 / target(WINDOW, tag) - 1) for f0 in readings) == pytest.approx(miss, abs=1e-4)


# Q code

@pytest.mark.parametrize("tag, q_code", [("zero", 0), ("top", 15)])
def test_q_target_at_the_window_ends(bench, tag, q_code):
    # 1/Q = (16 + Q code)/40 is interpolated exactly, so the target 40/(16 + n) gives code n
    text = bench("ideal", Q_ENDS)
    assert steps(text, tag)[3].qcode == q_code
    assert kept(text, tag) == (30, q_code, 0, 0)
    check_reading(text, tag, 1e3, 30, q_code)


def test_q_target_beyond_code_15(bench):
    # 40/36 needs Q code 20, and code 15 misses by 36/31 - 1 = 16 %
    text = bench("ideal", Q_ENDS)
    assert [steps(text, "over")[step].qcode for step in (3, 4, 5)] == [15, 14, 15]
    assert kept(text, "over") == (30, 15, 0, 1)
    check_reading(text, "over", 1e3, 30, 15)


@pytest.mark.parametrize("tag, miss, flag", [("q_inside", 0.099, 0), ("q_past", 0.101, 1)])
def test_q_flag_at_its_tolerance(bench, tag, miss, flag):
    # Q code 15 gives 40/31 = 1.290 by hand, and the readings are within 0.03 % of that
    text = bench("ideal", Q_ENDS)
    assert kept(text, tag) == (30, 15, 0, flag)
    readings = final(text, tag)["q"]
    assert max(abs(q / q_target(Q_ENDS, tag) - 1) for q in readings) == pytest.approx(miss, abs=5e-4)


# loaded and unloaded

@pytest.mark.parametrize("tag, per_code, worse, alone", [
    ("loaded", 1e3, 0, 41),
    ("unloaded", 2e3, 1, 39),
])
def test_worse_reading_decides(bench, tag, per_code, worse, alone):
    # Unloaded f0 is the code times the per-code step, and loaded f0 is 0.990 of that.
    # loaded, 40.2 kHz at 1 kHz per code: code 40 reads 39.60 (-1.48 %) and 40.00 (-0.50 %),
    # code 41 reads 40.59 (+0.98 %) and 41.00 (+1.99 %), so 40 is kept although the loaded
    # reading alone is nearer at 41.
    # unloaded, 78.8 kHz at 2 kHz per code (IREF 2n): code 40 reads 79.21 (+0.52 %) and
    # 80.00 (+1.52 %), code 39 reads 77.23 (-1.99 %) and 78.00 (-1.02 %), so 40 is kept
    # although the unloaded reading alone is nearer at 39.
    text = bench("ideal", LOAD)
    f0_target = target(LOAD, tag)
    assert kept(text, tag) == (40, 4, 0, 0)
    check_reading(text, tag, per_code, 40, 4)

    found = steps(text, tag)
    errors = candidates(found, f0_target)
    assert sorted(errors) == [39, 40, 41]
    assert min(errors, key=lambda code: max(errors[code])) == 40
    assert min(errors, key=lambda code: errors[code][worse]) == alone
    assert errors[40][worse] == max(errors[40])


def test_worse_reading_against_the_nearest_one(bench):
    # With equal 20 pF nodes the worse-reading and nearest-reading rules part only within
    # 0.01 % of the target. uneven.spice has 1 pF on BP and 20 pF on LP, so the load moves
    # f0 by -9.2 % and Q by +9.0 %, each more than a code step.
    # f0 at 38.2 kHz: code 39 reads 35.43 and 39.00 kHz, code 40 36.33 and 40.00, code 41
    # 37.24 and 41.00. The worse readings are 7.3, 4.9 and 7.3 % off, so 40 is kept and
    # flagged, while the nearest single reading (39.00) and the unloaded alone pick 39 and
    # the loaded alone 41.
    # Q at 1.98: Q code 4 reads 2.180 and 2.000, code 5 2.076 and 1.905, code 6 1.982 and
    # 1.818. The worse readings are 10.1, 4.9 and 8.2 % off, so 5 is kept, while the nearest
    # single reading (1.982) and the loaded alone pick 6 and the unloaded alone 4.
    text = bench("uneven", SPREAD)
    assert kept(text, "spread") == (40, 5, 1, 0)
    check_reading(text, "spread", 1e3, 40, 5, f0_load=math.sqrt(20 / 24.24), q_load=math.sqrt(24 / 20.2))

    found = steps(text, "spread")
    rules = {"worse": max, "nearest": min, "loaded": lambda pair: pair[0], "unloaded": lambda pair: pair[1]}
    for errors, picks in ((candidates(found, 38.2e3), (40, 39, 41, 39)), (q_candidates(found, 1.98), (5, 6, 6, 4))):
        assert [min(errors, key=lambda code: rule(errors[code])) for rule in rules.values()] == list(picks)


def test_first_candidate_kept_on_a_tie(bench):
    # stuck.spice ignores bit 0 of each code, so f0 codes 30 and 31 read alike, as do Q codes
    # 4 and 5. For f0tie 30.5 kHz predicts code round(30.5/0.995) = 31, and its twin 30 is
    # read in step 6. For qtie Q 40/20.9 interpolates to Q code 4.9, so 5 is read before 4.
    text = bench("stuck", TIES)
    f0_twins = steps(text, "f0tie")
    q_twins = steps(text, "qtie")
    assert (f0_twins[3].qcode, f0_twins[5].qcode) == (4, 5) and f0_twins[3][2:] == f0_twins[5][2:]
    assert (f0_twins[3].code, f0_twins[6].code) == (31, 30) and f0_twins[3][2:] == f0_twins[6][2:]
    assert (q_twins[3].qcode, q_twins[4].qcode) == (5, 4) and q_twins[3][2:] == q_twins[4][2:]

    assert kept(text, "f0tie") == (31, 4, 0, 0)
    assert kept(text, "qtie") == (30, 5, 0, 0)
    check_reading(text, "f0tie", 1e3, 30, 4)
    check_reading(text, "qtie", 1e3, 30, 4)


@pytest.mark.parametrize("tag, kind", [("second", "f0"), ("qsecond", "Q")])
def test_second_candidate_beats_the_first_and_the_third(bench, tag, kind):
    # lsb.spice reads each odd code 2 codes high, so the first candidate, when odd, is the worst.
    # second: 40 * 30.45 / 39.80 predicts f0 code 31, which reads 33.00 kHz (8.4 % off). Code 30
    # reads 29.70 and 30.00 kHz (2.5 %) and code 32 31.68 and 32.00 kHz (5.1 %).
    # qsecond: the Q probes are at even codes, so Q 1.94 interpolates to Q code 4.6 and 5 is read
    # first at 40/23 = 1.739 (10.4 % off), then 4 at 2.000 (3.1 %) and 6 at 1.818 (6.3 %).
    # The third candidate beats the first but not the second, so a pick that compares each
    # candidate with the first one instead of with the best so far keeps the third.
    text = bench("lsb", SECOND)
    found = steps(text, tag)
    if kind == "f0":
        errors = candidates(found, target(SECOND, tag))
        order = [found[step].code for step in (3, 6, 7)]
        assert order == [31, 30, 32]
    else:
        errors = q_candidates(found, q_target(SECOND, tag))
        order = [found[step].qcode for step in (3, 4, 5)]
        assert order == [5, 4, 6]
    first, second, third = (max(errors[code]) for code in order)
    assert second < third < first

    assert kept(text, tag) == (30, 4, 0, 0)
    check_reading(text, tag, 1e3, 30, 4)


# lost -3 dB points

def test_lost_edge_at_the_best_neighbour(bench):
    # Code 36 would be kept as in test_best_code_next_to_the_predicted_one, but wide.spice
    # drops Q there to 0.02, which puts both -3 dB points (about 0.56 kHz and 1.4 MHz) outside
    # the sweep. Its f0 from the peak is only 1.2 % off, yet code 35 (4.0 % off, flagged) is kept.
    text = bench("wide", LOST)
    found = steps(text, "lost")
    lost = found[7]
    assert (lost.code, lost.qcode) == (36, 4)
    assert max(lost.q_loaded, lost.q_unloaded) < 0.05
    assert max(copy_errors(lost, target(LOST, "lost"))) < 0.02

    assert kept(text, "lost") == (35, 4, 1, 0)
    assert max(copy_errors(found[3], target(LOST, "lost"))) == pytest.approx(0.0405, abs=0.001)
    check_reading(text, "lost", 1e3, 35, 4, offset=8)


def test_lost_edge_at_the_first_probe(bench):
    # Without the Q code 4 probe the search starts from Q code 8 and keeps 7, the nearest of
    # 7, 8 and 9 to Q code 6 (1.739 against 1.818, 4.3 %). The f0 code still comes out right.
    text = bench("probe", PROBE)
    found = steps(text, "probe")
    assert max(found[1].q_loaded, found[1].q_unloaded) < 0.05
    assert [found[step].qcode for step in (3, 4, 5)] == [8, 7, 9]
    assert kept(text, "probe") == (30, 7, 0, 0)
    check_reading(text, "probe", 1e3, 30, 7)


# every run

@pytest.mark.parametrize("case, settings", RUNS, ids=[f"{case}-{settings[0][0]}" for case, settings in RUNS])
def test_analyses_per_setting(bench, case, settings):
    text = bench(case, settings)
    for tag, *_ in settings:
        assert figures(text, [f"analyses_{tag}"]) == {f"analyses_{tag}": ANALYSES}


# failed runs

def test_garbled_reading_fails_the_run(tmp_path):
    # the op at code 41 (step 7) fails
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice(deck("nan", GARBLED), tmp_path)


def test_failed_analysis_is_not_kept(tmp_path):
    # In nan_low.spice f0 is code * (1 + 0.002 * Q code) kHz. The probes predict code
    # round(40 * 30.3 / (40.32 * 0.995)) = 30, where Q code 4 reads 29.94 and 30.24 kHz (1.19 %
    # worse error) and Q code 5 30.00 and 30.30 kHz (0.99 %). Code 29 (step 6) fails its op and
    # must count as missing. If its reading is taken from step 5 instead, its 0.99 % beats the
    # 1.19 % at code 30 and code 31 (3.1 %), and the failed code is kept.
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice(deck("nan_low", STALE), tmp_path)
    text = (tmp_path / "run.out").read_text()
    assert steps(text, "stale")[6].code == 29
    assert kept(text, "stale")[0] != 29


def test_missing_subcircuit_fails_the_run(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice(deck("no_bpf", GARBLED), tmp_path)
    text = (tmp_path / "run.out").read_text()
    with pytest.raises(OutputError):
        figures(text, ["f0_code_garbled"])


# argument checks

def setting(**changes):
    return dataclasses.replace(searched("good", 1000, 2.0), **changes)


def test_good_setting_is_accepted():
    assert search([setting(), setting(tag="other")])


@pytest.mark.parametrize("changes", [
    {"tag": "1K"},
    {"tag": "one-k"},
    {"tag": ""},
    {"f0_sources": [f"vf{bit}_good" for bit in range(5)]},
    {"f0_sources": [f"vf{bit}_good" for bit in range(7)]},
    {"q_sources": [f"vq{bit}_good" for bit in range(3)]},
    {"f0_target": 0},
    {"f0_target": -1000},
    {"q_target": 0},
    {"q_target": -2.0},
    {"output": ""},
    {"output": "v(bp_good)\nv(lp_good)"},
    {"loads": []},
    {"loads": [("cbp_good", "0.2p")]},
    {"source": ""},
    {"source": "v(vin)\nv(vcm)"},
], ids=str)
def test_bad_setting(changes):
    with pytest.raises(ValueError):
        search([setting(**changes)])


@pytest.mark.parametrize("arguments", [
    {"analysis": "ac dec 100 10 1meg\nop"},
    {"high": "\r"},
], ids=str)
def test_bad_search_argument(arguments):
    with pytest.raises(ValueError):
        search([setting()], **arguments)


def test_repeated_tag():
    with pytest.raises(ValueError):
        search([setting(), setting()])


# swept band

def sweep_lines(lines):
    return sorted({line for line in lines if line.startswith("ac ")})


def test_band_of_one_setting():
    # Q floor 1: the -3 dB points lie at 0.618 and 1.618 of f0. Code 40 reads from 40/63 to 40/16
    # of a 1 kHz target inside the window, so the points run from 392.4 Hz to 4045 Hz, and
    # with 1.25 to spare from 313.9 Hz to 5056 Hz, which widens to 10^2.49 and 10^3.71 Hz
    assert sweep([1000]) == "ac dec 100 309.0295 5128.614"
    assert sweep_lines(search([setting()])) == ["ac dec 100 309.0295 5128.614"]


def test_settings_of_one_deck_share_the_union():
    # 8 kHz: 2511 Hz to 40451 Hz with the margin, so 10^4.61 Hz ends the sweep of both
    lines = search([setting(), setting(tag="other", f0_target=8000)])
    assert sweep_lines(lines) == ["ac dec 100 309.0295 40738.03"]
    assert sweep([8000, 1000]) == sweep([1000, 8000])


def test_band_on_the_points_of_a_sweep_through_whole_decades():
    # seven digits hold each end within 1e-4 of a step (2e-6 of its frequency) of a point of the
    # sweep from 10 Hz, with the start rounded down and the stop rounded up
    for targets in ([300], [1000, 8000], [2000], [300, 20000]):
        _, _, points, start, stop = sweep(targets).split()
        steps = [100 * math.log10(float(value)) for value in (start, stop)]
        assert points == "100"
        assert all(abs(step - round(step)) < 1e-4 for step in steps), (targets, steps)
        assert steps[0] <= round(steps[0]) and steps[1] >= round(steps[1]), (targets, steps)


@pytest.mark.parametrize("analysis, accepted", [
    # a 1 kHz target reads from 1000 * 40/63 * 0.618 = 392.40 Hz to 2500 * 1.618 = 4045.08 Hz
    ("ac dec 100 392.3 4045.2", True),
    ("ac dec 100 392.5 4045.2", False),
    ("ac dec 100 392.3 4045.0", False),
    ("ac dec 100 10 1meg", True),
    ("AC DEC 100 0.3923K 4.0452k", True),
], ids=str)
def test_sweep_just_holding_the_edges(analysis, accepted):
    if accepted:
        check_sweep(analysis, setting())
        assert search([setting()], analysis=analysis)
    else:
        with pytest.raises(ValueError, match="does not hold"):
            search([setting()], analysis=analysis)


@pytest.mark.parametrize("q_target, accepted", [(0.641, True), (0.638, False)])
def test_q_target_just_inside_the_band(q_target, accepted):
    # Below the floor of 1 the target Q sets the edges. The sweep of a 1 kHz target stops at
    # 5128.6 Hz, which the upper point at 2.5 kHz reaches at h = (R^2 - 1)/(2R) with R = 2.0515,
    # h = 0.7820 and Q = 1/(2h) = 0.6394; its start of 309.03 Hz is reached below that, at Q = 0.6378
    if accepted:
        assert search([setting(q_target=q_target)])
    else:
        with pytest.raises(ValueError, match="setting good reads -3 dB points"):
            search([setting(q_target=q_target)])


@pytest.mark.parametrize("analysis", [
    "ac dec 50 300 6k",
    "ac dec 1000 300 6k",
    "ac lin 1000 300 6k",
    "ac oct 100 300 6k",
    "ac dec 100 6k 300",
    "ac dec 100 0 6k",
    "ac dec 100 300",
    "ac dec 100 300 6k 7k",
    "ac dec 100 three 6k",
    "ac dec 100 300 6x",
    "ac dec 100 nan 6k",
    "op",
], ids=str)
def test_garbled_sweep_is_refused(analysis):
    with pytest.raises(ValueError, match="analysis"):
        search([setting()], analysis=analysis)


def test_no_target_gives_no_sweep():
    with pytest.raises(ValueError):
        sweep([])


@pytest.mark.parametrize("tag, f0_target, kept_code", [("low_end", 16e3, 16), ("high_end", 63e3, 63)])
def test_every_step_reads_both_edges_at_the_window_ends(tmp_path, tag, f0_target, kept_code):
    # Alone in its deck, a target at code 16 or 63 has code 40 reading 2.5 or 0.635 times it, and
    # Q code 15 gives the stand-in its least Q, 40/31. A lost edge would leave Q off by up to 1 %.
    settings = [(tag, "1n", f0_target, 40 / 31)]
    text = run_ngspice(deck("ideal", settings), tmp_path)
    found = steps(text, tag)
    for step in found.values():
        q = 40 / (16 + step.qcode)
        assert [step.q_loaded, step.q_unloaded] == pytest.approx([q, q], rel=1e-3), step
    assert kept(text, tag) == (kept_code, 15, 0, 0)
    check_reading(text, tag, 1e3, kept_code, 15)
