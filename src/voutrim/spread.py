import concurrent.futures
import csv
import math
import os
import pathlib
import shutil
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

from voutrim import characterise, spice
from voutrim.characterise import CharacteriseError
from voutrim.model import ModelError, error_pct, slope_profile, thermal_voltage

LIMITS = "signoff/ota.limits.toml"
SIZES = "cells/sizes.toml"
CHAR = "build/char/summary.csv"
OUTPUT = "build/study/spread"
CORNER = "tt"
GROUPS = {"nfet": "input", "pfet": "load"}
COUNT = 24
VDS = 0.5
SWEEP = (0.1, 1.0, 0.01)
DATA = characterise.DATA
DECK = "spread"

# the partition and the seeds stay fixed whatever --jobs is, so every invocation draws the same samples
RUNS = 6
SEEDS = (1, 2, 3, 4, 5, 6)

# standard deviations are sample figures over the devices of a type
DDOF = 1

# the check points must lie a decade or more below the weak-inversion limit, which is the first
# point above them whose own slope factor exceeds characterise.WEAK_INVERSION times n
CHECK_VGS = (0.20, 0.25)
DECADE = 10.0
AGREEMENT = 30.0

# two curves this close are one sample drawn twice
SAME = 1e-9
REPORTED = (0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0)
STATISTICS = ("mean", "sigma", "sigma_over_mean_pct")
SPREAD_COLUMNS = ("vgs",) + tuple(f"{kind}_{name}" for kind in GROUPS for name in STATISTICS)
DEVICE_COLUMNS = ("device", "type", "w", "l", "run", "seed", "vgs", "id", "vth")
CHECK_COLUMNS = ("type", "vgs", "mean_id", "sigma_id_pct", "sigma_vth_mv", "n", "vt_mv", "predicted_pct",
                 "error_pct")


class SpreadError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    type: str
    device: characterise.Device
    run: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.type}_01v8"

    def vector(self, quantity):
        return characterise.vector(self.name, self.model, quantity)


def instances(chosen, count=COUNT, runs=RUNS):
    """count devices of each type, dealt over runs so that each run holds an equal share of both."""
    if count % runs:
        raise SpreadError(f"{count} devices of a type do not split evenly over {runs} runs")
    share = count // runs
    return [Instance(f"{kind[0]}{index + 1:02d}", kind, chosen[kind], index // share)
            for kind in GROUPS for index in range(count)]


# deck and data file

def deck(corner, library, members, seed, vgs):
    # the kit draws its AGAUSS mismatch while ngspice reads the netlist, so the seed goes in an
    # .option ahead of .lib, because set rndseed in .control would come after the draw
    head = [
        f"spread study at {corner['name']}, seed {seed}",
        f".option seed={seed}",
        f".lib {library} {corner['process']}_mm",
        f".temp {corner['temp']:g}",
    ]
    devices = [(member.name, member.type, member.model, member.device.w, member.device.l) for member in members]
    return characterise.sweep_deck(head, devices, ("id", "vth"), vgs)


def read_data(path, members, vgs):
    """id and vth of every member at every VGS point of a wrdata file."""
    names = ["v-sweep"] + [member.vector(quantity) for member in members for quantity in ("id", "vth")]
    table = spice.read_wrdata(path, names)
    if len(table) != len(vgs) or not np.allclose(table[:, 0], vgs, rtol=0, atol=1e-9):
        raise SpreadError(f"{path}: {len(table)} points, not the {len(vgs)} of the VGS sweep")
    found = {}
    for position, member in enumerate(members):
        ids = np.abs(table[:, 1 + 2 * position])
        if np.any(ids <= 0):
            raise SpreadError(f"{path}: {member.name} has a drain current of zero")
        found[member.name] = {"id": ids, "vth": np.abs(table[:, 2 + 2 * position])}
    return found


# statistics

def statistics(ids):
    """Mean, sigma and sigma/mean in % over the devices (rows) at each VGS point (columns)."""
    ids = np.asarray(ids, dtype=float)
    if ids.ndim != 2 or ids.shape[0] < 2:
        raise SpreadError("statistics need two or more devices")
    if not np.all(np.isfinite(ids)):
        raise SpreadError("a drain current is not a number")
    mean = ids.mean(axis=0)
    if np.any(mean <= 0):
        raise SpreadError("a mean drain current of zero or below has no relative spread")
    sigma = ids.std(axis=0, ddof=DDOF)
    return {"mean": mean, "sigma": sigma, "sigma_over_mean_pct": 100 * sigma / mean}


def ratio(vgs, pct):
    """sigma/mean at the lowest VGS over that at the highest."""
    vgs = np.asarray(vgs, dtype=float)
    pct = np.asarray(pct, dtype=float)
    if vgs.ndim != 1 or vgs.shape != pct.shape or len(vgs) < 2:
        raise SpreadError("a ratio needs two or more points of VGS and sigma/mean of equal length")
    lowest, highest = pct[int(np.argmin(vgs))], pct[int(np.argmax(vgs))]
    if not highest > 0:
        raise SpreadError(f"sigma/mean at the highest VGS is {highest:g} %, so no ratio can be formed")
    return float(lowest / highest)


def check_distinct(kind, names, ids):
    """Every pair of devices of a type must differ, or the mismatch models are not active."""
    ids = np.asarray(ids, dtype=float)
    same = [(names[first], names[second]) for first in range(len(names)) for second in range(first + 1, len(names))
            if np.allclose(ids[first], ids[second], rtol=SAME, atol=0)]
    if same:
        pairs = ", ".join(f"{first} and {second}" for first, second in same[:3])
        more = f" and {len(same) - 3} more pairs" if len(same) > 3 else ""
        raise SpreadError(f"{kind}: {pairs}{more} have the same ID curve, so mismatch is not active")


# check against sigma(Vth)/(n VT)

def window(vgs, span=CHECK_VGS):
    vgs = np.asarray(vgs, dtype=float)
    chosen = np.flatnonzero((vgs >= span[0] - 1e-9) & (vgs <= span[1] + 1e-9))
    if len(chosen) == 0:
        raise SpreadError(f"the sweep has no point in the check window VGS {span[0]:g} to {span[1]:g} V")
    return chosen


def weak_limit(vgs, mean, n, vt, above):
    """VGS and mean ID of the weak-inversion limit above VGS point `above`.

    The limit is the first midpoint above whose own slope factor exceeds WEAK_INVERSION times n.
    A sweep that never leaves weak inversion gives its top point, which lies below the limit.
    """
    try:
        current, profile = slope_profile(vgs, mean, vt)
    except ModelError as error:
        raise SpreadError(f"mean ID: {error}")
    vgs = np.asarray(vgs, dtype=float)
    middle = (vgs[:-1] + vgs[1:]) / 2
    for index in range(above, len(profile)):
        if profile[index] > characterise.WEAK_INVERSION * n:
            return float(middle[index]), float(current[index])
    return float(vgs[-1]), float(mean[-1])


def check_deep_weak(kind, vgs, mean, n, vt, chosen):
    limit_vgs, limit_id = weak_limit(vgs, mean, n, vt, int(chosen[-1]))
    for index in chosen:
        if not mean[index] * DECADE <= limit_id:
            raise SpreadError(f"{kind}: VGS {vgs[index]:g} V is not in deep weak inversion, mean ID "
                              f"{mean[index]:.3e} A is less than a decade below {limit_id:.3e} A at the "
                              f"weak-inversion limit (VGS {limit_vgs:.3f} V)")
    return limit_vgs, limit_id


def agreement(vgs, ids, vth, n, vt, chosen):
    """sigma(ID)/ID against sigma(Vth)/(n VT) at each chosen point, in %."""
    rows = []
    for index in chosen:
        mean = float(np.mean(ids[:, index]))
        simulated = float(np.std(ids[:, index], ddof=DDOF)) / mean
        sigma_vth = float(np.std(vth[:, index], ddof=DDOF))
        predicted = sigma_vth / (n * vt)
        try:
            error = error_pct(predicted, simulated)
        except ModelError as failure:
            raise SpreadError(f"VGS {vgs[index]:g} V: {failure}")
        rows.append({"vgs": float(vgs[index]), "mean_id": mean, "sigma_id_pct": 100 * simulated,
                     "sigma_vth_mv": 1e3 * sigma_vth, "n": n, "vt_mv": 1e3 * vt, "predicted_pct": 100 * predicted,
                     "error_pct": error})
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row["error_pct"]))


def passes(row, limit=AGREEMENT):
    return math.isfinite(row["error_pct"]) and abs(row["error_pct"]) <= limit


def describe(kind, row):
    return (f"{kind} at VGS {row['vgs']:.2f} V: sigma(ID)/ID {row['sigma_id_pct']:.3f} %, sigma(Vth)/(n VT) "
            f"{row['predicted_pct']:.3f} % (sigma(Vth) {row['sigma_vth_mv']:.4f} mV, n {row['n']:.4f}, "
            f"VT {row['vt_mv']:.3f} mV), error {row['error_pct']:+.1f} %")


# characterised slope factor

def slope_factors(path, corner, chosen):
    rows = characterise.read_summary(path)
    found = {}
    for kind, device in chosen.items():
        row = next((row for row in rows if row["corner"] == corner["name"] and row["device"] == device.name), None)
        if row is None:
            raise SpreadError(f"{path} has no row for {corner['name']} {device.name}")
        if row["type"] != kind or row["w"] != device.w or row["l"] != device.l:
            raise SpreadError(f"{path}: {corner['name']} {device.name} is {row['type']} {row['w']:g}/{row['l']:g}, "
                              f"not {kind} {device.w:g}/{device.l:g}")
        if not row["n"] > 0:
            raise SpreadError(f"{path}: {corner['name']} {device.name} has n {row['n']:g}")
        found[kind] = row["n"]
    return found


def chosen_devices(sizes):
    found = characterise.devices(sizes)
    chosen = {}
    for kind, group in GROUPS.items():
        device = next((device for device in found if group in device.groups), None)
        if device is None or device.type != kind:
            raise SpreadError(f"{sizes}: [{characterise.CELL}] {group} is not an {kind}")
        chosen[kind] = device
    return chosen


# runs

def run_one(corner, library, members, seed, folder, vgs):
    spice.run(deck(corner, library, members, seed, vgs), folder, DECK)
    return read_data(pathlib.Path(folder) / DATA, members, vgs)


def simulate(corner, library, members, runs, vgs, jobs):
    shares = [[member for member in members if member.run == index] for index in range(RUNS)]
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, corner, library, share, SEEDS[index], runs / f"run{index + 1}", vgs)
                   for index, share in enumerate(shares)]
        try:
            for future in concurrent.futures.as_completed(futures):
                found.update(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return found


def default_jobs():
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return min(3, cores)


# output

def write_spread(path, vgs, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SPREAD_COLUMNS)
        for index, value in enumerate(vgs):
            row = [f"{value:.6g}"]
            for kind in GROUPS:
                found = results[kind]
                row += [f"{found['mean'][index]:.6e}", f"{found['sigma'][index]:.6e}",
                        f"{found['sigma_over_mean_pct'][index]:.6g}"]
            writer.writerow(row)


def write_devices(path, members, vgs, data):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(DEVICE_COLUMNS)
        for member in members:
            found = data[member.name]
            for index, value in enumerate(vgs):
                writer.writerow([member.name, member.type, f"{member.device.w:g}", f"{member.device.l:g}",
                                 member.run + 1, SEEDS[member.run], f"{value:.6g}", f"{found['id'][index]:.10g}",
                                 f"{found['vth'][index]:.10g}"])


def write_check(path, checks):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CHECK_COLUMNS)
        for kind, rows in checks.items():
            for row in rows:
                writer.writerow([kind] + [f"{row[column]:.6g}" for column in CHECK_COLUMNS[1:]])


def plot(path, vgs, results, chosen, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 7.0), sharex=True)
    for kind, colour, marker in (("nfet", "tab:blue", "o"), ("pfet", "tab:red", "s")):
        device = chosen[kind]
        label = f"{kind}_01v8 {device.w:g}/{device.l:g} um"
        upper.plot(vgs, results[kind]["sigma_over_mean_pct"], color=colour, marker=marker, markersize=3,
                   markevery=5, label=label)
        lower.semilogy(vgs, results[kind]["mean"], color=colour, label=label)
    upper.axvspan(CHECK_VGS[0], CHECK_VGS[1], color="0.9", zorder=0, label="check window")
    upper.set_ylim(bottom=0)
    upper.set_ylabel("sigma(ID)/mean(ID) (%)")
    upper.set_title(f"{COUNT} devices of each type, {corner['process']}_mm, {corner['temp']:g} °C, |VDS| = {VDS:g} V")
    upper.legend(fontsize="small")
    lower.set_ylabel("mean |ID| (A)")
    lower.set_xlabel("|VGS| (V)")
    lower.legend(fontsize="small")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# whole run

def study(limits=LIMITS, output=OUTPUT, jobs=None, kit=None, char=CHAR, sizes=SIZES, sweep=SWEEP, report=print):
    corner = spice.corners(limits, [CORNER])[0]
    kit = kit or corner["kit"]
    library = spice.model_library(kit)
    chosen = chosen_devices(sizes)
    factors = slope_factors(char, corner, chosen)
    vgs = characterise.grid(*sweep)
    chosen_points = window(vgs)
    jobs = default_jobs() if jobs is None else jobs
    if jobs < 1:
        raise SpreadError(f"--jobs {jobs} is not a positive count")
    vt = thermal_voltage(corner["temp"])
    members = instances(chosen)

    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    staging = pathlib.Path(tempfile.mkdtemp(prefix=f".{output.name}-", dir=output.parent))
    try:
        data = simulate(corner, library, members, staging / "runs", vgs, jobs)
        results, checks, limits_found, ratios = {}, {}, {}, {}
        for kind in GROUPS:
            group = [member for member in members if member.type == kind]
            ids = np.array([data[member.name]["id"] for member in group])
            vth = np.array([data[member.name]["vth"] for member in group])
            check_distinct(kind, [member.name for member in group], ids)
            results[kind] = statistics(ids)
            ratios[kind] = ratio(vgs, results[kind]["sigma_over_mean_pct"])
            limits_found[kind] = check_deep_weak(kind, vgs, results[kind]["mean"], factors[kind], vt, chosen_points)
            checks[kind] = agreement(vgs, ids, vth, factors[kind], vt, chosen_points)

        report_run(report, vgs, results, ratios, checks, limits_found)
        failed = [kind for kind in GROUPS if not all(passes(point) for point in checks[kind])]
        if failed:
            raise SpreadError("\n".join(f"check outside {AGREEMENT:g} %, {describe(kind, worst(checks[kind]))}"
                                        for kind in failed))

        write_spread(staging / "spread.csv", vgs, results)
        write_devices(staging / "devices.csv", members, vgs, data)
        write_check(staging / "check.csv", checks)
        plot(staging / "spread.png", vgs, results, chosen, corner)
        characterise.install(staging, output)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    report(f"wrote {output}")
    return results, checks, ratios


def report_run(report, vgs, results, ratios, checks, limits_found):
    report(f"{RUNS} ngspice runs of {COUNT // RUNS} nfet and {COUNT // RUNS} pfet each, seeds "
           + " ".join(str(seed) for seed in SEEDS))
    report("VGS (V)  " + "  ".join(f"{kind} mean ID (A)  {kind} sigma/mean (%)" for kind in GROUPS))
    for value in REPORTED:
        index = np.flatnonzero(np.isclose(vgs, value, rtol=0, atol=1e-9))
        if len(index):
            report(f"{value:7.2f}  " + "  ".join(f"{results[kind]['mean'][index[0]]:16.4e}  "
                                               f"{results[kind]['sigma_over_mean_pct'][index[0]]:20.3f}"
                                               for kind in GROUPS))
    for kind in GROUPS:
        report(f"{kind} ratio of sigma/mean at VGS {vgs.min():g} V to VGS {vgs.max():g} V: {ratios[kind]:.3f}")
    for kind in GROUPS:
        limit_vgs, limit_id = limits_found[kind]
        verdict = "pass" if all(passes(point) for point in checks[kind]) else "FAIL"
        report(f"check {describe(kind, worst(checks[kind]))}, worst of VGS {CHECK_VGS[0]:g} to {CHECK_VGS[1]:g} V, "
               f"limit {AGREEMENT:g} %, weak-inversion limit {limit_id:.3e} A at VGS {limit_vgs:.3f} V: {verdict}")


# command line

def add_arguments(parser):
    parser.add_argument("--limits", default=LIMITS, help=f"limits file whose {CORNER} corner is simulated")
    parser.add_argument("--sizes", default=SIZES, help="size table holding the [ota] input and load")
    parser.add_argument("--char", default=CHAR, help="characterisation summary giving n")
    parser.add_argument("--output", default=OUTPUT, help="output folder, replaced only by a whole run")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default min(3, cores))")
    parser.add_argument("--kit", help="kit name in place of the limits file's own")


def command(args):
    try:
        study(args.limits, args.output, args.jobs, args.kit, args.char, args.sizes)
    except (SpreadError, CharacteriseError, spice.SpiceError, ModelError, OSError) as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        print(f"voutrim study spread: {' | '.join(lines[:2])}", file=sys.stderr)
        return 1
    return 0
