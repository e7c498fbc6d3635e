import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "lef.py"
MAG = ROOT / "build" / "mag"
GDS = ROOT / "build" / "gds" / "bpf.gds"
PORTS = "VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3".split()
KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "BP": ("OUTPUT", "SIGNAL"), "LP": ("OUTPUT", "SIGNAL")}
METALS = {"met1", "met2", "met3", "met4", "met5"}
TIMEOUT = 300

FAKE_MAGIC = {
    "exit": "echo 'magic: segmentation fault' >&2\nexit 1\n",
    "nothing_written": "echo 'lef: done'\n",
    "unread_subcell": "echo \"Cell ota couldn't be read\"\necho 'lef: done'\n",
}
SAYS = {
    "exit": "stopped before the LEF was written (exit 1)",
    "nothing_written": "magic wrote no",
    "unread_subcell": "Cell ota couldn't be read",
}


def write_lef(mag, output, environment=None):
    command = [sys.executable, str(GENERATOR), "bpf", "--mag", str(mag), "--output", str(output)]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        pytest.fail(f"LEF generator did not finish in {TIMEOUT} s")


def gds_box(path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the GDS cannot be read"
    assert path.is_file(), f"{path} is missing, run make layout"
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\nprint(box.left, box.bottom, box.right, box.top)")
    result = subprocess.run([python, "-c", script, str(path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return [float(value) for value in result.stdout.split()]


def pins(text):
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"^\s*DIRECTION (\S+) ;", body, re.MULTILINE)
        use = re.search(r"^\s*USE (\S+) ;", body, re.MULTILINE)
        rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)
        found[name] = {
            "layers": set(re.findall(r"LAYER (\S+) ;\s*RECT", body)),
            "rects": [[float(value) for value in rect] for rect in rects],
            "direction": direction[1] if direction else None,
            "use": use[1] if use else None,
        }
    return found


def macro_box(text):
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    origin = re.search(r"^  ORIGIN (\S+) (\S+) ;", text, re.MULTILINE)
    assert size and origin, "the LEF has no SIZE or ORIGIN"
    left, bottom = -float(origin[1]), -float(origin[2])
    return left, bottom, left + float(size[1]), bottom + float(size[2])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("magic"), "magic is not on PATH"
    assert (MAG / "bpf.mag").is_file(), f"{MAG / 'bpf.mag'} is missing, run make layout"
    output = tmp_path_factory.mktemp("lef")

    result = write_lef(MAG, output)

    assert result.returncode == 0, result.stdout + result.stderr
    return (output / "bpf.lef").read_text()


def test_missing_mag_fails(tmp_path):
    (tmp_path / "mag").mkdir()

    result = write_lef(tmp_path / "mag", tmp_path / "lef")

    assert result.returncode != 0
    assert "bpf.mag is missing" in result.stderr
    assert not (tmp_path / "lef" / "bpf.lef").exists()


@pytest.mark.parametrize("case", sorted(FAKE_MAGIC))
def test_failing_magic_fails(case, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\n" + FAKE_MAGIC[case])
    magic.chmod(0o755)
    (tmp_path / "mag").mkdir()
    (tmp_path / "mag" / "bpf.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")

    result = write_lef(tmp_path / "mag", tmp_path / "lef", environment)

    assert result.returncode != 0
    assert SAYS[case] in result.stderr
    assert not (tmp_path / "lef" / "bpf.lef").exists()


def test_every_port_is_a_pin_on_metal(built):
    found = pins(built)

    assert sorted(found) == sorted(PORTS)
    for name, pin in found.items():
        assert pin["layers"] and pin["layers"] <= METALS, f"PIN {name} on {sorted(pin['layers'])}"


def test_every_pin_reaches_the_top_edge(built):
    left, _, right, top = macro_box(built)

    for name, pin in pins(built).items():
        reaching = [rect for rect in pin["rects"] if rect[3] == pytest.approx(top, abs=0.01)]
        assert reaching, f"PIN {name} ends at y = {max(rect[3] for rect in pin['rects'])}, the top edge is at {top}"
        assert all(left <= rect[0] and rect[2] <= right for rect in reaching), f"PIN {name} lies outside the macro"


def test_pins_carry_direction_and_use(built):
    for name, pin in pins(built).items():
        direction, use = KINDS.get(name, ("INPUT", "SIGNAL"))

        assert pin["direction"] == direction, f"PIN {name} has DIRECTION {pin['direction']}"
        assert pin["use"] == use, f"PIN {name} has USE {pin['use']}"


def test_size_is_the_gds_box(built):
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;", built, re.MULTILINE)
    origin = re.search(r"^  ORIGIN (\S+) (\S+) ;", built, re.MULTILINE)
    assert size and origin, "the LEF has no SIZE or ORIGIN"
    left, bottom, right, top = gds_box(GDS)

    assert float(size[1]) == pytest.approx(right - left, abs=0.01)
    assert float(size[2]) == pytest.approx(top - bottom, abs=0.01)
    assert -float(origin[1]) == pytest.approx(left, abs=0.01)
    assert -float(origin[2]) == pytest.approx(bottom, abs=0.01)
