import importlib.util
import re
import shutil

import pytest

from conftest import ROOT, corner_environment, run_command_bench
from voutrim import spice, thd

BENCH = ROOT / "benches" / "bpf_thd_mc.py"
CASES = ROOT / "tests" / "cases" / "thd_mc"
RECORDS = ROOT / "tests" / "cases" / "thd"
NETLIST = ROOT / "build" / "netlist" / "bpf.spice"

# figures of the stand-in run of make_cases.py
RUN = {"1k": (1.2, 1004, 40, 2), "8k": (0.3, 7916, 42, 3)}
CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def bench_module():
    spec = importlib.util.spec_from_file_location("bpf_thd_mc", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def mc():
    return bench_module()


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def printed(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


# deck writer

@pytest.mark.parametrize("index, tag, other", [(0, "1k", "8k"), (1, "8k", "1k")])
def test_deck_holds_one_filter(mc, index, tag, other):
    lines = mc.deck(CORNER, mc.SETTINGS[index]).splitlines()
    filters = [line for line in lines if line.startswith("x") and line.endswith(" bpf")]
    assert len(filters) == 1 and filters[0].startswith(f"x{tag} ")
    assert not any(f"_{other}" in line for line in lines)
    assert lines[0] == f"bpf_thd_mc at tt, {tag} setting, searched codes"


def test_deck_takes_the_corner_header(mc):
    lines = mc.deck(CORNER, mc.SETTINGS[0]).splitlines()
    assert '.include "/run/header.spice"' in lines
    assert '.include "/run/cells.spice"' in lines
    assert not any(line.startswith(".lib") for line in lines)


def test_deck_searches_the_codes(mc):
    lines = mc.deck(CORNER, mc.SETTINGS[0]).splitlines()
    assert "print f0_code_1k q_code_1k analyses_1k no_f0_code_1k no_q_code_1k" in lines
    assert sum(line.startswith("ac dec") for line in lines) == 16


def test_deck_transient(mc):
    lines = mc.deck(CORNER, mc.SETTINGS[1]).splitlines()
    start = lines.index("setplot const")
    assert lines[start:] == [
        "setplot const",
        "let sine_8k_hz = floor(s_8k_fl + 0.5)",
        "let step_8k = 1/(sine_8k_hz*64)",
        "let start_8k = 5/sine_8k_hz",
        "let stop_8k = 9/sine_8k_hz",
        "print sine_8k_hz",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "",
        "* 8k setting, 15 mV peak, loaded",
        "alter @vin_8k[sin] = [ 0 0.015 $&sine_8k_hz ]",
        "alter cbp_8k = 0.2p",
        "alter rbp_8k = 10G",
        "alter clp_8k = 0.2p",
        "alter rlp_8k = 10G",
        "tran $&step_8k $&stop_8k $&start_8k $&step_8k",
        "linearize v(bp_8k) v(vcm)",
        "let record_8k = v(bp_8k) - v(vcm)",
        "wrdata thd_8k_loaded.dat record_8k",
        "destroy all",
        ".endc",
        ".end",
    ]
    assert sum(line.startswith("tran ") for line in lines) == 1


def test_deck_sine_source(mc):
    lines = mc.deck(CORNER, mc.SETTINGS[0]).splitlines()
    assert "vin_1k VIN_1K VCM dc 0 ac 1 sin(0 0 1000)" in lines
    assert "iref_1k VDD IREF_1K 3.61n" in lines


def test_deck_refuses_a_header_without_models(mc, monkeypatch):
    monkeypatch.setattr(mc.filterbench, "searched_deck", lambda *arguments: "title\n.end\n")
    with pytest.raises(mc.BenchError, match="one model line"):
        mc.deck(CORNER, mc.SETTINGS[0])


# figures of a run folder

@pytest.mark.parametrize("tag", ["1k", "8k"])
def test_figures_of_a_run(mc, run_folder, tag):
    percent, sine, f0_code, q_code = RUN[tag]
    found = dict(line.split(" = ") for line in mc.figures(run_folder, tag))
    assert float(found[f"thd_{tag}_pct"]) == pytest.approx(percent, rel=1e-3)
    assert float(found[f"sine_{tag}_hz"]) == sine
    assert float(found[f"f0_code_{tag}"]) == f0_code
    assert float(found[f"q_code_{tag}"]) == q_code
    assert float(found[f"no_f0_code_{tag}"]) == 0


def replace_log(folder, old, new):
    path = folder / "bpf_thd_mc_1k.out"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("case, error, message", [
    ("no_record", thd.ThdError, "wrote no file"),
    ("empty_record", thd.ThdError, "is empty"),
    ("header_only", thd.ThdError, "a header but no samples"),
    ("garbled_record", thd.ThdError, "not a number"),
    ("binary_record", thd.ThdError, "is not text"),
    ("fraction_of_a_period", thd.ThdError, "not a whole number"),
    ("no_log", None, "no ngspice output"),
    ("no_sine", spice.SpiceError, "printed no sine_1k_hz"),
    ("garbled_sine", spice.SpiceError, "not a number"),
    ("garbled_code", spice.SpiceError, "not a number"),
    ("sine_twice", spice.SpiceError, "printed twice"),
])
def test_figures_fail(mc, run_folder, case, error, message):
    record = run_folder / "thd_1k_loaded.dat"
    if case == "no_record":
        record.unlink()
    elif case in ("empty_record", "header_only", "garbled_record"):
        shutil.copy(RECORDS / f"{case.removesuffix('_record')}.dat", record)
    elif case == "binary_record":
        record.write_bytes(b"\xff\xfe\x00time record_1k\n")
    elif case == "fraction_of_a_period":
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:-20]) + "\n")
    elif case == "no_log":
        (run_folder / "bpf_thd_mc_1k.out").unlink()
    elif case == "no_sine":
        replace_log(run_folder, "sine_1k_hz = 1.004000e+03\n", "")
    elif case == "garbled_sine":
        replace_log(run_folder, "sine_1k_hz = 1.004000e+03", "sine_1k_hz = 1.004000e+03Note:")
    elif case == "garbled_code":
        replace_log(run_folder, "f0_code_1k = 4.000000e+01", "f0_code_1k = nan")
    else:
        replace_log(run_folder, "sine_1k_hz = 1.004000e+03", "sine_1k_hz = 1.004000e+03\nsine_1k_hz = 1.0e+03")

    with pytest.raises(error or mc.BenchError, match=message):
        mc.figures(run_folder, "1k")


# the command as signoff runs it, on stand-in decks

def command(folder, arguments=(), **changes):
    environment = corner_environment(folder, NETLIST, **changes)
    return run_command_bench(BENCH, environment, 120, arguments)


def test_command_prints_every_figure(tmp_path):
    result = command(tmp_path, [CASES / "whole.sp"])
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert list(found) == [f"{name}_{tag}{unit}" for tag in ("1k", "8k")
                           for name, unit in (("thd", "_pct"), ("sine", "_hz"), ("f0_code", ""), ("q_code", ""),
                                              ("no_f0_code", ""), ("no_q_code", ""))]
    assert float(found["thd_1k_pct"]) < 1e-3 and float(found["thd_8k_pct"]) < 1e-3
    assert float(found["sine_8k_hz"]) == 8000 and float(found["f0_code_8k"]) == 42
    assert (tmp_path / "bpf_thd_mc_1k.out").is_file() and (tmp_path / "bpf_thd_mc_8k.out").is_file()


def test_command_runs_one_thread(tmp_path):
    command(tmp_path, [CASES / "whole.sp"])
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("case, message", [
    ("failing", "ngspice exited with 1"),
    ("silent", "wrote no file"),
    ("two_decks", "one stand-in deck at most"),
    ("absent_deck", "No such file"),
    ("no_header", "SIGNOFF_HEADER"),
])
def test_command_fails(tmp_path, case, message):
    arguments, changes = [CASES / f"{case}.sp"], {}
    if case == "two_decks":
        arguments = [CASES / "whole.sp", CASES / "whole.sp"]
    elif case == "absent_deck":
        arguments = [tmp_path / "absent.sp"]
    elif case == "no_header":
        arguments, changes = [CASES / "whole.sp"], {"SIGNOFF_HEADER": None}

    result = command(tmp_path, arguments, **changes)
    assert result.returncode != 0 and message in result.stderr, result.stderr
    assert result.stdout == ""


def test_stale_record_is_not_read(tmp_path):
    shutil.copy(CASES / "run" / "thd_1k_loaded.dat", tmp_path / "thd_1k_loaded.dat")
    result = command(tmp_path, [CASES / "silent.sp"])
    assert result.returncode != 0 and "wrote no file" in result.stderr, result.stderr
