import sys

import pytest

from conftest import ROOT, corner_environment, netlist, run_command_bench

sys.path[:0] = [str(ROOT / "benches")]
import searched  # noqa: E402

BENCH = ROOT / "benches" / "searched.py"
CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": "header.spice"}


@pytest.mark.parametrize("name", searched.BENCHES)
def test_one_filter_a_deck_on_the_corner_header(name):
    module = __import__(name)
    for setting in module.SETTINGS:
        lines = searched.deck(module, setting, CORNER).splitlines()
        assert '.include "header.spice"' in lines and '.include "cells.spice"' in lines
        assert not any(line.startswith(".lib") for line in lines)
        filters = [line for line in lines if line.startswith("x") and line.endswith(" bpf")]
        assert [line.split()[0] for line in filters] == [f"x{setting[0]}"]


def test_deck_and_the_bench_deck_search_alike():
    import bpf_ac
    tag = bpf_ac.SETTINGS[0][0]
    single = searched.deck(bpf_ac, bpf_ac.SETTINGS[0], CORNER)
    both = bpf_ac.deck()
    searched_lines = [line for line in single.splitlines() if f"_{tag}" in line and line.startswith(("alter", "let"))]
    assert searched_lines and all(line in both.splitlines() for line in searched_lines)


def test_figures_in_printed_order():
    output = "Note: a line\nf0_1k_hz = 9.8784288836e+02\n  q_1k = 2.03\nTotal elapsed time (seconds) = 7.4\n"
    assert searched.figures(output) == ["f0_1k_hz = 9.8784288836e+02", "q_1k = 2.03"]


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(searched.BenchError, match="not a number"):
        searched.figures(f"f0_1k_hz = {value}\n")


def test_unknown_bench_fails():
    with pytest.raises(searched.BenchError, match="not one of the searched benches"):
        searched.measure("bpf_idd", CORNER)


def test_command_needs_one_bench(tmp_path):
    result = run_command_bench(BENCH, corner_environment(tmp_path, netlist("bpf")), 60)
    assert result.returncode == 2 and "give one bench" in result.stderr


def test_failed_simulation_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt bpf VDD VSS\nX1 VDD VSS nosuchcell\n.ends\n")
    result = run_command_bench(BENCH, corner_environment(tmp_path, broken), 120, ["bpf_ac"])
    assert result.returncode == 1 and result.stdout == ""
    assert "searched:" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_command_bench(BENCH, corner_environment(tmp_path, tmp_path / "absent.spice"), 60, ["bpf_ac"])
    assert result.returncode == 1 and "not a file" in result.stderr


def test_inner_probes_take_the_flat_names_of_an_extraction():
    import bpf_tune
    setting = bpf_tune.SETTINGS[1]
    flat = searched.deck(bpf_tune, setting, CORNER, "* bpf, extracted by Magic\n.subckt bpf VDD VSS\n.ends bpf\n")
    assert f"let vds_pair_d_{setting[0]} = v(x{setting[0]}.xd_da) - v(x{setting[0]}.xd_tail)" in flat.splitlines()
    hierarchical = searched.deck(bpf_tune, setting, CORNER, netlist("bpf").read_text())
    assert f"let vds_pair_d_{setting[0]} = v(x{setting[0]}.xd.da) - v(x{setting[0]}.xd.tail)" in hierarchical.splitlines()


def test_flat_is_told_by_the_unit_subcircuit():
    assert searched.flat("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    assert not searched.flat(".SUBCKT ota VDD VSS INP INN OUT VBN VCN VCP\n.ends\n")


def test_distortion_needs_every_record(tmp_path):
    import thd
    output = "sine_1k_hz = 1000\nsine_8k_hz = 8000\n"
    with pytest.raises(searched.thd.ThdError):
        thd.figures(tmp_path, output)
