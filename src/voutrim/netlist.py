import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = ("ota", "bias", "dampbias", "dac6", "dacq4", "bpf")
TIMEOUT = 120


class NetlistError(Exception):
    pass


def xschemrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rc = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"no xschemrc for sky130A under {pdk_root}")
    return rc


def export(cell, cells_dir, output_dir):
    schematic = cells_dir / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"{cell}: no schematic {schematic}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")

    # xschem keeps its undo files under HOME, which CI leaves empty
    pathlib.Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        command = [
            "xschem", "-n", "-s", "-q", "-x",
            "--rcfile", str(xschemrc()),
            "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{cells_dir.resolve()}",
            "-o", scratch, "-N", f"{cell}.spice", str(schematic),
        ]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{cell}: xschem did not finish in {TIMEOUT} s")
        produced = pathlib.Path(scratch) / f"{cell}.spice"
        if result.returncode != 0 or not produced.is_file():
            raise NetlistError(f"{cell}: xschem failed\n{result.stderr.strip()}")
        text = produced.read_text()

    if f".subckt {cell} " not in text or ".ends" not in text:
        raise NetlistError(f"{cell}: xschem wrote no .subckt {cell}")
    if "**.subckt" in text or "sky130_fd_pr__" not in text:
        raise NetlistError(f"{cell}: netlist has no kit devices or a commented .subckt")

    output_dir.mkdir(parents=True, exist_ok=True)
    target = output_dir / f"{cell}.spice"
    target.write_text(text)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voutrim netlist", description="export cell netlists with xschem")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", type=pathlib.Path, default=ROOT / "cells")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "netlist")
    args = parser.parse_args(argv)

    unknown = [cell for cell in args.cells if not (args.cells_dir / cell / f"{cell}.sch").is_file()]
    if unknown:
        print(f"netlist: no schematic for {', '.join(unknown)} in {args.cells_dir}", file=sys.stderr)
        return 1

    try:
        for cell in args.cells:
            print(f"netlist: {export(cell, args.cells_dir, args.output)}")
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
