import argparse
import csv
import io
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from voutrim import filterbench, search, spice, trim

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCE = ROOT / "models" / "bpf.va"
OSDI = ROOT / "build" / "osdi" / "bpf.osdi"
FIT = ROOT / "models" / "bpf_fit.csv"
EXTRACTED = ROOT / "build" / "extracted" / "bpf.spice"
RUNS = ROOT / "build" / "fit"

MODULE = "bpf_va"
PORTS = "VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# tag, IREF (A), f0 target (Hz)
SETTINGS = [("1k", 3.61e-9, 1000), ("8k", 28.9e-9, 8000)]

# n of the adopted input finger at its own source-bulk voltage, 1 kHz tail, tt
SLOPE = 1.356

# C1 as ngspice values its eleven units at each capacitor corner; C2 has twice the units of the same
# size, and a fit row keeps C1 alone in its c column
CAPACITANCE = {"nom": 20.00e-12, "high": 22.44e-12, "low": 17.69e-12}
C2_RATIO = 2

# the stated load on BP and LP
LOAD_C = 0.2e-12
LOAD_R = 10e9

# f0 and Q of the fitted model must agree with the filter's to this fraction
FIT_TOLERANCE = 1e-4

# the fit keeps Cm within this range (F), and the Q step gain within this range
CM_RANGE = (0.0, 20e-12)
QGAIN_RANGE = (0.2, 2.0)

# Q codes of the fit: Cm and the code gain at the bottom, the Q step gain at the top
Q_BOTTOM = 0
Q_TOP = 15

COLUMNS = ["corner", "setting", "f0_code", "n", "c", "cm", "gain", "qgain", "f0_hz", "q", "q_top"]


class ModelError(Exception):
    pass


@dataclass
class Conditions:
    iref: float
    f0_code: int
    q_code: int
    temp: float
    n: float = SLOPE
    c1: float = CAPACITANCE["nom"]
    c2: float = C2_RATIO * CAPACITANCE["nom"]
    load_c: float = LOAD_C
    load_r: float = LOAD_R


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def response(frequency, conditions, gain, cm, qgain=1.0):
    """BP over VIN of the model at its operating point, with the load on both nodes."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    vt = thermal_voltage(conditions.temp)
    n = conditions.n
    tail = gain * conditions.iref * conditions.f0_code / 32
    damping = tail * (16 + qgain * conditions.q_code) / 16
    if tail <= 0:
        raise ModelError(f"a tail of {tail:g} A carries no signal")

    def unit(count, current):
        # a tanh pair of count units, and its mirror pole of n vt cm / (current / 2)
        return count * current / (2 * n * vt) / (1 + s * n * vt * cm / (current / 2))

    # two B units onto C2 on LP, four C units back onto C1 on BP
    bp = s * (conditions.c1 + conditions.load_c) + 1 / conditions.load_r
    lp = s * (conditions.c2 + conditions.load_c) + 1 / conditions.load_r
    return unit(1, tail) / (bp + unit(1, damping) + unit(2, tail) * unit(4, tail) / lp)


def reading(frequency, h):
    """f0 as the geometric mean of the -3 dB points, Q and the gain at f0 in dB, as the benches read them."""
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h)
    if frequency.ndim != 1 or frequency.shape != h.shape or len(frequency) < 3:
        raise ModelError("a response needs three or more points with one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(h))):
        raise ModelError("the response holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies must be positive and rise")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ModelError("the response is zero at some frequency")

    db = 20 * np.log10(magnitude)
    log_f = np.log10(frequency)
    peak = int(np.argmax(magnitude))
    level = db[peak] - 10 * math.log10(2)

    below = np.nonzero(db[:peak] < level)[0]
    above = np.nonzero(db[peak + 1:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise ModelError("the response has no -3 dB point on one side of its peak")
    low, high = below[-1], peak + 1 + above[0]

    def edge(a, b):
        return 10 ** (log_f[a] + (level - db[a]) * (log_f[b] - log_f[a]) / (db[b] - db[a]))

    f_low, f_high = edge(low, low + 1), edge(high - 1, high)
    f0 = math.sqrt(f_low * f_high)
    gain_db = float(np.interp(math.log10(f0), log_f, db))
    return f0, f0 / (f_high - f_low), gain_db


def fit(frequency, h, conditions):
    """Code gain and Cm with which the model reads the f0 and Q of a measured response at Q code 0."""
    if conditions.q_code != Q_BOTTOM:
        raise ModelError(f"Cm and the code gain are fitted at Q code {Q_BOTTOM}, not {conditions.q_code}")
    f0, q, _ = reading(frequency, h)

    def residual(x):
        model_f0, model_q, _ = reading(frequency, response(frequency, conditions, math.exp(x[0]), x[1] * 1e-12))
        return [math.log(model_f0 / f0), math.log(model_q / q)]

    # f0 is nearly proportional to the gain, which gives the start
    start_f0, _, _ = reading(frequency, response(frequency, conditions, 1.0, 0.0))
    start = [math.log(f0 / start_f0), 0.5]
    bounds = ([-1.0, CM_RANGE[0] * 1e12], [1.0, CM_RANGE[1] * 1e12])
    if not bounds[0][0] < start[0] < bounds[1][0]:
        raise ModelError(f"f0 = {f0:.6g} Hz needs a code gain near {f0 / start_f0:.3g}, outside "
                         f"{math.exp(bounds[0][0]):.3g} to {math.exp(bounds[1][0]):.3g}")
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale=[0.01, 0.1], diff_step=1e-6,
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=200)
    miss = max(abs(value) for value in residual(result.x))
    if miss > FIT_TOLERANCE:
        raise ModelError(f"no code gain and Cm reproduce f0 = {f0:.6g} Hz and Q = {q:.6g} "
                         f"(closest {100 * miss:.3g} % off)")
    return math.exp(result.x[0]), result.x[1] * 1e-12, f0, q


def fit_step(frequency, h, conditions, gain, cm):
    """Q step gain with which the model reads the Q of a measured response at a high Q code."""
    if conditions.q_code <= 0:
        raise ModelError("the Q step gain needs a response at a Q code above 0")
    _, q, _ = reading(frequency, h)

    def miss(qgain):
        return math.log(reading(frequency, response(frequency, conditions, gain, cm, qgain))[1] / q)

    low, high = miss(QGAIN_RANGE[0]), miss(QGAIN_RANGE[1])
    if low * high > 0:
        raise ModelError(f"no Q step gain from {QGAIN_RANGE[0]:g} to {QGAIN_RANGE[1]:g} reproduces Q = {q:.6g}")
    qgain = optimize.brentq(miss, *QGAIN_RANGE, xtol=1e-10)
    return qgain, q


# response files

RESPONSE_HEADER = ["frequency_hz", "real", "imag"]


def write_response(path, frequency, h, comment):
    lines = [f"# {comment}", ",".join(RESPONSE_HEADER)]
    lines += [f"{f:.12g},{value.real:.12g},{value.imag:.12g}" for f, value in zip(frequency, h)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_response(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no response file {path}")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not text")
    if not lines or lines[0].split(",") != RESPONSE_HEADER:
        raise ModelError(f"{path}: no header {','.join(RESPONSE_HEADER)}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        values = [spice.number(field.strip()) for field in fields]
        if len(fields) != 3 or None in values:
            raise ModelError(f"{path}: unparsed row {index}: {line!r}")
        rows.append(values)
    if len(rows) < 3:
        raise ModelError(f"{path}: {len(rows)} points, three or more are needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# fitted parameters

def write_fit(path, rows, command, netlist_hash="unknown"):
    buffer = io.StringIO()
    buffer.write(f"# generated by {command} from the extracted bpf (netlist {netlist_hash}) at the stored f0 codes "
                 f"and Q codes {Q_BOTTOM} and {Q_TOP}, do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in COLUMNS})
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())


def read_fit(path=FIT):
    """Fitted rows as {(corner, setting): row}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no fitted parameters {path}; run voutrim fit-model")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ModelError(f"{path}: the columns are not {','.join(COLUMNS)}")
    found = {}
    for index, row in enumerate(reader, start=2):
        try:
            entry = {"corner": row["corner"], "setting": row["setting"], "f0_code": int(row["f0_code"])}
            for key in COLUMNS[3:]:
                entry[key] = float(row[key])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: unparsed row {index}: {row}")
        positive = [key for key in COLUMNS[3:] if key != "cm"]
        if not all(math.isfinite(entry[key]) for key in COLUMNS[3:]) or entry["cm"] < 0 \
                or min(entry[key] for key in positive) <= 0:
            raise ModelError(f"{path}: row {index} holds a value that is not a positive number")
        key = (entry["corner"], entry["setting"])
        if key in found:
            raise ModelError(f"{path}: {key[0]} at the {key[1]} setting twice")
        found[key] = entry
    return found


def fitted(rows, corner, setting):
    if (corner, setting) not in rows:
        raise ModelError(f"no fitted parameters for {corner} at the {setting} setting; run voutrim fit-model")
    return rows[(corner, setting)]


def model_parameters(row):
    """Parameters of the compiled model from a fitted row, C2 at its ratio to the row's C1."""
    found = {key: row[key] for key in ("n", "cm", "gain", "qgain")}
    found.update(c1=row["c"], c2=C2_RATIO * row["c"])
    return found


def netlist(parameters, osdi=OSDI):
    """bpf as the compiled model, for a deck that instantiates bpf by name."""
    card = " ".join(f"{key}={parameters[key]:.6g}" for key in ("n", "c1", "c2", "cm", "gain", "qgain"))
    return "\n".join([
        f".subckt bpf {PORTS}",
        f"nmodel {PORTS} bpf_model",
        f".model bpf_model {MODULE} {card}",
        ".ends",
    ]) + "\n"


def loaded(text, osdi=OSDI):
    """A deck with the OSDI file loaded ahead of the circuit."""
    osdi = pathlib.Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}; run make model")
    lines = text.splitlines()
    if ".control" not in lines:
        raise ModelError("the deck has no control section to load the model from")
    lines.insert(lines.index(".control") + 1, f"pre_osdi {osdi}")
    return "\n".join(lines) + "\n"


# fit of every corner

def fit_deck(corner, netlist_path, codes, q_code):
    """The filter at each setting's stored f0 code and one Q code, loaded, with BP over VIN written out."""
    lines = filterbench.header(f"voutrim fit-model at {corner['name']}", str(netlist_path))
    lines[lines.index(filterbench.MODELS):lines.index(filterbench.MODELS) + 1] = trim.header(corner)
    lines[lines.index(".param vdd=1.5")] = f".param vdd={corner['vdd']:g}"
    lines += ["vin VIN VCM dc 0 ac 1", ""]
    for tag, iref, _ in SETTINGS:
        f0_code = trim.stored(codes, corner["name"], tag)["f0_code"]
        lines += filterbench.filter_lines(tag, f"{iref:g}", "VIN", f0_code, q_code) + [""]
    lines += [".control", search.sweep([f0 for _, _, f0 in SETTINGS])]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for tag, _, _ in SETTINGS:
        lines += [f"let h_{tag} = v(bp_{tag})/v(vin)", f"let re_{tag} = real(h_{tag})", f"let im_{tag} = imag(h_{tag})",
                  f"wrdata response_{tag}.dat re_{tag} im_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(corner, netlist_path, codes, folder, q_code):
    """BP over VIN of the filter at each setting, as {tag: (frequency, h)}."""
    folder = pathlib.Path(folder) / f"q{q_code}"
    spice.run(fit_deck(corner, netlist_path, codes, q_code), folder, "fit")
    found = {}
    for tag, _, _ in SETTINGS:
        table = spice.read_wrdata(folder / f"response_{tag}.dat", ("frequency", f"re_{tag}", f"im_{tag}"))
        found[tag] = table[:, 0], table[:, 1] + 1j * table[:, 2]
        write_response(folder / f"response_{tag}.csv", *found[tag],
                       f"bpf BP over VIN at {corner['name']}, {tag} setting, Q code {q_code}, loaded")
    return found


def fit_corner(corner, netlist_path, codes, folder):
    capacitance = CAPACITANCE.get(corner.get("cap", "nom"))
    if capacitance is None:
        raise ModelError(f"corner {corner['name']}: no capacitance for cap {corner.get('cap')}")
    bottom = measured(corner, netlist_path, codes, folder, Q_BOTTOM)
    top = measured(corner, netlist_path, codes, folder, Q_TOP)

    rows = []
    for tag, iref, _ in SETTINGS:
        f0_code = trim.stored(codes, corner["name"], tag)["f0_code"]
        conditions = Conditions(iref, f0_code, Q_BOTTOM, corner["temp"], SLOPE, capacitance, C2_RATIO * capacitance)
        try:
            gain, cm, f0, q = fit(*bottom[tag], conditions)
            conditions.q_code = Q_TOP
            qgain, q_top = fit_step(*top[tag], conditions, gain, cm)
        except ModelError as error:
            raise ModelError(f"{corner['name']} at the {tag} setting: {error}")
        rows.append({"corner": corner["name"], "setting": tag, "f0_code": f0_code, "n": SLOPE, "c": capacitance,
                     "cm": cm, "gain": gain, "qgain": qgain, "f0_hz": f0, "q": q, "q_top": q_top})
    return rows


def fit_all(limits=trim.LIMITS, netlist_path=EXTRACTED, codes_path=trim.CODES, output=FIT, runs=RUNS,
            jobs=None, command="voutrim fit-model", report=print):
    netlist_path = pathlib.Path(netlist_path)
    if not netlist_path.is_file():
        raise ModelError(f"no extracted netlist {netlist_path}; run signoff extract signoff/bpf.toml bpf")
    codes, _ = trim.read_codes(codes_path)
    corners = spice.corners(limits)

    def one(corner):
        rows = fit_corner(corner, netlist_path, codes, pathlib.Path(runs) / corner["name"])
        report(f"fit-model: {corner['name']} done")
        return rows

    with ThreadPoolExecutor(max_workers=jobs or 1) as pool:
        results = list(pool.map(one, corners))
    rows = [row for result in results for row in result]
    write_fit(output, rows, command, trim.digest(netlist_path))
    report(f"fit-model: {len(rows)} rows written to {output}")
    return rows


def add_arguments(parser):
    parser.add_argument("--netlist", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--output", type=pathlib.Path, default=FIT)
    parser.add_argument("-j", "--jobs", type=int, default=None, help="corners run at once (default 1)")


def command(args):
    try:
        fit_all(netlist_path=args.netlist, output=args.output, jobs=args.jobs,
                command="voutrim fit-model" + (f" -j {args.jobs}" if args.jobs else ""))
    except (ModelError, trim.TrimError, spice.SpiceError) as error:
        print(f"fit-model: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voutrim fit-model")
    add_arguments(parser)
    return command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
