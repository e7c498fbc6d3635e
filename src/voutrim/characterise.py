import concurrent.futures
import csv
import math
import os
import pathlib
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import numpy as np

from voutrim import spice
from voutrim.model import ModelError, slope_factor, slope_profile, thermal_voltage

LIMITS = "signoff/ota.limits.toml"
SIZES = "cells/sizes.toml"
OUTPUT = "build/char"
CELL = "ota"
TYPES = {
    "input": "nfet",
    "tail": "nfet",
    "nmirror": "nfet",
    "ncascode": "nfet",
    "load": "pfet",
    "pmirror": "pfet",
    "pcascode": "pfet",
}
VDS = 0.5
SWEEP = (0.0, 1.5, 0.005)
PLOTTED = ("tt_cold", "tt", "tt_hot")
PLOT_FROM = 1e-14
DATA = "sweep.dat"
DECK = "char"

# unit tails at code 40 of each tuning setting
TAILS = {"300": 1.35e-9, "1k": 4.51e-9, "2k": 9.02e-9, "8k": 36.1e-9, "20k": 90.2e-9}
# share of the unit tail in one device of each group, the input's side split over its fingers
SHARES = {
    "input": 0.5,
    "tail": 1.0,
    "nmirror": 0.5,
    "ncascode": 0.5,
    "load": 0.5,
    "pmirror": 0.5,
    "pcascode": 0.5,
}

# weak inversion holds the points whose own slope factor is within this ratio of n
WEAK_INVERSION = 1.05
# I_do may move by this much (max/min - 1, percent) over the weak-inversion points
STEADY = 15.0

SWEEP_COLUMNS = ("device", "type", "w", "l", "vgs", "id", "vth", "gm_ngspice", "gm_id", "id_per_square")
SUMMARY_COLUMNS = ("corner", "process", "temp", "device", "type", "w", "l", "n", "vgs_at_n", "id_at_n",
                   "i_do", "i_do_per_square", "i_do_spread")
OPERATING_COLUMNS = ("corner", "process", "temp", "device", "type", "w", "l", "setting", "tail_na", "id_na",
                     "vgs", "n", "gm_id")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    groups: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.type}_01v8"

    def vector(self, quantity):
        return vector(self.name, self.model, quantity)

    @property
    def squares(self):
        return self.w / self.l


# size table

def size_table(path, cell=CELL):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no size table {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not TOML ({error})")

    section = table.get(cell)
    if not isinstance(section, dict):
        raise CharacteriseError(f"{path}: no [{cell}] table")
    missing = [group for group in TYPES if group not in section]
    if missing:
        raise CharacteriseError(f"{path}: [{cell}] has no {', '.join(missing)}")
    unknown = [group for group in section if group not in TYPES]
    if unknown:
        raise CharacteriseError(f"{path}: [{cell}] {', '.join(unknown)} has no device type")
    return section


def devices(path, cell=CELL):
    """Devices of one cell, one entry for each type and size."""
    groups = {}
    for group, size in size_table(path, cell).items():
        sides = [size.get(key) if isinstance(size, dict) else None for key in ("w", "l")]
        if not all(isinstance(side, (int, float)) and not isinstance(side, bool) and side > 0 for side in sides):
            raise CharacteriseError(f"{path}: [{cell}] {group} needs a positive w and l")
        groups.setdefault((TYPES[group], float(sides[0]), float(sides[1])), []).append(group)
    return [Device("_".join(names), kind, w, l, tuple(names)) for (kind, w, l), names in groups.items()]


def input_fingers(path, cell=CELL):
    """Input fingers on each side of the pair."""
    size = size_table(path, cell)["input"]
    count = size.get("fingers") if isinstance(size, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise CharacteriseError(f"{path}: [{cell}] input needs a whole number of fingers")
    return count


def currents(device, tail, fingers):
    """Drain current of the device in each of its groups at one unit tail, each value once."""
    found = {tail * SHARES[group] / (fingers if group == "input" else 1) for group in device.groups}
    return sorted(found)


def select(found, names):
    if not names:
        return found
    unknown = [name for name in names if not any(name == device.name or name in device.groups for device in found)]
    if unknown:
        raise CharacteriseError(f"no device {', '.join(unknown)} in [{CELL}]")
    return [device for device in found if device.name in names or set(device.groups) & set(names)]


def grid(start, stop, step):
    if step <= 0 or stop <= start:
        raise CharacteriseError(f"VGS sweep {start:g} to {stop:g} V in {step:g} V steps does not rise")
    count = int(round((stop - start) / step)) + 1
    if count < 3 or not math.isclose(start + (count - 1) * step, stop, abs_tol=step * 1e-6):
        raise CharacteriseError(f"VGS sweep {start:g} to {stop:g} V is not three or more whole {step:g} V steps")
    return np.round(start + step * np.arange(count), 12)


# deck and data file

def vector(name, model, quantity):
    return f"@m.x{name}.m{model}[{quantity}]"


def sweep_deck(head, devices, quantities, vgs):
    """VGS sweep at |VDS| = VDS of (name, type, model, w, l) devices, written with wrdata."""
    lines = head + [
        "",
        "* the pfet runs at negative voltages with its source and body at 0",
        "vg g 0 0",
        "ep gp 0 g 0 -1",
        f"vdn dn 0 {VDS:g}",
        f"vdp dp 0 {-VDS:g}",
        "",
    ]

    # diffusion of one finger as the xschem symbols give it
    for name, kind, model, w, l in devices:
        drain, gate = ("dn", "g") if kind == "nfet" else ("dp", "gp")
        area = 0.29 * w
        perimeter = 2 * (w + 0.29)
        lines.append(f"x{name} {drain} {gate} 0 0 {model} w={w:g} l={l:g} nf=1 "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
                     f"nrd={0.29 / w:.6g} nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult=1")

    vectors = [vector(name, model, quantity) for name, _, model, _, _ in devices for quantity in quantities]
    lines += [""] + [f".save {vector}" for vector in vectors]
    lines += [
        f".dc vg {vgs[0]:g} {vgs[-1]:g} {vgs[1] - vgs[0]:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "run",
        f"wrdata {DATA} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck(corner, chosen, library, vgs):
    head = [
        f"nfet_01v8 and pfet_01v8 of the {CELL} cell at {corner['name']}",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
    ]
    devices = [(device.name, device.type, device.model, device.w, device.l) for device in chosen]
    return sweep_deck(head, devices, ("id", "gm", "vth"), vgs)


def read_data(path, chosen, vgs):
    """Columns of a wrdata file: VGS, then id, gm and vth of each device."""
    names = ["v-sweep"] + [device.vector(quantity) for device in chosen for quantity in ("id", "gm", "vth")]
    table = spice.read_wrdata(path, names)
    if len(table) != len(vgs) or not np.allclose(table[:, 0], vgs, rtol=0, atol=1e-9):
        raise CharacteriseError(f"{path}: {len(table)} points, not the {len(vgs)} of the VGS sweep")
    sweeps = {}
    for position, device in enumerate(chosen):
        column = 1 + 3 * position
        sweeps[device.name] = {
            "id": np.abs(table[:, column]),
            "gm": np.abs(table[:, column + 1]),
            "vth": np.abs(table[:, column + 2]),
        }
    return sweeps


# analysis

def steepest(profile):
    return int(np.argmin(profile))


def weak_run(gm_id, n, vt, at):
    """Contiguous points around index at whose own slope factor stays within WEAK_INVERSION of n."""
    inside = 1 / (vt * gm_id) <= WEAK_INVERSION * n
    first = last = at
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(inside) - 1 and inside[last + 1]:
        last += 1
    return first, last


def spread(values):
    return 100 * (float(np.max(values)) / float(np.min(values)) - 1)


def analyse(vgs, ids, vth, temp, device):
    """n, the point it is taken at, I_do and gm/ID of one sweep.

    I_do is that of equation (1) of A Micropower Continuous-Time CMOS OTA Filter
    Operating in Subthreshold Region, with V_th the model's own vth at each point.
    """
    vt = thermal_voltage(temp)
    n = slope_factor(vgs, ids, vt)
    current, profile = slope_profile(vgs, ids, vt)
    at = steepest(profile)
    gm_id = np.gradient(np.log(ids), vgs, edge_order=2)

    saturation = 1 - math.exp(-VDS / vt)
    i_do = ids * np.exp(-(vgs - vth) / (n * vt)) / saturation
    vgs_at_n = (vgs[at] + vgs[at + 1]) / 2
    vth_at_n = (vth[at] + vth[at + 1]) / 2
    i_do_at_n = current[at] * math.exp(-(vgs_at_n - vth_at_n) / (n * vt)) / saturation

    first, last = weak_run(gm_id, n, vt, at)
    if last - first < 2:
        raise CharacteriseError("fewer than three points in weak inversion")
    return {
        "n": n,
        "vgs_at_n": vgs_at_n,
        "id_at_n": float(current[at]),
        "i_do": i_do_at_n,
        "i_do_per_square": i_do_at_n / device.squares,
        "i_do_spread": spread(i_do[first:last + 1]),
        "weak": (float(vgs[first]), float(vgs[last])),
        "gm_id": gm_id,
        "gm_id_peak": float(np.max(gm_id)),
        "vt": vt,
    }


def check_steady(name, spread_pct):
    if not spread_pct <= STEADY:
        raise CharacteriseError(f"{name}: I_do moves by {spread_pct:.1f} % over the weak-inversion points, "
                                f"more than {STEADY:g} %")


def operating_point(vgs, ids, gm_id, vt, current):
    """VGS, n and gm/ID of one sweep at one drain current, interpolated on ln ID."""
    try:
        n = slope_factor(vgs, ids, vt, at_current=current)
    except ModelError as error:
        raise CharacteriseError(str(error))
    log_current = math.log(current)
    log_ids = np.log(ids)
    return {
        "vgs": float(np.interp(log_current, log_ids, vgs)),
        "n": n,
        "gm_id": float(np.interp(log_current, log_ids, gm_id)),
    }


def operating_rows(corners, chosen, vgs, results, fingers, tails=TAILS):
    rows = []
    for corner in corners:
        for device in chosen:
            found = results[corner["name"]][device.name]
            for setting, tail in tails.items():
                for current in currents(device, tail, fingers):
                    try:
                        point = operating_point(vgs, found["id"], found["gm_id"], found["vt"], current)
                    except CharacteriseError as error:
                        raise CharacteriseError(f"{corner['name']} {device.name} at the {setting} setting: {error}")
                    rows.append(dict(point, corner=corner, device=device, setting=setting, tail=tail,
                                     current=current))
    return rows


# one corner

def run_corner(corner, chosen, library, folder, vgs):
    spice.run(deck(corner, chosen, library, vgs), folder, DECK)
    sweeps = read_data(pathlib.Path(folder) / DATA, chosen, vgs)
    results = {}
    for device in chosen:
        sweep = sweeps[device.name]
        try:
            found = analyse(vgs, sweep["id"], sweep["vth"], corner["temp"], device)
        except (ModelError, CharacteriseError) as error:
            raise CharacteriseError(f"{corner['name']} {device.name}: {error}")
        check_steady(f"{corner['name']} {device.name}", found["i_do_spread"])
        results[device.name] = dict(found, **sweep)
    return results


def write_sweeps(path, chosen, vgs, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for device in chosen:
            result = results[device.name]
            for index, value in enumerate(vgs):
                writer.writerow([device.name, device.type, f"{device.w:g}", f"{device.l:g}", f"{value:.6g}",
                                 f"{result['id'][index]:.10g}", f"{result['vth'][index]:.10g}",
                                 f"{result['gm'][index]:.10g}", f"{result['gm_id'][index]:.10g}",
                                 f"{result['id'][index] / device.squares:.10g}"])


def write_summary(path, corners, chosen, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SUMMARY_COLUMNS)
        for corner in corners:
            for device in chosen:
                found = results[corner["name"]][device.name]
                writer.writerow([corner["name"], corner["process"], f"{corner['temp']:g}", device.name, device.type,
                                 f"{device.w:g}", f"{device.l:g}", f"{found['n']:.6g}", f"{found['vgs_at_n']:.6g}",
                                 f"{found['id_at_n']:.6g}", f"{found['i_do']:.6g}",
                                 f"{found['i_do_per_square']:.6g}", f"{found['i_do_spread']:.3g}"])


def write_operating(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(OPERATING_COLUMNS)
        for row in rows:
            corner, device = row["corner"], row["device"]
            writer.writerow([corner["name"], corner["process"], f"{corner['temp']:g}", device.name, device.type,
                             f"{device.w:g}", f"{device.l:g}", row["setting"], f"{row['tail'] * 1e9:.6g}",
                             f"{row['current'] * 1e9:.6g}", f"{row['vgs']:.6g}", f"{row['n']:.6g}",
                             f"{row['gm_id']:.6g}"])


def plot(folder, corners, chosen, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [corner for name in PLOTTED for corner in corners if corner["name"] == name]
    if not shown:
        return []
    written = []
    for device in chosen:
        figure, axes = plt.subplots(figsize=(6.4, 4.4))
        for corner, colour in zip(shown, ("tab:blue", "tab:green", "tab:red")):
            found = results[corner["name"]][device.name]
            axes.semilogx(found["id"] / device.squares, found["gm_id"], color=colour,
                          label=f"{corner['name']}, {corner['temp']:g} °C, n = {found['n']:.3f}")
            axes.axhline(1 / (found["n"] * found["vt"]), color=colour, linestyle=":", linewidth=0.8)
        axes.set_xlim(left=PLOT_FROM)
        axes.set_xlabel("ID/(W/L) (A)")
        axes.set_ylabel("gm/ID (1/V)")
        axes.set_title(f"{device.name}: {device.type}_01v8 W/L = {device.w:g}/{device.l:g} um, |VDS| = {VDS:g} V")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(title="dotted: 1/(n VT)", fontsize="small")
        figure.tight_layout()
        path = pathlib.Path(folder) / f"gm_id_{device.name}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


# whole run

def characterise(limits=LIMITS, sizes=SIZES, output=OUTPUT, names=None, jobs=None, kit=None, chosen_names=None,
                 sweep=SWEEP, report=print):
    corners = spice.corners(limits, names)
    kit = kit or corners[0]["kit"]
    library = spice.model_library(kit)
    chosen = select(devices(sizes), chosen_names)
    fingers = input_fingers(sizes)
    vgs = grid(*sweep)
    jobs = jobs or min(4, os.cpu_count() or 1)
    if jobs < 1:
        raise CharacteriseError(f"--jobs {jobs} is not a positive count")

    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    staging = pathlib.Path(tempfile.mkdtemp(prefix=f".{output.name}-", dir=output.parent))
    try:
        results = simulate(corners, chosen, library, staging / "runs", vgs, jobs)
        for corner in corners:
            write_sweeps(staging / f"{corner['name']}.csv", chosen, vgs, results[corner["name"]])
        write_summary(staging / "summary.csv", corners, chosen, results)
        operating = operating_rows(corners, chosen, vgs, results, fingers)
        write_operating(staging / "operating.csv", operating)
        plot(staging, corners, chosen, results)
        install(staging, output)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise

    for corner in corners:
        for device in chosen:
            found = results[corner["name"]][device.name]
            report(f"{corner['name']} {device.name} {device.type} {device.w:g}/{device.l:g}: "
                   f"n {found['n']:.4f} at VGS {found['vgs_at_n']:.4f} V, ID {found['id_at_n']:.3e} A, "
                   f"I_do {found['i_do']:.3e} A, I_do/(W/L) {found['i_do_per_square']:.3e} A, "
                   f"I_do spread {found['i_do_spread']:.2f} % over VGS {found['weak'][0]:g} to {found['weak'][1]:g} V, "
                   f"peak gm/ID {found['gm_id_peak']:.2f} /V = {found['gm_id_peak'] * found['n'] * found['vt']:.3f}/(n VT)")
            points = [row for row in operating if row["corner"] is corner and row["device"] is device]
            report(f"{corner['name']} {device.name} at its operating current: n "
                   + ", ".join(f"{row['n']:.4f} ({row['setting']})" for row in points))
    report(f"wrote {output}")
    return results


def simulate(corners, chosen, library, runs, vgs, jobs):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, corner, chosen, library, runs / corner["name"], vgs): corner["name"]
                   for corner in corners}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def install(staging, output):
    """Put the staging folder in place of the output folder."""
    if output.exists() and not output.is_dir():
        raise CharacteriseError(f"{output} is not a folder")
    # mkdtemp makes the staging folder owner-only, but the output is read by everyone
    staging.chmod(0o755)
    old = None
    if output.exists():
        old = output.with_name(f"{staging.name}-old")
        output.rename(old)
    staging.rename(output)
    if old is not None:
        shutil.rmtree(old)


# tables for the reference manual

def read_rows(path, columns, numeric):
    """Rows of a CSV file written here, with every number checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != columns:
        missing = [column for column in columns if lines and column not in lines[0]]
        lacking = f" (no {', '.join(missing)})" if missing else ""
        raise CharacteriseError(f"{path} line 1: not the header {','.join(columns)}{lacking}")
    rows = []
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise CharacteriseError(f"{path} line {index}: {len(fields)} columns, not {len(columns)}")
        row = dict(zip(columns, fields))
        for column in numeric:
            value = spice.number(row[column])
            if value is None:
                raise CharacteriseError(f"{path} line {index}: {column} {row[column]!r} is not a number")
            row[column] = value
        if row["type"] not in ("nfet", "pfet"):
            raise CharacteriseError(f"{path} line {index}: type {row['type']!r} is neither nfet nor pfet")
        rows.append(row)
    if not rows:
        raise CharacteriseError(f"{path}: no rows")
    return rows


def read_sweeps(path):
    return read_rows(path, SWEEP_COLUMNS, SWEEP_COLUMNS[2:])


def read_summary(path):
    return read_rows(path, SUMMARY_COLUMNS, ("temp",) + SUMMARY_COLUMNS[5:])


def read_operating(path):
    return read_rows(path, OPERATING_COLUMNS, ("temp", "w", "l") + OPERATING_COLUMNS[8:])


def table(rows, column, title, scale, digits):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    names = list(dict.fromkeys(row["device"] for row in rows))
    by_key = {(row["corner"], row["device"]): row for row in rows}
    missing = [f"{corner} {name}" for corner in corners for name in names if (corner, name) not in by_key]
    if missing:
        raise CharacteriseError(f"summary has no row for {', '.join(missing)}")

    sizes = {row["device"]: f"{row['w']:g}/{row['l']:g}" for row in rows}
    header = ["corner", "T (°C)"] + [f"{name} {sizes[name]}" for name in names]
    body = []
    for corner in corners:
        first = by_key[(corner, names[0])]
        body.append([corner, f"{first['temp']:g}"]
                    + [f"{by_key[(corner, name)][column] * scale:.{digits}f}" for name in names])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)
    lines = [f".. table:: {title}", "", rule]
    lines += ["   " + "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header]]
    lines += [rule]
    lines += ["   " + "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule, ""]


def tables(summary):
    rows = read_summary(summary)
    lines = table(rows, "n", "Slope factor n", 1, 3)
    lines += table(rows, "i_do_per_square", "I_do/(W/L) (µA)", 1e6, 3)
    lines += table(rows, "i_do_spread", "Spread of I_do over the weak-inversion points (%)", 1, 1)
    return "\n".join(lines)


# command line

def add_arguments(parser):
    parser.add_argument("--limits", default=LIMITS, help="limits file whose corners are swept")
    parser.add_argument("--sizes", default=SIZES, help="size table holding the [ota] devices")
    parser.add_argument("--output", default=OUTPUT, help="output folder, replaced only by a whole run")
    parser.add_argument("--corner", nargs="+", action="extend", metavar="NAME", help="corners to sweep")
    parser.add_argument("--device", nargs="+", action="extend", metavar="NAME", help="device groups to sweep")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default min(4, cores))")
    parser.add_argument("--kit", help="kit name in place of the limits file's own")
    parser.add_argument("--vgs", nargs=3, type=float, default=SWEEP, metavar=("START", "STOP", "STEP"),
                        help="|VGS| sweep in V")
    parser.add_argument("--table", action="store_true",
                        help="print the tables of OUTPUT/summary.csv as reStructuredText and simulate nothing")


def command(args):
    try:
        if args.table:
            text = tables(pathlib.Path(args.output) / "summary.csv")
            print(text)
        else:
            characterise(args.limits, args.sizes, args.output, args.corner, args.jobs, args.kit, args.device,
                         tuple(args.vgs))
    except (CharacteriseError, spice.SpiceError, ModelError, OSError) as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        print(f"voutrim characterise: {' | '.join(lines[:2])}", file=sys.stderr)
        return 1
    return 0
