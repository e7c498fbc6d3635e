import importlib.util
import itertools
import math
import re
import tomllib

import pytest

from conftest import ROOT, corner_environment as plain_environment, figures, header, netlist, run_command_bench
from voutrim import spice, trim

CASES = ROOT / "tests" / "cases" / "bpf_model"
BENCH = ROOT / "benches" / "bpf_model.py"
TIMEOUT = 300

# kit nominal MIM: 2 fF/um2 on the drawn size grown by 0.15 um, for the cases' four 50/50 units a node
UNIT = 2e-15 * 50.15 ** 2
C_NODE = 4 * UNIT

# n of the 13.85/1 input finger at the 1 kHz unit tail, tt, printed by bpf_model in the adoption run
N_1K = 1.356
IREF_1K = 3.61e-9
THERMAL_27C = 1.380649e-23 * 300.15 / 1.602176634e-19

ROWS = ["f0_error_1k_pct", "f0_error_8k_pct"]
FIGURES = ROWS + ["c1_pf", "c2_pf", "f0_code_1k", "f0_predicted_1k_hz", "f0_simulated_1k_hz", "n_1k", "itail_1k_na",
                  "gm_finger_1k_ns", "vsb_1k_mv", "vds_finger_1k_mv"]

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


def live_capacitor():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)["bpf"]["capacitor"]


def live_nodes():
    unit = live_capacitor()
    area = 2e-15 * (unit["w"] + 0.15) * (unit["l"] + 0.15)
    return {"bp": unit["count"]["C1"] * area, "lp": unit["count"]["C2"] * area}


def test_reader_on_the_schematic():
    unit = live_capacitor()
    found = bpf_model.capacitors(netlist("bpf").read_text())
    assert found == {node: [(unit["w"], unit["l"], 1)] * unit["count"][name]
                     for node, name in (("bp", "C1"), ("lp", "C2"))}
    assert len(found["lp"]) == 2 * len(found["bp"])


def test_reader_on_the_case_of_four_c_units():
    found = bpf_model.capacitors(case("bpf_four_c.spice"))
    assert found == {"bp": [(30, 30, 1)] * 11, "lp": [(30, 30, 1)] * 22}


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


# unit finder

FLAT_FINGERS = ["x8", "x12", "x13", "x15"]
FLAT_TAILS = {"xb1": ["x9"], "xb2": ["x23"], "xc1": ["x3"], "xc2": ["x29"], "xc3": ["x42"], "xc4": ["x43"]}
UNITS = ["xb1", "xb2", "xc1", "xc2", "xc3", "xc4"]


def names(devices):
    return [device.name for device in devices]


def dropped(text, *devices):
    return "\n".join(line for line in text.splitlines() if not line.startswith(tuple(f"{name} " for name in devices)))


def flat_case(old=None, new=None):
    text = case("bpf_flat.spice")
    if old is None:
        return text
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("upper", [False, True], ids=["as_extracted", "upper_case"])
def test_finder_on_the_flat_form(upper):
    text = flat_case()
    fingers, ends, tails = bpf_model.find_units(text.upper() if upper else text)
    assert names(fingers) == FLAT_FINGERS
    assert ends == ("xb1_tail", "xb1_da")
    assert {unit: names(devices) for unit, devices in tails.items()} == FLAT_TAILS
    assert fingers[0].probe("x1k") == "m.x1k.x8.msky130_fd_pr__nfet_01v8"
    bpf_model.check_fingers(fingers, 13.85, 1.0, 4)


def test_finder_on_the_former_filter_with_two_c_units_fails():
    with pytest.raises(bpf_model.BenchError, match="no tail device of xc3 "):
        bpf_model.find_units(case("bpf_flat_two_c.spice"))


def test_finder_on_the_hierarchical_form():
    fingers, ends, tails = bpf_model.find_units(netlist("bpf").read_text())
    assert names(fingers) == [f"xmina{index}" for index in range(1, 5)]
    assert ends == ("xb1.tail", "xb1.da")
    assert fingers[0].probe("x8k") == "m.x8k.xb1.xmina1.msky130_fd_pr__nfet_01v8"
    assert {unit: [device.probe("x1k") for device in devices] for unit, devices in tails.items()} == {
        unit: [f"m.x1k.{unit}.xmtail.msky130_fd_pr__nfet_01v8"] for unit in UNITS}
    bpf_model.check_fingers(fingers, *live_finger())


def test_deck_probes_the_flat_nets():
    fingers, ends, tails = bpf_model.find_units(flat_case())
    corner = {"SIGNOFF_CORNER": "tt", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": "header.spice"}
    lines = bpf_model.deck(corner, [(50, 50)], tails, fingers[0], ends).splitlines()
    for tag in ("1k", "8k"):
        assert f"let vds_{tag} = v(x{tag}.xb1_da) - v(x{tag}.xb1_tail)" in lines
        assert f"let finger_gm_{tag} = @m.x{tag}.x8.msky130_fd_pr__nfet_01v8[gm]" in lines
        assert f"let tail_xc2_{tag} = abs(@m.x{tag}.x29.msky130_fd_pr__nfet_01v8[id])" in lines
        assert f"let tail_xc4_{tag} = abs(@m.x{tag}.x43.msky130_fd_pr__nfet_01v8[id])" in lines
    assert not any(line.startswith(("dc ", "xfinger_")) for line in lines)


def test_finger_sweeps_alone_at_the_unit_biases():
    corner = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice"}
    biases = {"vsb_1k": 0.1251, "vgs_1k": 0.4402, "vds_1k": 0.6303, "vsb_8k": 0.1504, "vgs_8k": 0.5005, "vds_8k": 0.5806}
    lines = bpf_model.finger_deck(corner, biases, 13.85, 1.0).splitlines()
    assert lines[1] == '.include "header.spice"'
    assert "vsource_8k FS_8k VSS 0.1504" in lines
    assert "vgate_1k FG_1k FGS_1k 0.4402" in lines
    assert "vdrain_1k FD_1k FS_1k 0.6303" in lines
    assert "xfinger_8k FD_8k FG_8k FS_8k VSS sky130_fd_pr__nfet_01v8 w=13.85 l=1 nf=1" in lines
    assert not any("bpf" in line.split() for line in lines)
    with pytest.raises(KeyError):
        bpf_model.finger_deck(corner, {"vsb_1k": 0.1}, 13.85, 1.0)


def test_tail_in_two_parts_is_summed():
    tail = "X9 VSS VBN xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8"
    halves = ("X9 VSS VBN xb1_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=8\n"
              "X99 xb1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8")
    _, _, tails = bpf_model.find_units(flat_case(tail, halves))
    assert bpf_model.tail_current(tails["xb1"], "x1k") == (
        "abs(@m.x1k.x9.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1k.x99.msky130_fd_pr__nfet_01v8[id])")


def in_pieces(text):
    """The flat case as an RC extraction writes it, with every device terminal on a piece NET__*."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(place for place, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            words[1:model] = [f"{word}__a_{index}_{place}t{place}" for place, word in enumerate(words[1:model])]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def test_finder_on_the_pieces_of_an_rc_extraction():
    fingers, ends, tails = bpf_model.find_units(in_pieces(flat_case()))
    assert names(fingers) == FLAT_FINGERS
    assert ends == ("xb1_tail__a_10_0t0", "xb1_da__a_10_2t2")
    assert {unit: names(devices) for unit, devices in tails.items()} == FLAT_TAILS


def test_reader_on_the_pieces_of_an_rc_extraction():
    # with two dummy units, both plates on VSS
    dummies = ("X97 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=30\n"
               "X98 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n.ends bpf")
    found = bpf_model.capacitors(in_pieces(flat_case(".ends bpf", dummies)))
    assert found == {"bp": [(50, 50, 1)] * 4, "lp": [(50, 50, 1)] * 8}


def test_dummy_on_the_tail_is_no_finger():
    dummy = "X99 xb1_tail BP xb1_tail VSS sky130_fd_pr__nfet_01v8 w=13.85 l=1\n.ends bpf"
    fingers, _, _ = bpf_model.find_units(flat_case(".ends bpf", dummy))
    assert names(fingers) == FLAT_FINGERS


def test_flat_form_without_fingers_fails():
    text = dropped(flat_case(), "X8", "X12", "X13", "X15")
    with pytest.raises(bpf_model.BenchError, match="no input finger of xb1 "):
        bpf_model.find_units(text)


def test_hierarchical_form_without_fingers_fails():
    # the filter alone, with no ota below it, has neither fingers nor tails
    with pytest.raises(bpf_model.BenchError, match="no (input finger|tail device) of xb1 "):
        bpf_model.find_units(case("bpf.spice"))


@pytest.mark.parametrize("unit", UNITS)
def test_flat_form_without_a_tail_fails(unit):
    text = dropped(flat_case(), FLAT_TAILS[unit][0].upper())
    with pytest.raises(bpf_model.BenchError, match=f"no tail device of {unit} "):
        bpf_model.find_units(text)


def test_hierarchical_form_without_a_tail_fails():
    # the tail of ota moved onto NC, so no unit keeps one
    text = netlist("bpf").read_text()
    assert text.count("XMTAIL TAIL VBN VSS VSS") == 1
    with pytest.raises(bpf_model.BenchError, match="no tail device of xb1 "):
        bpf_model.find_units(text.replace("XMTAIL TAIL VBN VSS VSS", "XMTAIL TAIL VBN NC VSS"))


def test_fingers_on_two_drains_fail():
    text = flat_case("X13 xb1_tail BP xb1_da", "X13 xb1_tail BP xb1_db")
    with pytest.raises(bpf_model.BenchError, match="fingers of xb1 end on xb1_da and xb1_db, one drain net"):
        bpf_model.find_units(text)


def test_instance_missing_a_net_fails():
    text = netlist("bpf").read_text().replace("xb2 VDD VSS BP VCM LP VBN VCN VCP ota", "xb2 VDD VSS BP VCM LP VBN VCN ota")
    with pytest.raises(bpf_model.BenchError, match="xb2 gives 7 nets to ota, which has 8 ports"):
        bpf_model.find_units(text)


FINGER_SIZE = "w=13.85 l=1"


def finger_line(name):
    return next(line for line in flat_case().splitlines() if line.startswith(name + " "))


# the odd finger first and last in the list
@pytest.mark.parametrize("name", ["X8", "X15"])
@pytest.mark.parametrize("size, shown", [("w=14.35 l=1", "14.35/1"), ("w=13.85 l=1.5", "13.85/1.5"),
                                         ("w=13.85 l=1 nf=2", "13.85/1 nf=2"), ("w=13.85 l=1 m=1.5", "13.85/1 m=1.5")])
def test_odd_finger_fails(name, size, shown):
    line = finger_line(name)
    fingers, _, _ = bpf_model.find_units(flat_case(line, line.replace(FINGER_SIZE, size)))
    drawn = ["13.85/1"] * 4
    drawn[FLAT_FINGERS.index(name.lower())] = shown
    with pytest.raises(bpf_model.BenchError, match=re.escape(
            f"the BP fingers of xb1 are {', '.join(drawn)}, not 4 of 13.85/1 as in cells/sizes.toml")):
        bpf_model.check_fingers(fingers, 13.85, 1.0, 4)


def test_multiplier_counts_fingers():
    line = finger_line("X12")
    text = flat_case(line, line.replace(FINGER_SIZE, f"{FINGER_SIZE} m=2"))
    fingers, _, _ = bpf_model.find_units(dropped(text, "X15"))
    bpf_model.check_fingers(fingers, 13.85, 1.0, 4)


@pytest.mark.parametrize("multiplier", ["m=2", "mult=2", "m=0"])
def test_multiplier_past_the_count_fails(multiplier):
    line = finger_line("X12")
    fingers, _, _ = bpf_model.find_units(flat_case(line, line.replace(FINGER_SIZE, f"{FINGER_SIZE} {multiplier}")))
    with pytest.raises(bpf_model.BenchError, match="the BP fingers of xb1 are "):
        bpf_model.check_fingers(fingers, 13.85, 1.0, 4)


# the reader on a committed run

# tt_four_c.out and tt_four_c_sweep.txt come from benches/bpf_model.py of commit 47fdbbe at tt, on the
# schematic netlist bpf=139be0829f978695; tt.out and tt_sweep.txt from commit b9fb21b on the former
# filter with two C units, netlist bpf=cd993f712986009c
RUN = {"SIGNOFF_VDD": 1.5, "SIGNOFF_TEMP": 27.0}
LOADED_1K = "f0_1k_hz = 9.990323e+02"
UNLOADED_1K = "f0_1k_hz = 1.006410e+03"
TAIL_XC3_1K = "tail_xc3_1k = 4.631357e-09"


def evaluate(output=None, **changes):
    sweep = bpf_model.table(CASES / "tt_four_c_sweep.txt", 3)
    found = bpf_model.capacitors(case("bpf_four_c.spice"))
    text = case("tt_four_c.out") if output is None else output
    return bpf_model.evaluate(dict(RUN, **changes), text, sweep, found, (13.85, 1.0, 4))


def test_committed_run_gives_its_figures():
    found = evaluate()
    assert found["f0_simulated_1k_hz"] == pytest.approx(1006.410, abs=1e-3)
    assert found["f0_error_1k_pct"] == pytest.approx(100 * (found["f0_predicted_1k_hz"] / 1006.410 - 1))
    assert found["f0_predicted_1k_hz"] == pytest.approx(1050.64, abs=0.01)
    assert found["c2_pf"] == pytest.approx(2 * found["c1_pf"])
    assert "idac_1k_na" not in found and found["idac_nominal_1k_na"] == pytest.approx(3.61 * 40 / 32)


def test_committed_run_against_hand_calculation():
    # GmB of two units and GmC of four, each Itail / (2 n VT), on 11 and 22 units of 1.818045 pF
    found = evaluate()
    unit_gm = 4.631357e-09 / (2 * found["n_1k"] * THERMAL_27C)
    gm_b = 2 * 4.631449e-09 / (2 * found["n_1k"] * THERMAL_27C)
    hand = math.sqrt(gm_b * 4 * unit_gm / (11 * 22 * 1.818045e-12 ** 2)) / (2 * math.pi)
    assert found["gm_c_1k_ns"] == pytest.approx(4 * unit_gm * 1e9, rel=1e-6)
    assert found["gm_b_1k_ns"] == pytest.approx(gm_b * 1e9, rel=1e-6)
    assert found["f0_predicted_1k_hz"] == pytest.approx(hand, rel=1e-6)


def test_every_c_unit_counts():
    # one C unit's tail doubled adds a quarter to GmC and an eighth to GmB GmC
    text = case("tt_four_c.out")
    assert text.count(TAIL_XC3_1K) == 1
    found = evaluate(text.replace(TAIL_XC3_1K, "tail_xc3_1k = 9.262714e-09"))
    assert found["gm_c_1k_ns"] == pytest.approx(1.25 * evaluate()["gm_c_1k_ns"], rel=1e-6)
    assert found["f0_predicted_1k_hz"] == pytest.approx(math.sqrt(1.25) * evaluate()["f0_predicted_1k_hz"], rel=1e-6)


def test_run_of_the_former_filter_fails():
    sweep = bpf_model.table(CASES / "tt_sweep.txt", 3)
    with pytest.raises(spice.SpiceError, match="printed no tail_xc3_1k, tail_xc4_1k"):
        bpf_model.evaluate(RUN, case("tt.out"), sweep, bpf_model.capacitors(case("bpf.spice")), (10.0, 2.0, 4))


@pytest.mark.parametrize("vdd", [1.5000005, 1.4999995])
def test_supply_inside_the_tolerance(vdd):
    assert evaluate(SIGNOFF_VDD=vdd)["f0_error_1k_pct"] == pytest.approx(4.3951, abs=1e-4)


@pytest.mark.parametrize("vdd", [1.500002, 1.499998])
def test_supply_past_the_tolerance_fails(vdd):
    with pytest.raises(bpf_model.BenchError, match=rf"ran at 1\.5 V, not at the corner's {vdd} V"):
        evaluate(SIGNOFF_VDD=vdd)


def test_without_the_supply_reading_fails():
    output = case("tt_four_c.out").replace("vdd_supply = 1.500000e+00\n", "")
    with pytest.raises(spice.SpiceError, match="printed no vdd_supply"):
        evaluate(output)


@pytest.mark.parametrize("old, new, message", [
    (UNLOADED_1K + "\n", "", "printed 1 times"),
    (LOADED_1K + "\n", "", "printed 1 times"),
    (UNLOADED_1K + "\n", 2 * (UNLOADED_1K + "\n"), "printed 3 times"),
    (UNLOADED_1K, "f0_1k_hz = 1.00x410e+03", "not a number"),
], ids=["loaded_only", "unloaded_only", "three", "garbled"])
def test_f0_readings_other_than_two_fail(old, new, message):
    text = case("tt_four_c.out")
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
    assert (f"the BP fingers of xb1 are {', '.join(drawn)}, not {count} of {w:g}/{l:g} as in cells/sizes.toml"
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
    return figures(result.stdout, FIGURES)


@pytest.mark.parametrize("row", ROWS)
def test_model_rows_at_tt(bench_figures, row):
    assert -20 <= bench_figures[row] <= 20


def test_error_row_against_its_readings(bench_figures):
    hand = 100 * (bench_figures["f0_predicted_1k_hz"] / bench_figures["f0_simulated_1k_hz"] - 1)
    assert bench_figures["f0_error_1k_pct"] == pytest.approx(hand, abs=0.01)


# the stored codes were searched on the extraction, whose wiring adds about 1.2 % to C1 and C2, so
# the schematic reads f0 a code 0 % to 2.5 % higher than the stored reading a code
def test_simulated_f0_against_the_stored_codes(bench_figures):
    codes, _ = trim.read_codes(ROOT / "trim" / "codes.csv")
    stored = trim.stored(codes, "tt", "1k")
    ratio = (bench_figures["f0_simulated_1k_hz"] / bench_figures["f0_code_1k"]) / (stored["f0_open_hz"] / stored["f0_code"])
    assert 1.0 < ratio < 1.025, (bench_figures["f0_code_1k"], stored["f0_code"], ratio)


def test_capacitance_at_tt(bench_figures):
    assert bench_figures["c1_pf"] == pytest.approx(live_nodes()["bp"] * 1e12, rel=1e-4)
    assert bench_figures["c2_pf"] == pytest.approx(live_nodes()["lp"] * 1e12, rel=1e-4)


def test_prediction_against_hand_calculation(bench_figures):
    # GmB of two units and GmC of four, Itail / (2 n VT) each with the DAC's nominal tail at the kept code
    unit_gm = IREF_1K * bench_figures["f0_code_1k"] / 32 / (2 * N_1K * THERMAL_27C)
    nodes = live_nodes()
    hand = math.sqrt(2 * unit_gm * 4 * unit_gm / (nodes["bp"] * nodes["lp"])) / (2 * math.pi)
    assert bench_figures["f0_predicted_1k_hz"] == pytest.approx(hand, rel=0.05)


# the bench at tt on the schematic flattened as Magic writes an extraction

def flattened(text, cell="bpf"):
    """The netlist as one flat cell: inner nets as xb1_tail, devices renumbered with only w and l, and
    drain and source swapped on every other device."""
    ports = {}
    for line in text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            ports[words[1]] = words[2:]
    devices = []

    def walk(name, prefix, nodes):
        for line in spice.subcircuit(text, name):
            words = line.split()
            head = list(itertools.takewhile(lambda word: "=" not in word, words))
            if not head[0].startswith("x"):
                continue
            nets = [nodes.get(net, prefix + net) for net in head[1:-1]]
            if head[-1] in ports:
                walk(head[-1], f"{prefix}{head[0]}_", dict(zip(ports[head[-1]], nets)))
                continue
            if len(nets) == 4 and len(devices) % 2:
                nets = [nets[2], nets[1], nets[0], nets[3]]
            devices.append(" ".join(nets + [head[-1]] + [word for word in words if word[:2] in ("w=", "l=")]))

    walk(cell, "", {port: port.upper() for port in ports[cell]})
    lines = [f"* {cell} flattened", f".subckt {cell} {' '.join(ports[cell]).upper()}"]
    lines += [f"X{index} {device}" for index, device in enumerate(devices)]
    return "\n".join(lines + [f".ends {cell}", ""])


def test_flattened_copy_keeps_the_devices():
    text = flattened(netlist("bpf").read_text())
    assert text.count(".subckt") == 1
    fingers, ends, tails = bpf_model.find_units(text)
    assert ends == ("xb1_tail", "xb1_da") and len(fingers) == 4 and all(len(tails[unit]) == 1 for unit in UNITS)
    assert len(bpf_model.placed_devices(text)) == len(bpf_model.placed_devices(netlist("bpf").read_text()))


@pytest.fixture(scope="module")
def flat_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bpf_model_flat")
    path = folder / "cells.spice"
    path.write_text(flattened(netlist("bpf").read_text()))
    result = run_bench(corner_environment(folder, path))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout, FIGURES)


# the flat copy has no junction areas, which moves f0 a little
@pytest.mark.parametrize("name, tolerance", [("n_1k", 1e-3), ("itail_1k_na", 1e-3), ("gm_finger_1k_ns", 1e-3),
                                             ("vsb_1k_mv", 1e-3), ("vds_finger_1k_mv", 1e-3),
                                             ("f0_predicted_1k_hz", 1e-3), ("f0_simulated_1k_hz", 5e-3)])
def test_flat_copy_against_the_schematic(bench_figures, flat_figures, name, tolerance):
    assert flat_figures[name] == pytest.approx(bench_figures[name], rel=tolerance)


def corner_environment(folder, netlist_path, **changes):
    return plain_environment(folder, netlist_path, ".option gmin=1e-15\n", **changes)


def run_bench(environment):
    return run_command_bench(BENCH, environment, TIMEOUT)


def test_unnamed_twins_are_told_by_their_gates():
    # an extraction leaves the inner nets of the twin units unnamed, as LVS cannot tell them apart
    # the hand case gives the xc units no finger on LP, so one is added to each
    lp = "".join(f"X{96 + index} xc{index}_da LP xc{index}_tail VSS sky130_fd_pr__nfet_01v8 w=13.85 l=1\n"
                 for index in range(1, 5))
    renamed = flat_case(".ends bpf", lp + ".ends bpf")
    for index, unit in enumerate(UNITS, start=1):
        renamed = renamed.replace(f"{unit}_tail", f"net_{index}")
    fingers, ends, tails = bpf_model.find_units(renamed)
    assert len(fingers) == len(FLAT_FINGERS)
    assert {net for device in fingers for net in (device.drain, device.source)} >= {"net_1"}
    assert {name: names(devices) for name, devices in tails.items()} == FLAT_TAILS


def test_unnamed_tail_without_its_input_fails():
    renamed = flat_case()
    for unit, alias in (("xc1", "net_3"), ("xc2", "net_4")):
        renamed = renamed.replace(f"{unit}_tail", alias)
    with pytest.raises(bpf_model.BenchError, match="no tail device of xc1"):
        bpf_model.find_units(renamed)
