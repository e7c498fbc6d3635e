import os
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring"
CHECK = ROOT / "layout" / "check_guard_ring.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the guard ring check cannot run"
    return python


def run_check(gds, *extra):
    return subprocess.run(
        [klayout_python(), str(CHECK), str(gds), *extra],
        capture_output=True, text=True, timeout=120,
    )


def build_case(name, folder):
    gds = folder / f"{name}.gds"
    built = subprocess.run(
        [klayout_python(), str(CASES / "build_gds.py"), str(CASES / f"{name}.toml"), str(gds)],
        capture_output=True, text=True, timeout=120,
    )
    assert built.returncode == 0, built.stderr
    return gds


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.toml")))
def test_case(name, tmp_path):
    with open(CASES / f"{name}.toml", "rb") as handle:
        expect = tomllib.load(handle)["expect"]
    result = run_check(build_case(name, tmp_path))
    assert result.returncode == expect["exit"], result.stdout + result.stderr
    assert expect["says"] in result.stdout


def test_missing_file(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "GDS file not found" in result.stdout


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 8)
    result = run_check(garbled)
    assert result.returncode != 0
    assert "cannot be read" in result.stdout


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    result = run_check(empty)
    assert result.returncode != 0
    assert "cannot be read" in result.stdout


def test_missing_klayout_python(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "")
    with pytest.raises(AssertionError, match="PYTHON_EXE"):
        klayout_python()
