import os
import pathlib
import shutil
import subprocess

TIMEOUT = 300

# magic goes on after a subcell it cannot read and writes its output without it
UNREAD = ("couldn't be read", "Failure to read")


class Failure(Exception):
    pass


def rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise Failure(f"no sky130A.magicrc under {pdk_root}")
    if shutil.which("magic") is None:
        raise Failure("magic is not on PATH")
    return path


def run(tag, cell, tcl_path, work, log_path, unfinished):
    """Runs a Tcl script in batch Magic, which prints 'TAG: done' at its end or 'TAG: failed: ...'."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl_path)]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise Failure(f"{cell}: magic did not finish in {TIMEOUT} s")
    log = result.stdout + result.stderr
    log_path.write_text(log)

    failed = [line for line in log.splitlines()
              if line.startswith(f"{tag}: failed") or any(text in line for text in UNREAD)]
    if failed or f"{tag}: done" not in result.stdout:
        reason = failed[0] if failed else f"{unfinished} (exit {result.returncode})"
        raise Failure(f"{cell}: magic {reason}, see {log_path}")
    return result.stdout
