import re

import pytest

from conftest import OutputError, ROOT, figures, models, names_kit, netlist, run_ngspice

DECK = ROOT / "benches" / "dac6_dc.sp"
CASES = ROOT / "tests" / "cases" / "dac6"
IDEAL_BIAS = CASES / "ideal_bias.spice"
CODES = range(16, 64)
IREF = {"300": 1.08e-9, "1k": 3.61e-9, "8k": 28.9e-9}

# rows of the sign-off configuration, as (min, max)
ROWS = {
    "step_min_1k_lsb": (0.5, None),
    "step_min_8k_lsb": (0.5, None),
    "ratio40_1k": (0.95, 1.08),
    "ratio40_8k": (0.95, 1.08),
    "leak_300_lsb": (None, 0.25),
}
NAMES = list(ROWS) + ["leak_1k_lsb", "leak_8k_lsb"]
CODE_NAMES = [f"idac_{setting}_lsb_{code}" for setting in ("1k", "8k") for code in CODES]
VOLTAGES = ["v_iref_1k", "v_idac40_1k", "v_iref_8k", "v_idac40_8k"]

UNIT = "sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0"


def deck(dac, bias=IDEAL_BIAS, options=".option gmin=1e-15"):
    lines = DECK.read_text().splitlines()
    # the deck's rshunt only when asked, since its 15 fA at 1.5 V reads the ideal stand-in's
    # leakage off zero (test_shunt_on_the_ideal_stand_in)
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|include|option)\b", line)]
    return "\n".join([
        lines[0],
        f".lib {models()} tt",
        options,
        f".include {dac}",
        f".include {bias}",
        *body,
        "",
    ])


def passes(name, value):
    low, high = ROWS[name]
    return (low is None or value >= low) and (high is None or value <= high)


# The stand-ins sink into an ideal turnaround rather than the bias cell, so
# their decks name no kit device and run without the kit library. The DAC
# output is an ideal source, and the printed figures match the bias cell's.
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Log of the deck on one DAC netlist, each run once for the module."""
    logs = {}

    def run(dac, bias=IDEAL_BIAS):
        if (dac, bias) not in logs:
            logs[dac, bias] = run_ngspice(deck(dac, bias), tmp_path_factory.mktemp(dac.stem))
        return logs[dac, bias]

    return run


def failed_run(dac, folder):
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice(deck(dac), folder)
    return (folder / "run.out").read_text()


# ideal stand-in

def test_ideal_dac(bench):
    text = bench(CASES / "ideal.spice")
    found = figures(text, NAMES)
    assert found["step_min_1k_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert found["step_min_8k_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert found["ratio40_1k"] == pytest.approx(1.0, abs=1e-6)
    assert found["ratio40_8k"] == pytest.approx(1.0, abs=1e-6)
    for name in ("leak_300_lsb", "leak_1k_lsb", "leak_8k_lsb"):
        assert found[name] == pytest.approx(0.0, abs=1e-6)


def test_ideal_dac_every_code(bench):
    found = figures(bench(CASES / "ideal.spice"), CODE_NAMES)
    assert {name: value for name, value in found.items()
            if value != pytest.approx(int(name.rsplit("_", 1)[1]), abs=1e-5)} == {}


# just past and just inside each row

@pytest.mark.parametrize("case, values, passing", [
    ("step_0p49", {"step_min_1k_lsb": 0.49, "step_min_8k_lsb": 0.49}, False),
    ("step_0p51", {"step_min_1k_lsb": 0.51, "step_min_8k_lsb": 0.51}, True),
    ("gain_1p081", {"ratio40_1k": 1.081, "ratio40_8k": 1.081}, False),
    ("gain_1p079", {"ratio40_1k": 1.079, "ratio40_8k": 1.079}, True),
    ("gain_0p949", {"ratio40_1k": 0.949, "ratio40_8k": 0.949}, False),
    ("gain_0p951", {"ratio40_1k": 0.951, "ratio40_8k": 0.951}, True),
    ("leak_0p251", {"leak_300_lsb": 0.251}, False),
    ("leak_0p249", {"leak_300_lsb": 0.249}, True),
])
def test_rows_at_their_limits(bench, case, values, passing):
    found = figures(bench(CASES / f"{case}.spice"), NAMES)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, abs=1e-5), name
        assert passes(name, found[name]) is passing, name


@pytest.mark.parametrize("case, leak", [("leak_0p251", 0.251), ("leak_0p249", 0.249)])
def test_leakage_in_the_lsb_of_each_setting(bench, case, leak):
    # the stand-in leaks a fixed current, so each setting divides it by its own step
    found = figures(bench(CASES / f"{case}.spice"), NAMES)
    current = leak * IREF["300"] / 32
    for setting in ("1k", "8k"):
        assert found[f"leak_{setting}_lsb"] == pytest.approx(current / (IREF[setting] / 32), rel=1e-4)


# least step

@pytest.mark.parametrize("case, step_1k, step_8k", [
    ("early_1k_late_8k", 0.3, 0.6),
    ("late_1k_early_8k", 0.3, 0.6),
    ("two_steps_lower_first", 0.3, 0.4),
    ("two_steps_lower_last", 0.3, 0.4),
])
def test_least_step(bench, case, step_1k, step_8k):
    found = figures(bench(CASES / f"{case}.spice"), NAMES)
    assert found["step_min_1k_lsb"] == pytest.approx(step_1k, abs=1e-5)
    assert found["step_min_8k_lsb"] == pytest.approx(step_8k, abs=1e-5)


# missing and garbled stand-ins

def test_no_dac6_subcircuit(tmp_path):
    text = failed_run(CASES / "no_dac6.spice", tmp_path)
    for name in NAMES:
        with pytest.raises(OutputError):
            figures(text, [name])


def test_output_that_is_not_a_number(tmp_path):
    # ngspice refuses the square root of -1 at every op, so the run fails. The
    # leakage is never printed, and the other rows read zero and fail as well.
    text = failed_run(CASES / "nan_output.spice", tmp_path)
    with pytest.raises(OutputError):
        figures(text, ["leak_300_lsb"])
    found = figures(text, NAMES[:4])
    assert {name: value for name, value in found.items() if passes(name, value)} == {}


def test_one_code_that_is_not_a_number(tmp_path):
    # ngspice leaves a plot of zeros for the failed op at code 40, so the
    # code-40 and step rows fail along with the run
    text = failed_run(CASES / "nan_at_code_40.spice", tmp_path)
    found = figures(text, NAMES)
    assert found["ratio40_1k"] == found["ratio40_8k"] == 0.0
    assert found["step_min_1k_lsb"] == pytest.approx(-39.0, abs=1e-5)
    assert found["step_min_8k_lsb"] == pytest.approx(-39.0, abs=1e-5)
    assert found["leak_300_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_open_output(bench):
    # an open output runs clean and prints zero current at every code, which
    # fails the step and code-40 rows while the leakage row holds
    found = figures(bench(CASES / "open_output.spice"), NAMES)
    for name in ("step_min_1k_lsb", "step_min_8k_lsb", "ratio40_1k", "ratio40_8k"):
        assert found[name] == pytest.approx(0.0, abs=1e-9), name
        assert not passes(name, found[name]), name


# kit library

def test_stand_in_decks_name_no_kit_device(tmp_path):
    for case in sorted(CASES.glob("*.spice")):
        assert not names_kit(deck(case), tmp_path), case.name


def test_bias_cell_or_real_dac_keeps_the_kit_library(tmp_path):
    assert names_kit(deck(CASES / "ideal.spice", netlist("bias")), tmp_path)
    assert names_kit(deck(netlist("dac6")), tmp_path)


def test_kit_device_in_a_nested_include(tmp_path):
    (tmp_path / "outer.spice").write_text(".include inner.spice\n")
    (tmp_path / "inner.spice").write_text("xm1 D G S B SKY130_FD_PR__NFET_01V8 w=2 l=16\n")
    assert names_kit(deck(tmp_path / "outer.spice"), tmp_path)
    (tmp_path / "inner.spice").write_text("r1 D S 1k\n")
    assert not names_kit(deck(tmp_path / "outer.spice"), tmp_path)


def test_missing_include_keeps_the_kit_library(tmp_path):
    assert names_kit(deck(tmp_path / "absent.spice"), tmp_path)


def test_stand_in_reads_alike_on_the_bias_cell(tmp_path):
    # unequal steps, so a shifted or swapped code would show
    case = CASES / "two_steps_lower_first.spice"
    names = NAMES + CODE_NAMES
    ideal = figures(run_ngspice(deck(case), tmp_path / "ideal"), names)
    cell = figures(run_ngspice(deck(case, netlist("bias")), tmp_path / "cell"), names)
    assert ".lib" not in (tmp_path / "ideal" / "run.sp").read_text()
    assert f".lib {models()} tt" in (tmp_path / "cell" / "run.sp").read_text()
    assert ideal["step_min_1k_lsb"] == pytest.approx(0.3, abs=1e-5)
    assert cell == pytest.approx(ideal, abs=1e-6)


# real dac6 at tt

@pytest.fixture(scope="module")
def real(bench):
    return figures(bench(netlist("dac6"), netlist("bias")), NAMES + VOLTAGES)


def test_real_dac_meets_its_rows(real):
    assert {name: real[name] for name in ROWS if not passes(name, real[name])} == {}
    assert 0.5 < real["step_min_1k_lsb"] < 1.5
    assert 0.5 < real["step_min_8k_lsb"] < 1.5


def unit_currents(vgs, vds, folder):
    text = run_ngspice("\n".join([
        "dac unit at the reference and the output drain voltage",
        f".lib {models()} tt",
        ".option gmin=1e-15",
        f"vgate G 0 {vgs:.6f}",
        f"vref DREF 0 {vgs:.6f}",
        f"vout DOUT 0 {vds:.6f}",
        f"xref DREF G 0 0 {UNIT}",
        f"xout DOUT G 0 0 {UNIT}",
        ".control",
        "op",
        "let id_ref = -i(vref)",
        "let id_out = -i(vout)",
        "print id_ref id_out",
        ".endc",
        ".end",
        "",
    ]), folder)
    found = figures(text, ["id_ref", "id_out"])
    return found["id_ref"], found["id_out"]


@pytest.mark.parametrize("setting", ["1k", "8k"])
def test_code_40_against_the_unit_dibl(real, tmp_path, setting):
    vgs = real[f"v_iref_{setting}"]
    vds = real[f"v_idac40_{setting}"]
    id_ref, id_out = unit_currents(vgs, vds, tmp_path)

    slope = (id_out - id_ref) / (id_ref * (vds - vgs))
    expected = slope * (vds - vgs)

    # the 0.42/8 switches drop up to 6 mV at 8 kHz, which the hand figure leaves
    # out and which is a sixth of the 35 mV between IDAC and IREF there
    assert real[f"ratio40_{setting}"] - 1 == pytest.approx(expected, rel=0.25), (slope, vgs, vds)


def deck_options():
    return [line for line in DECK.read_text().splitlines() if line.lower().startswith(".option")]


def test_deck_shunts_every_node_for_the_all_off_state():
    assert deck_options() == [".option gmin=1e-15 rshunt=1e14"]


def test_shunt_on_the_ideal_stand_in(tmp_path):
    found = figures(run_ngspice(deck(CASES / "ideal.spice", options="\n".join(deck_options())), tmp_path), NAMES)
    assert found["leak_300_lsb"] == pytest.approx(1.5 / 1e14 / (IREF["300"] / 32), rel=1e-3)
    assert found["step_min_1k_lsb"] == pytest.approx(1.0, abs=1e-5)


def test_shunt_reads_the_real_dac_little_higher(real, tmp_path):
    # on the schematic cells at tt the shunt read 0.0059 LSB against 0.0038 LSB at 300 Hz
    text = run_ngspice(deck(netlist("dac6"), netlist("bias"), "\n".join(deck_options())), tmp_path)
    shunted = figures(text, NAMES)
    for name in ("leak_300_lsb", "leak_1k_lsb", "leak_8k_lsb"):
        assert 0 < shunted[name] - real[name] < 0.005, name
    for name in ("step_min_1k_lsb", "step_min_8k_lsb", "ratio40_1k", "ratio40_8k"):
        assert shunted[name] == pytest.approx(real[name], abs=0.001), name
