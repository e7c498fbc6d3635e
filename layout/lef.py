#!/usr/bin/env python3
import argparse
import pathlib
import sys

from magic_batch import Failure, rcfile, run

ROOT = pathlib.Path(__file__).resolve().parents[1]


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
    rcfile()

    output.mkdir(parents=True, exist_ok=True)
    lef_path, tcl_path, log_path = (output / f"{cell}{suffix}" for suffix in (".lef", ".tcl", ".log"))
    lef_path.unlink(missing_ok=True)
    tcl_path.write_text(tcl_script(cell, lef_path.resolve()))
    run("lef", cell, tcl_path.resolve(), mag_dir, log_path, "stopped before the LEF was written")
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
