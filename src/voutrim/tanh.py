import csv
import pathlib
import shutil
import sys
import tempfile

import numpy as np
from scipy.optimize import least_squares

from voutrim import spice
from voutrim.characterise import CharacteriseError, install, read_summary
from voutrim.model import ModelError, thermal_voltage

LIMITS = "signoff/ota.limits.toml"
CHAR = "build/char/summary.csv"
NETLIST = "build/netlist"
OUTPUT = "build/study/tanh"
CORNER = "tt"
DEVICE = "input"
INSTANCE = "xdut"
DECK = "tanh"

VCM = 0.70
GMIN = 1e-15
SWEEP = (-0.2, 0.2, 0.001)
# unit tails of the 300 Hz, 1 kHz and 8 kHz settings
SETTINGS = {"300": 1.35e-9, "1k": 4.51e-9, "8k": 36.1e-9}
LABELS = {"300": "300 Hz", "1k": "1 kHz", "8k": "8 kHz"}

# fitted n may differ from the characterised n by this much (percent)
AGREEMENT = 10.0
N_BOUNDS = (0.5, 5.0)
OFFSET_BOUND = 0.5

HEADER = ("v-sweep", "i(vhold)")
CURVE_COLUMNS = ("setting", "itail", "vid", "iout", "iout_fit", "residual_pct")
FIT_COLUMNS = ("setting", "itail", "n_fit", "offset_pct", "residual_max_pct", "vid_at_max", "n_char",
               "n_difference_pct")
# data markers every 10 mV of Vid
MARK_EVERY = 0.01


class TanhError(Exception):
    pass


# inputs

def characterised_n(path, corner):
    """n of the input device at one corner of the characterisation summary."""
    rows = read_summary(path)
    found = [row for row in rows if row["device"] == DEVICE and row["corner"] == corner["name"]]
    if not found:
        raise TanhError(f"{path}: no {DEVICE} row at corner {corner['name']}")
    if len(found) > 1:
        raise TanhError(f"{path}: {len(found)} {DEVICE} rows at corner {corner['name']}")
    row = found[0]
    if row["temp"] != corner["temp"]:
        raise TanhError(f"{path}: corner {corner['name']} was characterised at {row['temp']:g} °C, "
                        f"not at {corner['temp']:g} °C")
    if row["n"] <= 0:
        raise TanhError(f"{path}: n of {DEVICE} at {corner['name']} is {row['n']:g}")
    return row["n"]


def tail_device(text, instance=INSTANCE):
    """ngspice path of the tail nfet (gate vbn, drain and source tail and vss) inside one ota instance."""
    found = []
    for words in (line.split() for line in spice.subcircuit(text, "ota")):
        if len(words) < 6 or not words[0].startswith(("x", "m")):
            continue
        drain, gate, source = words[1:4]
        model = words[5]
        if model.endswith("nfet_01v8") and gate == "vbn" and {drain, source} == {"tail", "vss"}:
            found.append((words[0], model))
    if len(found) != 1:
        raise TanhError(f"ota: {len(found)} devices fit the tail (nfet, gate vbn, drain and source tail and vss), "
                        "one is needed")
    name, model = found[0]
    if name.startswith("x"):
        return f"m.{instance}.{name}.m{model}"
    return f"m.{instance}.{name}"


def netlists(folder):
    folder = pathlib.Path(folder)
    paths = {cell: folder / f"{cell}.spice" for cell in ("ota", "bias")}
    for cell, path in paths.items():
        if not path.is_file():
            raise TanhError(f"no netlist {path}")
    spice.subcircuit(paths["bias"].read_text(), "bias")
    return paths, tail_device(paths["ota"].read_text())


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 12)


# deck and ngspice output

def deck(corner, library, paths, tail):
    start, stop, step = SWEEP
    lines = [
        f"ota large-signal transfer at {corner['name']}",
        f".lib {library} {corner['process']}",
        f".include {paths['ota'].resolve()}",
        f".include {paths['bias'].resolve()}",
        f".temp {corner['temp']:g}",
        f".option gmin={GMIN:g}",
        "",
        f"vdd VDD 0 {corner['vdd']:g}",
        "vss VSS 0 0",
        f"vcm CM VSS {VCM:g}",
        "",
        "* INP = VCM + Vid/2 and INN = VCM - Vid/2",
        "vid VID VSS 0",
        "einp INP CM VID VSS 0.5",
        "einn INN CM VID VSS -0.5",
        "",
        f"idac IDAC VSS {SETTINGS['300']:g}",
        "xbias VDD VSS IDAC VBN VCN VCP bias",
        f"{INSTANCE} VDD VSS INP INN OUT VBN VCN VCP ota",
        f"vhold OUT VSS {VCM:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
    ]
    for setting, current in SETTINGS.items():
        lines += [
            f"alter idac dc={current:g}",
            "op",
            f"let itail_{setting} = @{tail}[id]",
            f"print itail_{setting}",
            f"dc vid {start:g} {stop:g} {step:g}",
            f"wrdata {data_name(setting)} i(vhold)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def data_name(setting):
    return f"curve_{setting}.dat"


def tail_currents(output):
    values = spice.printed(output, [f"itail_{setting}" for setting in SETTINGS])
    currents = {}
    for setting in SETTINGS:
        current = values[f"itail_{setting}"]
        if current <= 0:
            raise TanhError(f"the tail carries {current:g} A at the {LABELS[setting]} setting")
        currents[setting] = current
    return currents


def read_curve(path):
    """Vid and Iout of a wrdata file with the columns v-sweep and i(vhold)."""
    table = spice.read_wrdata(path, HEADER)
    if len(table) < 3:
        raise TanhError(f"{path}: {len(table)} points, a curve needs three or more")
    vid, iout = table[:, 0], table[:, 1]
    if np.any(np.diff(vid) <= 0):
        raise TanhError(f"{path}: Vid does not rise from point to point")
    return vid, iout


def check_grid(path, vid, expected):
    if len(vid) != len(expected) or not np.allclose(vid, expected, rtol=0, atol=1e-9):
        raise TanhError(f"{path}: {len(vid)} points, not the {len(expected)} of the Vid sweep")


# fit

def fit(vid, iout, itail, vt):
    """n and output offset of Iout = Itail tanh(Vid / (2 n VT)) + Ioff, with Itail held."""
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vid.ndim != 1 or vid.shape != iout.shape or len(vid) < 3:
        raise TanhError("a fit needs three or more points of Vid and Iout of equal length")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(iout))):
        raise TanhError("the curve holds a value that is not a number")
    if itail <= 0 or vt <= 0:
        raise TanhError(f"Itail = {itail:g} A and VT = {vt:g} V must both be positive")
    if vid[0] >= 0 or vid[-1] <= 0:
        raise TanhError(f"Vid from {vid[0]:g} to {vid[-1]:g} V does not cross zero")
    if iout[-1] <= iout[0]:
        raise TanhError("Iout does not rise from the lowest to the highest Vid, so the inputs may be swapped")

    # the offset term takes up the cell's systematic output offset, near 1 % of Itail,
    # which would otherwise dominate the residual without moving n
    share = iout / itail

    def residual(parameters):
        n, offset = parameters
        return np.tanh(vid / (2 * n * vt)) + offset - share

    low, high = N_BOUNDS
    result = least_squares(residual, [1.5, 0.0], bounds=([low, -OFFSET_BOUND], [high, OFFSET_BOUND]))
    n, offset = result.x
    if not result.success:
        raise TanhError(f"the tanh fit did not settle ({result.message})")
    if not (low * 1.001 < n < high * 0.999 and abs(offset) < OFFSET_BOUND * 0.999):
        raise TanhError(f"the tanh fit ran to its bounds (n = {n:.4g}, offset {100 * offset:.3g} % of Itail)")

    fitted = itail * (np.tanh(vid / (2 * n * vt)) + offset)
    return {"n": float(n), "offset": float(offset * itail), "offset_pct": float(100 * offset), "fitted": fitted,
            "residual_pct": 100 * (iout - fitted) / itail}


def largest(vid, residual_pct):
    """The residual of largest magnitude, with its sign, and the Vid it lies at."""
    residual_pct = np.asarray(residual_pct, dtype=float)
    if len(residual_pct) == 0 or len(residual_pct) != len(vid):
        raise TanhError("residuals and Vid must be of equal, non-zero length")
    index = int(np.argmax(np.abs(residual_pct)))
    return float(residual_pct[index]), float(vid[index])


def n_difference(n_fit, n_char):
    if n_char <= 0:
        raise TanhError(f"characterised n of {n_char:g} cannot be compared")
    return 100 * (n_fit - n_char) / n_char


def agrees(difference_pct):
    return abs(difference_pct) <= AGREEMENT


# files

def write_curves(path, vid, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURVE_COLUMNS)
        for setting, found in results.items():
            for point in range(len(vid)):
                writer.writerow([setting, f"{found['itail']:.6g}", f"{vid[point]:.6g}", f"{found['iout'][point]:.10g}",
                                 f"{found['fitted'][point]:.10g}", f"{found['residual_pct'][point]:.5g}"])


def write_fits(path, results, n_char):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIT_COLUMNS)
        for setting, found in results.items():
            writer.writerow([setting, f"{found['itail']:.6g}", f"{found['n']:.6g}", f"{found['offset_pct']:.4g}",
                             f"{found['residual_max']:.4g}",
                             f"{found['vid_at_max']:.6g}", f"{n_char:.6g}", f"{found['difference']:.4g}"])


def plot(path, vid, results, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every = max(1, int(round(MARK_EVERY / (vid[1] - vid[0]))))
    marked = slice(0, None, every)
    millivolts = 1e3 * vid
    figure, (curves, shares, misses) = plt.subplots(1, 3, figsize=(15, 4.4))
    for (setting, found), colour in zip(results.items(), ("tab:blue", "tab:green", "tab:red")):
        label = f"{LABELS[setting]}, Itail {1e9 * found['itail']:.3g} nA, n {found['n']:.3f}"
        curves.plot(millivolts[marked], 1e9 * found["iout"][marked], "o", color=colour, markersize=3.5)
        curves.plot(millivolts, 1e9 * found["fitted"], "-", color=colour, linewidth=1, label=label)
        shares.plot(millivolts[marked], found["iout"][marked] / found["itail"], "o", color=colour, markersize=3.5)
        shares.plot(millivolts, found["fitted"] / found["itail"], "-", color=colour, linewidth=1,
                    label=LABELS[setting])
        misses.plot(millivolts, found["residual_pct"], "-", color=colour, linewidth=1, label=LABELS[setting])

    curves.set_ylabel("Iout (nA)")
    curves.set_title(f"ota at {corner['name']}, {corner['temp']:g} °C: markers ngspice, lines fit")
    curves.legend(title="Itail tanh(Vid / 2nVT) + Ioff", fontsize="small")
    shares.set_ylabel("Iout / Itail")
    shares.set_title("normalised to the tail current")
    shares.legend(fontsize="small")
    misses.set_ylabel("Iout - fit (% of Itail)")
    misses.set_title("residual of the fit")
    misses.legend(fontsize="small")
    for axes in (curves, shares, misses):
        axes.set_xlabel("Vid (mV)")
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# whole run

def study(limits=LIMITS, char=CHAR, netlist=NETLIST, output=OUTPUT, kit=None, report=print):
    corner = spice.corners(limits, [CORNER])[0]
    n_char = characterised_n(char, corner)
    library = spice.model_library(kit or corner["kit"])
    paths, tail = netlists(netlist)
    vt = thermal_voltage(corner["temp"])
    expected = grid(*SWEEP)

    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    staging = pathlib.Path(tempfile.mkdtemp(prefix=f".{output.name}-", dir=output.parent))
    try:
        run = staging / "run"
        text = spice.run(deck(corner, library, paths, tail), run, DECK)
        currents = tail_currents(text)

        results = {}
        for setting, itail in currents.items():
            path = run / data_name(setting)
            vid, iout = read_curve(path)
            check_grid(path, vid, expected)
            found = fit(vid, iout, itail, vt)
            found["residual_max"], found["vid_at_max"] = largest(vid, found["residual_pct"])
            found.update(itail=itail, iout=iout, difference=n_difference(found["n"], n_char))
            results[setting] = found

        write_curves(staging / "tanh.csv", expected, results)
        write_fits(staging / "fit.csv", results, n_char)
        plot(staging / "tanh.png", expected, results, corner)
        install(staging, output)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise

    report(f"{corner['name']} {corner['temp']:g} °C, VT {1e3 * vt:.3f} mV, input n {n_char:.4f} from {char}")
    for setting, found in results.items():
        report(f"{LABELS[setting]}: Itail {1e9 * found['itail']:.4g} nA, n {found['n']:.4f} "
               f"({found['difference']:+.2f} % from the input), offset {found['offset_pct']:+.3f} % of Itail, "
               f"largest residual {found['residual_max']:+.3f} % of Itail at Vid {1e3 * found['vid_at_max']:.0f} mV")
    report(f"wrote {output}")

    # a whole run stays installed even when n disagrees, so the plot can be read
    apart = [setting for setting, found in results.items() if not agrees(found["difference"])]
    if apart:
        raise TanhError("fitted n lies more than "
                        f"{AGREEMENT:g} % from the input device's {n_char:.4f} at "
                        + ", ".join(f"{LABELS[setting]} (n {results[setting]['n']:.4f}, "
                                    f"{results[setting]['difference']:+.2f} %)" for setting in apart))
    return results


# command line

def add_arguments(parser):
    parser.add_argument("--limits", default=LIMITS, help="limits file holding the tt corner and the kit")
    parser.add_argument("--char", default=CHAR, help="characterisation summary holding the input device's n")
    parser.add_argument("--netlist", default=NETLIST, help="folder holding ota.spice and bias.spice")
    parser.add_argument("--output", default=OUTPUT, help="output folder, replaced only by a whole run")
    parser.add_argument("--kit", help="kit name in place of the limits file's own")


def command(args):
    try:
        study(args.limits, args.char, args.netlist, args.output, args.kit)
    except (TanhError, CharacteriseError, spice.SpiceError, ModelError, OSError) as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        print(f"voutrim study tanh: {' | '.join(lines[:2])}", file=sys.stderr)
        return 1
    return 0
