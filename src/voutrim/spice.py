import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import numpy as np

KITS = {"sky130": "sky130A"}
TIMEOUT = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice prints names in lower case, and a garbled value must fail rather than read as absent
ASSIGNED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|could not find|no such (vector|node)|simulation\(s\) aborted|doAnalyses", re.IGNORECASE)


class SpiceError(Exception):
    pass


def kit_root(kit):
    if kit not in KITS:
        raise SpiceError(f"kit {kit!r} is not one of {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    root = pathlib.Path(pdk_root) / KITS[kit]
    if not root.is_dir():
        raise SpiceError(f"PDK_ROOT holds no {KITS[kit]}")
    return root


def model_library(kit):
    library = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"no model library {library}")
    return library


def corners(limits_path, names=None):
    """Corners of a limits file as dicts with name, process, vdd and temp."""
    path = pathlib.Path(limits_path)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not TOML ({error})")

    kit = limits.get("kit")
    if kit is None:
        raise SpiceError(f"{path}: no kit")
    kit_root(kit)

    found = []
    for corner in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise SpiceError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
        if not all(isinstance(corner[key], (int, float)) for key in ("vdd", "temp")):
            raise SpiceError(f"{path}: corner {corner['name']} has a vdd or temp that is not a number")
        found.append({"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                      "temp": float(corner["temp"]), "kit": kit,
                      "res": corner.get("res", "nom"), "cap": corner.get("cap", "nom")})
    if not found:
        raise SpiceError(f"{path}: no corners")

    if names is None:
        return found
    by_name = {corner["name"]: corner for corner in found}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise SpiceError(f"{path}: no corner {', '.join(unknown)}")
    return [by_name[name] for name in names]


def run(deck, folder, name="run", timeout=TIMEOUT):
    """Run one deck in batch mode with one thread, in its own folder, and return its output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path}: ngspice did not finish in {timeout} s")
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exited with {result.returncode}\n{tail(output)}")
    bad = [line for line in output.splitlines() if ERRORS.search(line)]
    if bad:
        raise SpiceError(f"{deck_path}: ngspice reported\n" + "\n".join(bad[:5]))
    return output


def printed(output, names):
    """Values printed as 'name = number'; every name must be there exactly once."""
    wanted = {name.lower(): name for name in names}
    values = {}
    for line in output.splitlines():
        match = ASSIGNED.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in values:
            raise SpiceError(f"{name} printed twice")
        text = match.group(2)
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise SpiceError(f"ngspice printed {name} = {text}, which is not a number")
        values[name] = float(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return values


def number(text):
    """A finite number in SPICE's plain notation, or None."""
    if not re.fullmatch(NUMBER, text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_wrdata(path, names):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale, under exactly the given header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    names = [name.lower() for name in names]
    if [field.lower() for field in lines[0].split()] != names:
        raise SpiceError(f"{path} line 1: not the header {' '.join(names)}")

    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        values = [number(field) for field in fields]
        if len(fields) != len(names) and None in values:
            raise SpiceError(f"{path} line {index}: unparsed line {line.strip()!r}")
        if len(fields) != len(names):
            raise SpiceError(f"{path} line {index}: {len(fields)} columns, not {len(names)}")
        if None in values:
            raise SpiceError(f"{path} line {index}: {fields[values.index(None)]} is not a number")
        rows.append(values)
    return np.array(rows, dtype=float).reshape(-1, len(names))


def subcircuit(text, cell):
    """Lines of one .subckt, continuations joined and in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    if body is None:
        raise SpiceError(f"the netlist holds no subcircuit {cell}")
    raise SpiceError(f"the subcircuit {cell} has no .ends")


def tail(text, lines=10):
    return "\n".join(text.strip().splitlines()[-lines:])
