import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
# the filter's distortion deck takes about 90 s alone and more beside seven other workers
TIMEOUT = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"could not find a valid modelname|unable to find definition|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)


KIT_LIBRARY = re.compile(r"(?im)^[ \t]*\.lib[ \t]+\S*sky130\.lib\.spice[ \t]+\w+[ \t]*(?:\n|$)")
KIT_NAME = re.compile(r"sky130_fd_pr", re.IGNORECASE)
INCLUDE = re.compile(r"(?im)^[ \t]*\.inc(?:lude)?[ \t]+[\"']?([^\s\"']+)")


class OutputError(Exception):
    pass


def models():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit models cannot be found"
    library = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no sky130A combined model library under {pdk_root}"
    return library


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing, run make netlist"
    return path


def header(process="tt"):
    lines = [f".lib {models()} {process}"]
    lines += [f".include {netlist(cell)}" for cell in ("ota", "bias")]
    return "\n".join(lines)


def figures(text, names):
    """The last value printed as 'name = number' for each name, or OutputError."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise OutputError(f"ngspice printed no value for {name}")
        if not re.fullmatch(NUMBER, values[-1]) or not math.isfinite(float(values[-1])):
            raise OutputError(f"ngspice printed {name} = {values[-1]}, which is not a number")
        found[name] = float(values[-1])
    return found


def names_kit(deck, folder):
    """Whether the deck, or a file it includes at any depth, names a sky130_fd_pr device or model."""
    pending, seen = [(KIT_LIBRARY.sub("", deck), folder)], set()
    while pending:
        text, base = pending.pop()
        if KIT_NAME.search(text):
            return True
        for name in INCLUDE.findall(text):
            path = (base / name).resolve()
            if path in seen:
                continue
            # a missing file keeps the library, and ngspice then reports the file
            if not path.is_file():
                return True
            seen.add(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return False


def run_ngspice(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return the log text."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"

    # the kit library takes about 4 s to load in ngspice-45, so a deck of ideal stand-ins runs without it.
    # Its .option scale=1u touches only devices sized by w and l, which no stand-in has.
    folder.mkdir(parents=True, exist_ok=True)
    if not names_kit(deck, folder):
        deck = KIT_LIBRARY.sub("", deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(
            [executable, "-b", path.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {path.name} in {TIMEOUT} s")

    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    assert result.returncode == 0 and not ERRORS.search(text), f"ngspice failed on {path}:\n{text[-2000:]}"
    return text


def committed_deck(name, cell="bpf"):
    """A committed bench deck at tt on the built netlist, as signoff would run it."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    body = [line for line in text.splitlines()[1:] if not line.startswith((".lib", ".include"))]
    return "\n".join([text.splitlines()[0], f".lib {models()} tt", f".include {netlist(cell)}",
                      ".option gmin=1e-15", *body])


def corner_environment(folder, netlist_path, options="", **changes):
    """The variables signoff gives a command bench at tt, with a header of its own; a change
    to None removes that variable."""
    header_path = folder / "header.spice"
    header_path.write_text(header().split("\n")[0] + f"\n{options}.temp 27\n.param vdd=1.5\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27",
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist_path),
    })
    for key, value in changes.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return environment


def run_command_bench(bench, environment, timeout=300, arguments=()):
    try:
        return subprocess.run([sys.executable, str(bench), *map(str, arguments)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{pathlib.Path(bench).name} did not finish in {timeout} s")
