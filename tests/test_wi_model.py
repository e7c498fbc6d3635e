import importlib.util

import pytest

from conftest import ROOT, corner_environment as plain_environment, figures, header, netlist, run_command_bench, run_ngspice

CASES = ROOT / "tests" / "cases" / "wi_model"
BENCH = ROOT / "benches" / "wi_model.py"
TIMEOUT = 300
VCM = 0.70
UNIT_1K = 4.51e-9
STEP = 1e-3
ROWS = ["gm_error_1k_pct", "gm_error_8k_pct", "gbw_error_1k_pct", "gbw_error_8k_pct", "pole_error_1k_pct"]

spec = importlib.util.spec_from_file_location("wi_model", BENCH)
wi_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wi_model)


# device finder

EXTRACTED = {"tail": "x2", "pmirror": "x1", "pcascode": "x9", "nmirror": "x14", "ncascode": "x15"}
REORDERED = {"tail": "x11", "pmirror": "x9", "pcascode": "x2", "nmirror": "x15", "ncascode": "x0"}
SCHEMATIC = {"tail": "xmtail", "pmirror": "xmpmira", "pcascode": "xmpcas", "nmirror": "xmnmiro", "ncascode": "xmncas"}


@pytest.mark.parametrize("name, names, fingers", [
    ("ota_extracted.spice", EXTRACTED, {"x0", "x7", "x10", "x11"}),
    ("ota_reordered.spice", REORDERED, {"x3", "x6", "x13", "x16"}),
])
def test_finder_on_extracted_netlists(name, names, fingers):
    roles, found = wi_model.find_devices((CASES / name).read_text())
    assert {role: device.name for role, device in roles.items()} == names
    assert {device.name for device in found} == fingers


def test_finder_on_the_schematic():
    roles, found = wi_model.find_devices(netlist("ota").read_text())
    assert {role: device.name for role, device in roles.items()} == SCHEMATIC
    assert {device.name for device in found} == {f"xmina{index}" for index in range(1, 5)}
    assert roles["tail"].path("xheld_1k") == "m.xheld_1k.xmtail.msky130_fd_pr__nfet_01v8"


def without(name, device):
    lines = (CASES / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith(device + " ")) + "\n"


def test_finder_without_the_tail_fails():
    with pytest.raises(wi_model.BenchError, match="0 devices fit the tail"):
        wi_model.find_devices(without("ota_extracted.spice", "X2"))


def test_finder_with_two_cascodes_fails():
    text = (CASES / "ota_extracted.spice").read_text().replace(".ends", "X99 nc VCN OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends")
    with pytest.raises(wi_model.BenchError, match="2 devices fit the ncascode"):
        wi_model.find_devices(text)


def test_finder_without_the_cell_fails():
    with pytest.raises(wi_model.spice.SpiceError, match="no subcircuit ota"):
        wi_model.find_devices(".subckt bias VDD VSS IDAC VBN VCN VCP\n.ends\n")


# the bench under a corner's environment

def schematic_netlist(folder):
    path = folder / "cells.spice"
    path.write_text(netlist("ota").read_text() + netlist("bias").read_text())
    return path


def test_bench_without_temperature_fails(tmp_path):
    result = run_bench(corner_environment(tmp_path, schematic_netlist(tmp_path), SIGNOFF_TEMP=None))
    assert result.returncode != 0
    assert "SIGNOFF_TEMP not set" in result.stderr


def test_bench_without_netlist_fails(tmp_path):
    result = run_bench(corner_environment(tmp_path, tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST names" in result.stderr and "not a file" in result.stderr


def test_bench_without_tail_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(without("ota_extracted.spice", "X2") + netlist("bias").read_text())
    result = run_bench(corner_environment(tmp_path, path))
    assert result.returncode != 0
    assert "0 devices fit the tail" in result.stderr


def test_bench_with_a_failing_simulation_fails(tmp_path):
    environment = corner_environment(tmp_path, schematic_netlist(tmp_path))
    broken = tmp_path / "nokit.spice"
    broken.write_text(header().split("\n")[0].rsplit(" ", 1)[0] + " nokit\n.temp 27\n")
    environment["SIGNOFF_HEADER"] = str(broken)
    result = run_bench(environment)
    assert result.returncode != 0
    assert "ngspice exited" in result.stderr and "nokit" in result.stderr


# the bench at tt on the schematic, and its Gm against a dc transfer slope

@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wi_model")
    result = run_bench(corner_environment(folder, schematic_netlist(folder)))
    assert result.returncode == 0, result.stderr
    names = ROWS + ["gm_simulated_1k_ns", "gm_predicted_1k_ns", "gm_fingers_1k_ns"]
    return figures(result.stdout, names)


@pytest.mark.parametrize("row", ROWS)
def test_model_rows_at_tt(bench_figures, row):
    assert -20 <= bench_figures[row] <= 20


def dc_deck():
    return "\n".join([
        "ota short-circuit current at two input points",
        header(),
        "vdd VDD 0 1.5",
        "vss VSS 0 0",
        f"vcm CM VSS {VCM}",
        f"idac IDAC VSS {UNIT_1K}",
        "xbias VDD VSS IDAC VBN VCN VCP bias",
        "vin INP CM 0",
        "xdut VDD VSS INP CM OUT VBN VCN VCP ota",
        f"vhold OUT VSS {VCM}",
        ".control",
        f"dc vin {-STEP} {STEP} {2 * STEP}",
        f"let gm_dc_ns = (i(vhold)[1] - i(vhold)[0]) / {2 * STEP} * 1e9",
        "print gm_dc_ns",
        ".endc",
        ".end",
        "",
    ])


def test_bench_gm_against_dc_slope(bench_figures, tmp_path):
    slope = figures(run_ngspice(dc_deck(), tmp_path), ["gm_dc_ns"])["gm_dc_ns"]
    assert abs(slope) == pytest.approx(bench_figures["gm_simulated_1k_ns"], rel=0.01)


def corner_environment(folder, netlist_path, **changes):
    return plain_environment(folder, netlist_path, "", **changes)


def run_bench(environment):
    return run_command_bench(BENCH, environment, TIMEOUT)
