import re

import pytest

from conftest import OutputError, ROOT, figures, models, names_kit, netlist, run_ngspice

DECK = ROOT / "benches" / "dacq4_dc.sp"
CASES = ROOT / "tests" / "cases" / "dacq4"
IDEAL_BIAS = CASES / "ideal_bias.spice"
IDEAL_DAMPBIAS = CASES / "ideal_dampbias.spice"
SETTINGS = ("1k", "8k")
IUNIT = {"1k": 4.51e-9, "8k": 36.1e-9}

# rows of the sign-off configuration, as minimums in sixteenths
ROWS = {"damp_step_min_1k": 0.5, "damp_step_min_8k": 0.5}
NAMES = [f"{figure}_{setting}" for figure in ("damp_fixed", "sixteenth", "damp_step_min") for setting in SETTINGS]

FIXED = "sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0"
UNIT = "sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0"


def deck(dacq4, bias=IDEAL_BIAS, dampbias=IDEAL_DAMPBIAS):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|include)\b", line)]
    return "\n".join([
        lines[0],
        f".lib {models()} tt",
        f".include {dacq4}",
        f".include {bias}",
        f".include {dampbias}",
        *body,
        "",
    ])


def passes(name, value):
    return value >= ROWS[name]


# The stand-ins run on an ideal bias cell that puts VBN at 0.1 V per nanoampere
# of unit tail. The real cell sets VBN on a subthreshold diode, from which a B
# source cannot recover the tail exactly enough for the 0.49 and 0.51 cases.
# They sink into an ideal damping bias as well, so their decks name no kit
# device and run without the kit library.
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    logs = {}

    def run(dacq4, bias=IDEAL_BIAS, dampbias=IDEAL_DAMPBIAS):
        key = (dacq4, bias, dampbias)
        if key not in logs:
            logs[key] = run_ngspice(deck(*key), tmp_path_factory.mktemp(dacq4.stem))
        return logs[key]

    return run


def failed_run(dacq4, folder):
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice(deck(dacq4), folder)
    return (folder / "run.out").read_text()


# ideal stand-in

def test_ideal_dacq4(bench):
    found = figures(bench(CASES / "ideal.spice"), NAMES)
    assert found == pytest.approx(dict.fromkeys(NAMES, 1.0), abs=1e-5)


# just past and just inside the rows

@pytest.mark.parametrize("case, step, passing", [
    ("step_0p49", 0.49, False),
    ("step_0p51", 0.51, True),
])
def test_rows_at_their_limit(bench, case, step, passing):
    found = figures(bench(CASES / f"{case}.spice"), NAMES)
    for setting in SETTINGS:
        name = f"damp_step_min_{setting}"
        assert found[name] == pytest.approx(step, abs=1e-5), name
        assert passes(name, found[name]) is passing, name
        assert found[f"damp_fixed_{setting}"] == pytest.approx(1.0, abs=1e-5)
        assert found[f"sixteenth_{setting}"] == pytest.approx((14 + step) / 15, abs=1e-5)


# least step

@pytest.mark.parametrize("case, step_1k, step_8k", [
    ("early_1k_late_8k", 0.3, 0.6),
    ("late_1k_early_8k", 0.3, 0.6),
    ("two_steps_lower_first", 0.3, 0.4),
    ("two_steps_lower_last", 0.3, 0.4),
])
def test_least_step(bench, case, step_1k, step_8k):
    found = figures(bench(CASES / f"{case}.spice"), NAMES)
    assert found["damp_step_min_1k"] == pytest.approx(step_1k, abs=1e-5)
    assert found["damp_step_min_8k"] == pytest.approx(step_8k, abs=1e-5)


# missing and garbled stand-ins

def test_no_dacq4_subcircuit(tmp_path):
    text = failed_run(CASES / "no_dacq4.spice", tmp_path)
    for name in NAMES:
        with pytest.raises(OutputError):
            figures(text, [name])


def test_output_that_is_not_a_number(tmp_path):
    # every op fails and leaves no current to read, so the figures keep their
    # starting zero and both rows fail along with the run
    text = failed_run(CASES / "nan_output.spice", tmp_path)
    found = figures(text, NAMES)
    assert found == pytest.approx(dict.fromkeys(NAMES, 0.0), abs=1e-12)
    assert [name for name in ROWS if passes(name, found[name])] == []


# kit library

def test_stand_in_decks_name_no_kit_device(tmp_path):
    for case in sorted(CASES.glob("*.spice")):
        assert not names_kit(deck(case), tmp_path), case.name


def test_stand_in_reads_alike_on_the_damping_bias_cell(tmp_path):
    # the two settings' least steps differ, so a swapped setting would show
    case = CASES / "early_1k_late_8k.spice"
    ideal = figures(run_ngspice(deck(case), tmp_path / "ideal"), NAMES)
    cell = figures(run_ngspice(deck(case, dampbias=netlist("dampbias")), tmp_path / "cell"), NAMES)
    assert ".lib" not in (tmp_path / "ideal" / "run.sp").read_text()
    assert f".lib {models()} tt" in (tmp_path / "cell" / "run.sp").read_text()
    assert ideal["damp_step_min_8k"] == pytest.approx(0.6, abs=1e-5)
    assert cell == pytest.approx(ideal, abs=1e-6)


# real dacq4 at tt

@pytest.fixture(scope="module")
def real(bench):
    return figures(bench(netlist("dacq4"), netlist("bias"), netlist("dampbias")), NAMES)


def test_real_dacq4_meets_its_rows(real):
    assert {name: real[name] for name in ROWS if not passes(name, real[name])} == {}


def test_real_fixed_branch(real):
    for setting in SETTINGS:
        assert real[f"damp_fixed_{setting}"] == pytest.approx(1.0, rel=0.05), setting


def test_real_sixteenth_against_one_pair(real, tmp_path):
    # one 2/16 pair in series, mirrored from an 8/8 diode that carries the unit
    # tail. The drain is held at 0.5 V, near the damping bias node in the bench.
    lines = ["one Q unit pair against the 8/8 diode", f".lib {models()} tt", ".option gmin=1e-15"]
    for setting, current in IUNIT.items():
        lines += [
            f"iunit_{setting} 0 VBN_{setting} {current}",
            f"xdiode_{setting} VBN_{setting} VBN_{setting} 0 0 {FIXED}",
            f"vpair_{setting} D_{setting} 0 0.5",
            f"xtop_{setting} D_{setting} VBN_{setting} M_{setting} 0 {UNIT}",
            f"xbottom_{setting} M_{setting} VBN_{setting} 0 0 {UNIT}",
        ]
    lines += [".control", "op"]
    lines += [f"let pair_{setting} = -16 * i(vpair_{setting}) / {current}" for setting, current in IUNIT.items()]
    lines += ["print pair_1k pair_8k", ".endc", ".end", ""]
    pairs = figures(run_ngspice("\n".join(lines), tmp_path), ["pair_1k", "pair_8k"])

    for setting in SETTINGS:
        assert real[f"sixteenth_{setting}"] == pytest.approx(pairs[f"pair_{setting}"], rel=0.03), setting
