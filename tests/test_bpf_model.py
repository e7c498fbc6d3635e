import importlib.util
import math
import tomllib

import pytest

from conftest import ROOT, corner_environment as plain_environment, figures, header, netlist, run_command_bench
from voutrim import spice, trim

CASES = ROOT / "tests" / "cases" / "bpf_model"
BENCH = ROOT / "benches" / "bpf_model.py"
TIMEOUT = 300

# kit nominal MIM: 2 fF/um2 on the drawn size grown by 0.15 um
UNIT = 2e-15 * 50.15 ** 2
C_NODE = 4 * UNIT

# n of the 13.85/1 input finger at the 1 kHz unit tail, tt, printed by bpf_model in the adoption run
N_1K = 1.356
IREF_1K = 3.61e-9
THERMAL_27C = 1.380649e-23 * 300.15 / 1.602176634e-19

ROWS = ["f0_error_1k_pct", "f0_error_8k_pct"]

spec = importlib.util.spec_from_file_location("bpf_model", BENCH)
bpf_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bpf_model)


# capacitor reader

def case(name):
    return (CASES / name).read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


def test_reader_finds_four_units_a_node():
    found = bpf_model.capacitors(case("bpf.spice"))
    assert found == {"bp": [(50, 50, 1)] * 4, "lp": [(50, 50, 1)] * 4}
    assert bpf_model.drawn_sizes(found) == [(50, 50)]
    capacitance = bpf_model.node_capacitance(found, {(50, 50): UNIT})
    assert capacitance["bp"] == pytest.approx(20.12e-12, rel=1e-3)
    assert capacitance["lp"] == pytest.approx(C_NODE)


def test_reader_on_the_schematic():
    found = bpf_model.capacitors(netlist("bpf").read_text())
    assert found == {"bp": [(50, 50, 1)] * 4, "lp": [(50, 50, 1)] * 4}


def test_reader_with_one_unit_missing():
    found = bpf_model.capacitors(case("bpf_one_missing.spice"))
    assert len(found["bp"]) == 4 and len(found["lp"]) == 3
    capacitance = bpf_model.node_capacitance(found, {(50, 50): UNIT})
    assert capacitance["lp"] / capacitance["bp"] == pytest.approx(0.75)


def test_reader_counts_the_multiplier():
    text = case("bpf.spice").replace("XC2_4 LP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1",
                                     "XC2_4 VSS LP sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=2")
    found = bpf_model.capacitors(text)
    assert bpf_model.node_capacitance(found, {(50, 50): UNIT})["lp"] == pytest.approx(5 * UNIT)


def test_reader_without_c2_fails():
    with pytest.raises(bpf_model.BenchError, match="no sky130_fd_pr__cap_mim_m3_1 for C2"):
        bpf_model.capacitors(without(case("bpf.spice"), "XC2_"))


@pytest.mark.parametrize("old, new, message", [
    ("cap_mim_m3_1 W=50 L=50 MF=1 m=1", "cap_mim_m3_1 W={wc} L=50 MF=1 m=1", "no plain positive"),
    ("cap_mim_m3_1 W=50 L=50 MF=1 m=1", "cap_mim_m3_1 W=50 MF=1 m=1", "no plain positive"),
    ("XC1_2 BP VSS", "XC1_2 BP LP", "between bp and lp"),
    ("XC1_2 BP VSS", "XC1_2 VCM VSS", "is on vcm"),
])
def test_reader_rejects_a_garbled_unit(old, new, message):
    text = case("bpf.spice")
    assert old in text
    with pytest.raises(bpf_model.BenchError, match=message):
        bpf_model.capacitors(text.replace(old, new, 1))


# the reader on a committed run

# tt.out and tt_sweep.txt come from benches/bpf_model.py of commit b9fb21b at tt, on the netlist bpf=cd993f712986009c
RUN = {"SIGNOFF_VDD": 1.5, "SIGNOFF_TEMP": 27.0}
LOADED_1K = "f0_1k_hz = 1.006376e+03"
UNLOADED_1K = "f0_1k_hz = 1.016512e+03"


def evaluate(output=None, **changes):
    sweep = bpf_model.table(CASES / "tt_sweep.txt", 3)
    found = bpf_model.capacitors(case("bpf.spice"))
    return bpf_model.evaluate(dict(RUN, **changes), case("tt.out") if output is None else output, sweep, found,
                              (10.0, 2.0, 4))


def test_committed_run_gives_its_figures():
    found = evaluate()
    assert found["f0_simulated_1k_hz"] == pytest.approx(1016.512, abs=1e-3)
    assert found["f0_error_1k_pct"] == pytest.approx(100 * (found["f0_predicted_1k_hz"] / 1016.512 - 1))
    assert found["f0_predicted_1k_hz"] == pytest.approx(1050.50, abs=0.01)
    assert "idac_1k_na" not in found and found["idac_nominal_1k_na"] == pytest.approx(3.61 * 41 / 32)


@pytest.mark.parametrize("vdd", [1.5000005, 1.4999995])
def test_supply_inside_the_tolerance(vdd):
    assert evaluate(SIGNOFF_VDD=vdd)["f0_error_1k_pct"] == pytest.approx(3.34354, abs=1e-4)


@pytest.mark.parametrize("vdd", [1.500002, 1.499998])
def test_supply_past_the_tolerance_fails(vdd):
    with pytest.raises(bpf_model.BenchError, match=rf"ran at 1\.5 V, not at the corner's {vdd} V"):
        evaluate(SIGNOFF_VDD=vdd)


def test_without_the_supply_reading_fails():
    output = case("tt.out").replace("vdd_supply = 1.500000e+00\n", "")
    with pytest.raises(spice.SpiceError, match="printed no vdd_supply"):
        evaluate(output)


@pytest.mark.parametrize("old, new, message", [
    (UNLOADED_1K + "\n", "", "printed 1 times"),
    (LOADED_1K + "\n", "", "printed 1 times"),
    (UNLOADED_1K + "\n", 2 * (UNLOADED_1K + "\n"), "printed 3 times"),
    (UNLOADED_1K, "f0_1k_hz = 1.01x512e+03", "not a number"),
], ids=["loaded_only", "unloaded_only", "three", "garbled"])
def test_f0_readings_other_than_two_fail(old, new, message):
    text = case("tt.out")
    assert text.count(old) == 1
    with pytest.raises(bpf_model.BenchError, match=message):
        evaluate(text.replace(old, new))


# the bench under a corner's environment

def live_finger():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        finger = tomllib.load(handle)["ota"]["input"]
    return finger["w"], finger["l"], finger["fingers"]


def second_finger(gate, w, l):
    return f"XMINA2 DA {gate} TAIL VSS sky130_fd_pr__nfet_01v8 L={l:g} W={w:g} "


# the second INP finger of the built netlist made 0.5 um longer, 0.5 um wider, or moved to INN
@pytest.mark.parametrize("change", ["long", "wide", "three"])
def test_bench_with_an_odd_finger_fails(change, tmp_path):
    w, l, count = live_finger()
    assert count >= 2
    new = {"long": second_finger("INP", w, l + 0.5), "wide": second_finger("INP", w + 0.5, l),
           "three": second_finger("INN", w, l)}[change]
    drawn = [f"{w:g}/{l:g}"] * count
    if change == "three":
        del drawn[1]
    else:
        drawn[1] = f"{w + 0.5:g}/{l:g}" if change == "wide" else f"{w:g}/{l + 0.5:g}"

    text = netlist("bpf").read_text()
    assert text.count(second_finger("INP", w, l)) == 1
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(second_finger("INP", w, l), new))
    result = run_bench(corner_environment(tmp_path, path))
    assert result.returncode != 0
    assert (f"the INP fingers of ota are {', '.join(drawn)}, not {count} of {w:g}/{l:g} as in cells/sizes.toml"
            in result.stderr)


def test_bench_without_temperature_fails(tmp_path):
    result = run_bench(corner_environment(tmp_path, netlist("bpf"), SIGNOFF_TEMP=None))
    assert result.returncode != 0
    assert "SIGNOFF_TEMP not set" in result.stderr


def test_bench_without_netlist_fails(tmp_path):
    result = run_bench(corner_environment(tmp_path, tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST names" in result.stderr and "not a file" in result.stderr


def test_bench_without_capacitors_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(without(netlist("bpf").read_text(), "XC"))
    result = run_bench(corner_environment(tmp_path, path))
    assert result.returncode != 0
    assert "bpf has no sky130_fd_pr__cap_mim_m3_1 for C1 (BP) or C2 (LP)" in result.stderr


def test_bench_with_a_failing_simulation_fails(tmp_path):
    environment = corner_environment(tmp_path, netlist("bpf"))
    broken = tmp_path / "nokit.spice"
    broken.write_text(header().split("\n")[0].rsplit(" ", 1)[0] + " nokit\n.temp 27\n.param vdd=1.5\n")
    environment["SIGNOFF_HEADER"] = str(broken)
    result = run_bench(environment)
    assert result.returncode != 0
    assert result.stderr.startswith("bpf_model: ") and "nokit" in result.stderr


# the bench at tt on the schematic

@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bpf_model")
    result = run_bench(corner_environment(folder, netlist("bpf")))
    assert result.returncode == 0, result.stderr
    names = ROWS + ["c1_pf", "c2_pf", "f0_code_1k", "f0_predicted_1k_hz", "f0_simulated_1k_hz", "n_1k",
                    "itail_1k_na"]
    return figures(result.stdout, names)


@pytest.mark.parametrize("row", ROWS)
def test_model_rows_at_tt(bench_figures, row):
    assert -20 <= bench_figures[row] <= 20


def test_error_row_against_its_readings(bench_figures):
    hand = 100 * (bench_figures["f0_predicted_1k_hz"] / bench_figures["f0_simulated_1k_hz"] - 1)
    assert bench_figures["f0_error_1k_pct"] == pytest.approx(hand, abs=0.01)


def test_simulated_f0_against_the_stored_codes(bench_figures):
    codes, _ = trim.read_codes(ROOT / "trim" / "codes.csv")
    stored = trim.stored(codes, "tt", "1k")
    assert bench_figures["f0_simulated_1k_hz"] == pytest.approx(stored["f0_open_hz"], rel=0.01), \
        (bench_figures["f0_code_1k"], stored["f0_code"])


def test_capacitance_at_tt(bench_figures):
    assert bench_figures["c1_pf"] == pytest.approx(C_NODE * 1e12, rel=1e-4)
    assert bench_figures["c2_pf"] == pytest.approx(C_NODE * 1e12, rel=1e-4)


def test_prediction_against_hand_calculation(bench_figures):
    # two units of Itail / (2 n VT) each, with the DAC's nominal tail at the kept code
    idac = IREF_1K * bench_figures["f0_code_1k"] / 32
    hand = idac / (N_1K * THERMAL_27C) / (2 * math.pi * C_NODE)
    assert bench_figures["f0_predicted_1k_hz"] == pytest.approx(hand, rel=0.05)


def corner_environment(folder, netlist_path, **changes):
    return plain_environment(folder, netlist_path, ".option gmin=1e-15\n", **changes)


def run_bench(environment):
    return run_command_bench(BENCH, environment, TIMEOUT)
