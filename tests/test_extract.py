import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extract.py"
MAG = ROOT / "build" / "mag"
SCHEMATIC = ROOT / "build" / "netlist" / "bpf.spice"
PORTS = "VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3".split()
TIMEOUT = 300


def extract(mag, output, schematic=SCHEMATIC, environment=None):
    command = [sys.executable, str(SCRIPT), "bpf", "--mag", str(mag), "--schematic", str(schematic),
               "--output", str(output)]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        pytest.fail(f"extraction did not finish in {TIMEOUT} s")


def resistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[0][0] in "Rr":
            for node in {re.sub(r"\.[tn]\d+$", "", node) for node in words[1:3]}:
                found[node] = found.get(node, 0) + 1
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("magic"), "magic is not on PATH"
    assert (MAG / "bpf.mag").is_file(), f"{MAG / 'bpf.mag'} is missing, run make layout"
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing, run make netlist"
    output = tmp_path_factory.mktemp("extracted")

    result = extract(MAG, output)

    assert result.returncode == 0, result.stdout + result.stderr
    return (output / "bpf.spice").read_text()


def test_missing_mag_fails(tmp_path):
    (tmp_path / "mag").mkdir()

    result = extract(tmp_path / "mag", tmp_path / "out")

    assert result.returncode != 0
    assert "bpf.mag is missing" in result.stderr
    assert not (tmp_path / "out" / "bpf.spice").exists()


def test_failing_magic_fails(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\necho 'magic: segmentation fault' >&2\nexit 1\n")
    magic.chmod(0o755)
    (tmp_path / "mag").mkdir()
    (tmp_path / "mag" / "bpf.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")

    result = extract(tmp_path / "mag", tmp_path / "out", environment=environment)

    assert result.returncode != 0
    assert "stopped before it was done (exit 1)" in result.stderr
    assert not (tmp_path / "out" / "bpf.spice").exists()


def test_ports_other_than_the_schematic_fail(built, tmp_path):
    swapped = [PORTS[1], PORTS[0], *PORTS[2:]]
    schematic = tmp_path / "bpf.spice"
    schematic.write_text(f".subckt bpf {' '.join(swapped)}\n.ends\n")

    result = extract(MAG, tmp_path / "out", schematic)

    assert result.returncode != 0
    assert "the flattened cell has the ports" in result.stderr
    assert not (tmp_path / "out" / "bpf.spice").exists()


def test_subckt_has_the_ports_in_order(built):
    subckt = [line.split() for line in built.splitlines() if line.lower().startswith(".subckt")]

    assert subckt == [[".subckt", "bpf", *PORTS]]
    assert ".ends bpf" in built.splitlines()


def test_supplies_have_no_resistor(built):
    found = resistors(built)

    assert "VSS" not in found and "VDD" not in found, {net: found.get(net) for net in ("VSS", "VDD")}


def test_bp_has_resistance(built):
    assert resistors(built).get("BP", 0) >= 1
