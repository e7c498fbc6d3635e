#!/usr/bin/env python3
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIMEOUT = 300

# magic goes on after a subcell it cannot read and writes the abstract without it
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


# -hide leaves each port's label area on its metal as the PIN and one obstruction per layer over the
# rest of the cell, so the level above neither routes across the filter's high-impedance nodes nor
# reads its inner wiring
def tcl_script(cell, lef_path):
    return "\n".join([
        "drc off",
        "if {[catch {",
        f"    load {cell} -silent",
        "    select top cell",
        "    expand",
        f"    lef write {{{lef_path}}} -hide",
        "    puts \"lef: done\"",
        "} message]} {",
        "    puts \"lef: failed: $message\"",
        "}",
        "quit -noprompt",
    ]) + "\n"


def write_lef(cell, mag_dir, output):
    mag = mag_dir / f"{cell}.mag"
    if not mag.is_file():
        raise Failure(f"{cell}: {mag} is missing, run make layout")
    magicrc = rcfile()

    output.mkdir(parents=True, exist_ok=True)
    lef_path, tcl_path, log_path = (output / f"{cell}{suffix}" for suffix in (".lef", ".tcl", ".log"))
    lef_path.unlink(missing_ok=True)
    tcl_path.write_text(tcl_script(cell, lef_path.resolve()))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tcl_path.resolve())]
    try:
        result = subprocess.run(command, cwd=mag_dir, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise Failure(f"{cell}: magic did not finish in {TIMEOUT} s")
    log = result.stdout + result.stderr
    log_path.write_text(log)

    failed = [line for line in log.splitlines() if line.startswith("lef: failed") or any(text in line for text in UNREAD)]
    if failed or "lef: done" not in result.stdout:
        reason = failed[0] if failed else f"stopped before the LEF was written (exit {result.returncode})"
        raise Failure(f"{cell}: magic {reason}, see {log_path}")
    if not lef_path.is_file():
        raise Failure(f"{cell}: magic wrote no {lef_path}, see {log_path}")

    text = lef_path.read_text()
    if f"MACRO {cell}\n" not in text or "END LIBRARY" not in text:
        raise Failure(f"{cell}: {lef_path} holds no whole MACRO {cell}")
    return lef_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEF abstract of each cell from its .mag")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--mag", type=pathlib.Path, default=ROOT / "build" / "mag")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "lef")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(f"lef: {write_lef(cell, args.mag.resolve(), args.output)}")
    except Failure as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
