import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLOT = ROOT / "layout" / "plot.py"


def test_missing_gds(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the layout plot cannot run"
    result = subprocess.run(
        [python, str(PLOT), str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "GDS file not found" in result.stderr
    assert not (tmp_path / "absent.png").exists()
