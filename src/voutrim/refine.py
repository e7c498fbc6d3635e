import csv
import io
import math
import pathlib
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from voutrim import netlist as netlisting
from voutrim import size, spice, trim
from voutrim.bandpass import reading
from voutrim.filterbench import filter_lines
from voutrim.kit import Kit, KitError
from voutrim.model import ModelError, thermal_voltage

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "refine"

# groups of the unit that the refinement moves; the PMOS mirrors follow the loads
GROUPS = ("input", "load", "nmirror", "pcascode", "ncascode")
DEVICES = {"input": "nfet", "load": "pfet", "nmirror": "nfet", "pcascode": "pfet", "ncascode": "nfet"}

# the f0 code is read at the middle of the DAC and the Q code at both ends of dacq4
F0_CODE = 40
Q_ENDS = (0, 15)
DAC_SCALE = 32
Q_STEPS = 16

# VCP comes from one long PMOS diode of W/L 1/80 of the cascode
VCP_RATIO = 80


class RefineError(Exception):
    pass


# design margins, each inside a row of the specification

@dataclass(frozen=True)
class Margin:
    name: str
    figure: str
    sense: str
    limit: float

    def shortfall(self, value):
        """How far value lies outside the margin, as a fraction of the limit; zero or less inside it."""
        gap = self.limit - value if self.sense == "min" else value - self.limit
        return gap / abs(self.limit)

    def met(self, value):
        # an inversion coefficient must stay under its limit, every other margin may touch it
        if self.figure == "inversion_20k":
            return value < self.limit
        return self.shortfall(value) <= 0


MARGINS = (
    Margin("gain_1k", "gain_1k_db", "min", 70.0),
    Margin("gain_8k", "gain_8k_db", "min", 70.0),
    Margin("offset", "offset_3sigma_mv", "max", 7.0),
    Margin("pair_vds", "pair_vds_vt", "min", 4.0),
    Margin("tail_vds", "tail_vds_vt", "min", 4.0),
    Margin("pmirror_a_vsd", "pmirror_a_vsd_vt", "min", 4.0),
    Margin("pmirror_b_vsd", "pmirror_b_vsd_vt", "min", 4.0),
    Margin("nmirror_vds", "nmirror_vds_vt", "min", 4.0),
    Margin("q_code_1k_low", "q_code_1k", "min", 2.0),
    Margin("q_code_1k_high", "q_code_1k", "max", 13.0),
    Margin("q_code_8k_low", "q_code_8k", "min", 2.0),
    Margin("q_code_8k_high", "q_code_8k", "max", 13.0),
    Margin("f0_code_1k_low", "f0_code_1k", "min", 20.0),
    Margin("f0_code_1k_high", "f0_code_1k", "max", 58.0),
    Margin("f0_code_8k_low", "f0_code_8k", "min", 20.0),
    Margin("f0_code_8k_high", "f0_code_8k", "max", 58.0),
    Margin("inversion", "inversion_20k", "max", 0.1),
)
FIGURES = tuple(dict.fromkeys(margin.figure for margin in MARGINS))


def worst(per_corner, margin):
    """The corner whose figure lies farthest outside (or least inside) the margin, and that figure."""
    found = None
    for corner, figures in per_corner.items():
        value = figures[margin.figure]
        if found is None or margin.shortfall(value) > margin.shortfall(found[1]):
            found = (corner, value)
    return found


def judge(per_corner):
    """Worst corner and figure of every margin, and whether every corner meets every margin."""
    verdict = {}
    for margin in MARGINS:
        corner, value = worst(per_corner, margin)
        verdict[margin.name] = {"corner": corner, "value": value, "shortfall": max(margin.shortfall(value), 0.0),
                                "met": all(margin.met(figures[margin.figure]) for figures in per_corner.values())}
    return verdict


def binding(verdict):
    """The margin with the least room, or the largest shortfall, at its worst corner."""
    margins = {margin.name: margin for margin in MARGINS}
    name = max(verdict, key=lambda key: margins[key].shortfall(verdict[key]["value"]))
    return name, verdict[name]


# box and grid

def read_refine(spec):
    path = pathlib.Path(spec)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise RefineError(f"no target table {path}")
    except tomllib.TOMLDecodeError as error:
        raise RefineError(f"{path}: not TOML ({error})")
    if "refine" not in table:
        raise RefineError(f"{path}: no [refine] table with the box of the unit's device groups")
    refine = table["refine"]
    unknown = sorted(set(refine) - {"first", "grid", "batch", "box"})
    if unknown:
        raise RefineError(f"{path}: [refine] has an unknown key {', '.join(unknown)}")
    missing = sorted({"first", "grid", "box"} - set(refine))
    if missing:
        raise RefineError(f"{path}: [refine] has no {', '.join(missing)}")

    first = refine["first"]
    if not isinstance(first, list) or not first or not all(isinstance(name, str) for name in first):
        raise RefineError(f"{path}: [refine] first must list corner names")
    grid = refine["grid"]
    if not isinstance(grid, dict) or set(grid) != {"w", "l"} or not all(
            size.plain_number(grid[key]) and grid[key] > 0 for key in ("w", "l")):
        raise RefineError(f"{path}: [refine] grid must give positive w and l steps in um")

    box = refine["box"]
    if not isinstance(box, dict) or set(box) != set(GROUPS):
        raise RefineError(f"{path}: [refine.box] must give exactly {', '.join(GROUPS)}")
    bounds = {}
    for group in GROUPS:
        entry = box[group]
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise RefineError(f"{path}: [refine.box] {group} must give w and l ranges")
        bounds[group] = {}
        for key in ("w", "l"):
            span = entry[key]
            if (not isinstance(span, list) or len(span) != 2 or not all(size.plain_number(value) for value in span)
                    or not 0 < span[0] <= span[1]):
                raise RefineError(f"{path}: [refine.box] {group} {key} must be [low, high] in um with 0 < low <= high")
            low, high = (round(value / grid[key]) for value in span)
            if not all(math.isclose(value, count * grid[key], abs_tol=1e-9) for value, count in zip(span, (low, high))):
                raise RefineError(f"{path}: [refine.box] {group} {key} {span} is not on the {grid[key]:g} um grid")
            bounds[group][key] = (low, high)
    return {"first": first, "grid": {key: float(value) for key, value in grid.items()}, "box": bounds,
            "batch": refine.get("batch")}


def on_grid(index, step):
    return round(index * step, 6)


def vcp_size(pcascode, landed):
    """The VCP diode at the landed width and 1/80 of the cascode's W/L, its length on the 0.5 um grid."""
    ratio = pcascode["w"] / pcascode["l"] / VCP_RATIO
    length = max(round(landed["w"] / ratio / 0.5) * 0.5, 0.5)
    return {"w": landed["w"], "l": round(length, 3)}


def changes(groups, landed):
    """Size-table sections of a candidate: the unit's groups, and the bias devices that copy them."""
    ota = {group: dict(groups[group]) for group in GROUPS}
    ota["input"]["fingers"] = landed["ota"]["input"]["fingers"]
    ota["pmirror"] = dict(groups["load"])
    bias = {"vcn_mirror": dict(groups["nmirror"]), "vcn_cascode": dict(groups["ncascode"]),
            "vcp": vcp_size(groups["pcascode"], landed["bias"]["vcp"])}
    return {"ota": ota, "bias": bias}


def area(groups, landed):
    """Gate area of the unit in um²: both input sides, two loads, two PMOS mirrors, two NMOS mirror
    devices, both cascodes and the tail."""
    fingers = landed["ota"]["input"]["fingers"]
    counts = {"input": 2 * fingers, "load": 4, "nmirror": 2, "pcascode": 1, "ncascode": 1}
    tail = landed["ota"]["tail"]
    return sum(count * groups[group]["w"] * groups[group]["l"] for group, count in counts.items()) + tail["w"] * tail["l"]


def check_box(kit, box, grid, landed):
    """Every corner of the box, and the VCP diode that follows the cascode, inside a bin of the kit."""
    for group, bounds in box.items():
        kind = DEVICES[group]
        for w_index in bounds["w"]:
            for l_index in bounds["l"]:
                w, l = on_grid(w_index, grid["w"]), on_grid(l_index, grid["l"])
                try:
                    kit.bin(kind, w, l)
                    if group == "pcascode":
                        vcp = vcp_size({"w": w, "l": l}, landed["bias"]["vcp"])
                        kit.bin("pfet", vcp["w"], vcp["l"])
                except KitError as error:
                    raise RefineError(f"the box of {group} leaves the kit's device limits: {error}")


# one evaluation: one candidate at one corner

@dataclass
class Setup:
    targets: dict
    landed: dict
    kit: object
    corners: list

    def iref(self, name):
        for setting in self.targets["settings"]:
            if setting["name"] == name:
                return setting["iref"]
        raise RefineError(f"the target table has no {name} setting")

    def f0(self, name):
        return next(setting["f0"] for setting in self.targets["settings"] if setting["name"] == name)


def unit_tail(setup, name, code=F0_CODE):
    return setup.iref(name) * code / DAC_SCALE


def device(instance, name, kind):
    return f"@m.{instance}.{name}.msky130_fd_pr__{kind}_01v8"


def deck(setup, corner, netlist):
    """One corner: the unit's gain at the 1 kHz and 8 kHz tails, OTA D's headroom at its largest
    tail of the 20 kHz setting, and the filters at f0 code 40 and both ends of the Q code."""
    vcm = setup.targets["vcm"]
    lines = [f"voutrim refine at {corner['name']}", *trim.header(corner), f".param vdd={corner['vdd']:g}",
             f".param vcm={vcm:g}", f'.include "{netlist}"', "", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "vcm VCM VSS {vcm}", ""]

    # the 1e18 H inductor holds each output at VCM at dc and opens the loop above it
    units = [("1k", unit_tail(setup, "1k")), ("8k", unit_tail(setup, "8k")), ("20k", unit_tail(setup, "20k")),
             ("d", None)]
    for tag, current in units:
        node = tag.upper()
        if current is None:
            # ota d at the top q code is biased through the filter's own dacq4 and dampbias, whose
            # sixteenths carry 0.81 to 1.05 of nominal over the corners
            cascodes = "VCN_20K VCP_20K"
            lines += [f"xdacq_{tag} VSS VBN_20K IDAMP_{node} {' '.join(f'Q{bit}_{node}' for bit in range(4))} dacq4",
                      f"xdamp_{tag} VDD VSS IDAMP_{node} VBN_{node} dampbias"]
            lines += [f"vq{bit}_{tag} Q{bit}_{node} VSS {{{'vdd' if (Q_ENDS[1] >> bit) & 1 else 0}}}" for bit in range(4)]
        else:
            cascodes = f"VCN_{node} VCP_{node}"
            lines += [f"idac_{tag} IDAC_{node} VSS {current:.6g}",
                      f"xbias_{tag} VDD VSS IDAC_{node} VBN_{node} VCN_{node} VCP_{node} bias"]
        lines += [
            f"xota_{tag} VDD VSS INP_{node} INN_{node} OUT_{node} VBN_{node} {cascodes} ota",
            f"vin_{tag} INP_{node} VCM dc 0 ac {0 if tag in ('20k', 'd') else 1}",
            f"lloop_{tag} OUT_{node} INN_{node} 1e18",
            f"cloop_{tag} INN_{node} VCM 1",
            "",
        ]

    lines.append("vin VIN VCM dc 0 ac 1")
    for tag in ("1k", "8k"):
        lines += filter_lines(tag, f"{setup.iref(tag):.6g}", "VIN", F0_CODE, Q_ENDS[0]) + [""]

    # operating point: OTA D's headroom, gm/ID of the unit at 1 kHz, the finger at the 20 kHz tail
    names = []
    control = [".control", "op"]
    path = "xota_d"
    probes = {
        "pair_vds": f"v({path}.da) - v({path}.tail)",
        "tail_vds": f"v({path}.tail)",
        "pmirror_a_vsd": f"v(vdd) - v({path}.pc)",
        "pmirror_b_vsd": f"v(vdd) - v({path}.pb)",
        "nmirror_vds": f"v({path}.nc)",
    }
    for name, expression in probes.items():
        control.append(f"let {name} = {expression}")
        names.append(name)
    for label, instance, kind in (("input", "xmina1", "nfet"), ("load", "xmloada", "pfet"),
                                  ("nmirror", "xmnmird", "nfet")):
        for parameter in ("gm", "id"):
            control.append(f"let {label}_{parameter}_1k = abs({device('xota_1k', instance, kind)}[{parameter}])")
            names.append(f"{label}_{parameter}_1k")
    control.append(f"let finger_id_20k = abs({device('xota_20k', 'xmina1', 'nfet')}[id])")
    names.append("finger_id_20k")

    # gain at 0.1 Hz and the filters at Q code 0, then at Q code 15
    control += [f"print {name}" for name in names]
    control.append("ac dec 100 0.1 1meg")
    for tag in ("1k", "8k"):
        control += [f"let open_{tag} = db(v(out_{tag}) / (v(inp_{tag}) - v(inn_{tag})))",
                    f"let gain_{tag}_db = open_{tag}[0]", f"print gain_{tag}_db"]
        names.append(f"gain_{tag}_db")
    for code in Q_ENDS:
        if code:
            control += [f"alter vq{bit}_{tag} dc = {corner['vdd'] * ((code >> bit) & 1):g}"
                        for tag in ("1k", "8k") for bit in range(4)]
            control.append("ac dec 100 10 1meg")
        for tag in ("1k", "8k"):
            control += reading(f"v(bp_{tag})", "v(vin)", tag)
            control += [f"let f0_{tag}_q{code} = f0_{tag}_hz", f"let q_{tag}_q{code} = q_{tag}",
                        f"let edges_{tag}_q{code} = bp_{tag}_edges",
                        f"print f0_{tag}_q{code} q_{tag}_q{code} edges_{tag}_q{code}"]
            names += [f"f0_{tag}_q{code}", f"q_{tag}_q{code}", f"edges_{tag}_q{code}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def figures(setup, corner, printed, groups):
    """Margin figures of one corner from what its run printed."""
    vt = thermal_voltage(corner["temp"])
    found = {}
    for name in ("pair_vds", "tail_vds", "pmirror_a_vsd", "pmirror_b_vsd", "nmirror_vds"):
        found[f"{name}_vt"] = printed[name] / vt
    found["gain_1k_db"] = printed["gain_1k_db"]
    found["gain_8k_db"] = printed["gain_8k_db"]

    # 1/Q is linear in the Q code, and f0 at code 40 follows it to the Q code for the target
    for tag in ("1k", "8k"):
        if any(printed[f"edges_{tag}_q{code}"] != 2 for code in Q_ENDS):
            raise RefineError(f"{corner['name']}: the {tag} filter lost a -3 dB point at code {F0_CODE}")
        low, high = (1 / printed[f"q_{tag}_q{code}"] for code in Q_ENDS)
        if low == high:
            raise RefineError(f"{corner['name']}: the {tag} filter's Q does not move with the Q code")
        q_code = Q_ENDS[1] * (low - 1 / setup.targets["q"]) / (low - high)
        f0 = (printed[f"f0_{tag}_q{Q_ENDS[0]}"]
              + (printed[f"f0_{tag}_q{Q_ENDS[1]}"] - printed[f"f0_{tag}_q{Q_ENDS[0]}"]) * q_code / Q_ENDS[1])
        found[f"q_code_{tag}"] = q_code
        found[f"f0_code_{tag}"] = F0_CODE * setup.f0(tag) / f0
        found[f"f0_{tag}_hz"] = f0

    # offset from the kit's mismatch and the unit's gm/ID at the 1 kHz tail, as voutrim size takes it
    gm_id = {label: printed[f"{label}_gm_1k"] / printed[f"{label}_id_1k"] for label in ("input", "load", "nmirror")}
    _, sigma = size.offset_terms(setup.kit, groups, setup.landed["ota"]["input"]["fingers"], gm_id)
    found["offset_3sigma_mv"] = 3 * sigma * 1e3

    # n from gm/ID of the finger at the 1 kHz tail, deep in weak inversion where gm = ID / (n VT) holds.
    # IC is read at the 20 kHz tail of code 40 and scaled to the 8 kHz code, which the 20 kHz setting
    # shares because its IREF keeps the same ratio to f0.
    finger = groups["input"]
    data = setup.kit.device("nfet", finger["w"], finger["l"])
    n = printed["input_id_1k"] / (printed["input_gm_1k"] * vt)
    specific = 2 * n * data.mobility_at(corner["temp"]) * data.oxide * vt ** 2 * size.squares(finger)
    found["inversion_20k"] = printed["finger_id_20k"] / specific * found["f0_code_8k"] / F0_CODE
    found["n_1k"] = n
    return found


def netlist_for(groups, landed_path, folder):
    """Sheets of the candidate written by the project's generator, and the filter's netlist from xschem."""
    folder = pathlib.Path(folder)
    landed = size.read_sizes(landed_path)
    files = size.outputs(landed_path, changes(groups, landed), folder, folder / "cells", section_name=None)
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    try:
        return netlisting.export("bpf", folder / "cells", folder / "netlist")
    except netlisting.NetlistError as error:
        raise RefineError(str(error))


def simulate(setup, groups, corner, netlist, folder):
    """The real evaluation: one single-threaded ngspice run of one candidate at one corner."""
    text, names = deck(setup, corner, netlist)
    output = spice.run(text, folder, "refine")
    return figures(setup, corner, spice.printed(output, names), groups)


# candidates

@dataclass
class Candidate:
    number: int
    batch: int
    groups: dict
    area: float
    corners: dict = field(default_factory=dict)
    runs: int = 0
    error: str = ""
    status: str = ""
    netlist: object = None

    def verdict(self):
        return judge(self.corners) if self.corners else {}

    def meets(self):
        verdict = self.verdict()
        return bool(verdict) and all(entry["met"] for entry in verdict.values())

    def shortfall(self):
        return sum(entry["shortfall"] for entry in self.verdict().values())


def kept(candidates, corner_count):
    """Least area among candidates that meet every margin at every corner, else the least shortfall.
    A tie keeps the earlier candidate."""
    # only a candidate that ran every corner without a failed run is scored, since a corner never run
    # adds no shortfall and would favour the candidates that ran fewest
    finished = [candidate for candidate in candidates
                if not candidate.error and len(candidate.corners) == corner_count]
    meeting = [candidate for candidate in finished if candidate.meets()]
    if meeting:
        return min(meeting, key=lambda candidate: (candidate.area, candidate.number)), True
    if not finished:
        return None, False
    return min(finished, key=lambda candidate: (candidate.shortfall(), candidate.number)), False


# optimiser

def start_point(kind, setup, spec, box, grid, seed, characterisation, landed_path):
    """Grid indices of the first trial: voutrim size's sizes with the landed cascodes, or a uniform
    random point of the box."""
    if kind == "random":
        rng = np.random.default_rng(seed)
        return {f"{group}_{key}": int(rng.integers(box[group][key][0], box[group][key][1] + 1))
                for group in GROUPS for key in ("w", "l")}
    try:
        _, chosen, _ = size.run(spec, characterisation, landed_path)
    except (size.SizeError, KitError, spice.SpiceError, ModelError) as error:
        raise RefineError(f"voutrim size could not give the start: {error}")
    groups = {group: chosen.get(group, setup.landed["ota"][group]) for group in GROUPS}
    point = {}
    for group in GROUPS:
        for key in ("w", "l"):
            index = round(groups[group][key] / grid[key])
            low, high = box[group][key]
            point[f"{group}_{key}"] = min(max(index, low), high)
    return point


def groups_of(params, grid):
    return {group: {key: on_grid(params[f"{group}_{key}"], grid[key]) for key in ("w", "l")} for group in GROUPS}


def constraints(candidate):
    if candidate.error or not candidate.corners:
        return [1.0] * len(MARGINS)
    verdict = candidate.verdict()
    margins = {margin.name: margin for margin in MARGINS}
    values = []
    for name, entry in verdict.items():
        value = margins[name].shortfall(entry["value"])
        # a touching inversion coefficient is outside, so it gets a small positive constraint
        values.append(value if entry["met"] else max(value, 1e-9))
    return values


class Refinement:
    def __init__(self, setup, box, grid, first, evaluate, prepare, runs_folder, batch, budget, jobs, seed,
                 report=print):
        self.setup = setup
        self.box = box
        self.grid = grid
        self.first = list(first)
        self.evaluate = evaluate
        self.prepare = prepare
        self.runs = pathlib.Path(runs_folder)
        self.batch = batch
        self.budget = budget
        self.jobs = jobs
        self.seed = seed
        self.report = report
        self.corners = {corner["name"]: corner for corner in setup.corners}
        self.candidates = []
        self.spent = 0
        self.history = []

    def run_corners(self, candidates, names):
        """Each candidate at each named corner, one ngspice run apiece, results in candidate order."""
        tasks = [(candidate, name) for candidate in candidates for name in names]

        def one(task):
            candidate, name = task
            folder = self.runs / f"candidate_{candidate.number:04d}"
            try:
                return self.evaluate(candidate, self.corners[name], folder / name)
            except (RefineError, spice.SpiceError, size.SizeError, KitError, trim.TrimError, ModelError,
                    KeyError, ZeroDivisionError, ValueError) as error:
                return RefineError(f"{name}: {error}")

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(one, tasks))
        for (candidate, name), result in zip(tasks, results):
            candidate.runs += 1
            self.spent += 1
            if isinstance(result, Exception):
                candidate.error = candidate.error or str(result).splitlines()[0]
            else:
                candidate.corners[name] = result

    def prepare_all(self, candidates):
        def one(candidate):
            try:
                self.prepare(candidate, self.runs / f"candidate_{candidate.number:04d}")
            except (RefineError, size.SizeError, OSError) as error:
                return str(error).splitlines()[0]
            return ""

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for candidate, error in zip(candidates, pool.map(one, candidates)):
                candidate.error = error

    def evaluate_batch(self, candidates):
        self.prepare_all(candidates)
        ready = [candidate for candidate in candidates if not candidate.error]
        first = list(self.first)
        self.run_corners(ready, first)

        # the other corners only for candidates that meet every margin at the first ones, while the budget lasts
        others = [name for name in self.corners if name not in first]
        passing = [candidate for candidate in ready if not candidate.error and candidate.meets()]
        room = (self.budget - self.spent) // len(others) if others else len(passing)
        self.run_corners(passing[:room], others)
        for candidate in passing[room:]:
            candidate.status = "unfinished"

        # a corner where a candidate fails joins the first ones, in candidate order
        for candidate in candidates:
            if candidate.error:
                candidate.status = "failed run"
                continue
            for name, entry in judge(candidate.corners).items():
                if not entry["met"] and entry["corner"] not in self.first:
                    self.first.append(entry["corner"])
            if not candidate.status:
                done = len(candidate.corners) == len(self.corners)
                candidate.status = "meets every margin" if done and candidate.meets() else "misses a margin"

    def run(self, start):
        import optuna

        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=self.seed)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.enqueue_trial(start)
        distributions = {f"{group}_{key}": optuna.distributions.IntDistribution(*self.box[group][key])
                         for group in GROUPS for key in ("w", "l")}

        batch_number = 0
        while self.budget - self.spent >= len(self.first):
            count = min(self.batch, (self.budget - self.spent) // len(self.first))
            trials = [study.ask(distributions) for _ in range(count)]
            batch_number += 1
            candidates = []
            for trial in trials:
                groups = groups_of(trial.params, self.grid)
                candidates.append(Candidate(len(self.candidates) + len(candidates) + 1, batch_number, groups,
                                            area(groups, self.setup.landed)))
            self.evaluate_batch(candidates)
            self.candidates += candidates

            for trial, candidate in zip(trials, candidates):
                if candidate.error:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                    continue
                for margin, value in zip(MARGINS, constraints(candidate)):
                    trial.set_constraint(margin.name, value)
                study.tell(trial, candidate.area)

            best, complete = kept(self.candidates, len(self.corners))
            meeting = sum(1 for candidate in self.candidates if candidate.status == "meets every margin")
            self.history.append((self.spent, best.area if best is not None and complete else None))
            if best is None:
                state = "none run at every corner yet"
            elif complete:
                state = f"{meeting} meeting every margin, best area {best.area:.1f} um²"
            else:
                name, entry = binding(best.verdict())
                state = f"none meeting every margin yet, binding margin {name} at {entry['value']:.4g}"
            self.report(f"refine: batch {batch_number}, {self.spent} of {self.budget} runs, {state}")
        return kept(self.candidates, len(self.corners))


# output

def trials_text(refinement, heading):
    buffer = io.StringIO()
    buffer.write(f"# {heading}\n")
    columns = (["candidate", "batch", "status", "runs", "area_um2"]
               + [f"{group}_{key}" for group in GROUPS for key in ("w", "l")]
               + [f"{margin.name}" for margin in MARGINS] + ["shortfall", "corners", "error"])
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for candidate in refinement.candidates:
        verdict = candidate.verdict()
        writer.writerow(
            [candidate.number, candidate.batch, candidate.status, candidate.runs, f"{candidate.area:.4f}"]
            + [f"{candidate.groups[group][key]:g}" for group in GROUPS for key in ("w", "l")]
            + [f"{verdict[margin.name]['value']:.5g}" if verdict else "" for margin in MARGINS]
            + [f"{candidate.shortfall():.5g}" if verdict else "", " ".join(candidate.corners), candidate.error])
    return buffer.getvalue()


def plot(history, path, label):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    runs = [spent for spent, best in history if best is not None]
    best = [value for _, value in history if value is not None]
    axes.step(runs, best, where="post", label=label)
    axes.set_xlabel("ngspice runs spent")
    axes.set_ylabel("least gate area meeting every margin (um²)")
    axes.grid(True, alpha=0.3)
    if runs:
        axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def report_lines(refinement, best, complete, heading):
    lines = [heading, ""]
    if best is None:
        return lines + [f"no candidate ran at every corner without a failed run, so no sizes were written "
                        f"({refinement.spent} of {refinement.budget} runs spent)"]
    verdict = best.verdict()
    name, entry = binding(verdict)
    lines.append(f"kept candidate {best.number} of {len(refinement.candidates)}, {refinement.spent} of "
                 f"{refinement.budget} runs spent, gate area {best.area:.1f} um²")
    if not complete:
        lines.append("it does not meet every margin at every corner; it has the least sum of normalised shortfalls")
    lines.append(f"binding margin {name}: {entry['value']:.4g} at {entry['corner']}")
    lines.append("")
    rows = [[group, f"{best.groups[group]['w']:g}/{best.groups[group]['l']:g}"] for group in GROUPS]
    lines += size.table(["group", "W/L (um)"], rows)
    lines.append("")
    margins = {margin.name: margin for margin in MARGINS}
    rows = [[key, margins[key].sense, f"{margins[key].limit:g}", f"{value['value']:.4g}", value["corner"],
             "met" if value["met"] else "missed"] for key, value in verdict.items()]
    lines += size.table(["margin", "sense", "limit", "worst", "corner", ""], rows)
    return lines


def setup_for(spec, landed_path):
    try:
        targets = size.read_targets(spec)
        landed = size.read_sizes(landed_path)
    except size.SizeError as error:
        raise RefineError(str(error))
    try:
        corners = spice.corners(size.limits_path(targets))
    except spice.SpiceError as error:
        raise RefineError(f"{size.limits_path(targets)}: {error}")
    try:
        kit = Kit(corners[0]["kit"])
    except (KitError, spice.SpiceError) as error:
        raise RefineError(str(error))
    names = {setting["name"] for setting in targets["settings"]}
    missing = sorted({"1k", "8k", "20k"} - names)
    if missing:
        raise RefineError(f"{spec}: the refinement needs the settings {', '.join(missing)}")
    return Setup(targets, landed, kit, corners)


def refine(spec, start="size", seed=1, budget=2000, batch=None, jobs=1, out=OUTPUT, evaluate=None, prepare=None,
           characterisation=size.CHARACTERISATION, landed_path=size.SIZES, report=print):
    """Refine the unit over every corner of the target table's limits file. evaluate(candidate, corner,
    folder) and prepare(candidate, folder) stand in for ngspice and xschem in the tests."""
    options = read_refine(spec)
    setup = setup_for(spec, landed_path)
    names = [corner["name"] for corner in setup.corners]
    unknown = [name for name in options["first"] if name not in names]
    if unknown:
        raise RefineError(f"{spec}: first corner {', '.join(unknown)} is not a corner of "
                          f"{size.limits_path(setup.targets)} ({', '.join(names)})")
    check_box(setup.kit, options["box"], options["grid"], setup.landed)
    batch = options["batch"] or 6 if batch is None else batch
    for name, value in (("batch", batch), ("jobs", jobs)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise RefineError(f"{name} {value!r} must be a whole count of one or more")
    if budget < len(options["first"]):
        raise RefineError(f"a budget of {budget} runs is short of the {len(options['first'])} that one candidate "
                          f"needs at the first corners ({', '.join(options['first'])})")
    point = start_point(start, setup, spec, options["box"], options["grid"], seed, characterisation, landed_path)

    out = pathlib.Path(out)
    runs = out / "runs"
    if evaluate is None:
        def prepare(candidate, folder):
            candidate.netlist = netlist_for(candidate.groups, landed_path, folder)

        def evaluate(candidate, corner, folder):
            return simulate(setup, candidate.groups, corner, candidate.netlist, folder)

    refinement = Refinement(setup, options["box"], options["grid"], options["first"], evaluate,
                            prepare or (lambda candidate, folder: None), runs, batch, budget, jobs, seed, report)
    best, complete = refinement.run(point)

    heading = (f"generated by voutrim refine {spec} --start {start} --seed {seed} --batch {batch} "
               f"--budget {budget}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "trials.csv").write_text(trials_text(refinement, heading))
    plot(refinement.history, out / "refine.png", f"start {start}, seed {seed}")
    # an earlier run's sizes.toml is removed so that it cannot pass for this run's
    if best is None:
        (out / "sizes.toml").unlink(missing_ok=True)
    else:
        text = size.size_text(landed_path, changes(best.groups, setup.landed), None)
        (out / "sizes.toml").write_text(f"# {heading}\n" + text)
    for line in report_lines(refinement, best, complete, heading):
        report(line)
    return refinement, best, complete


def evaluate_table(spec, sizes_path, jobs=1, out=OUTPUT / "evaluate", landed_path=size.SIZES, report=print):
    """Every margin figure of the unit in a size table at every corner, with the refinement's own runs."""
    setup = setup_for(spec, landed_path)
    try:
        table = size.read_sizes(sizes_path)
    except size.SizeError as error:
        raise RefineError(str(error))
    groups = {group: {key: float(table["ota"][group][key]) for key in ("w", "l")} for group in GROUPS}
    if table["ota"]["pmirror"] != table["ota"]["load"]:
        raise RefineError(f"{sizes_path}: the PMOS mirror differs from the load, which the refinement never gives")
    out = pathlib.Path(out)
    netlist = netlist_for(groups, landed_path, out)

    def one(corner):
        return simulate(setup, groups, corner, netlist, out / corner["name"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip((corner["name"] for corner in setup.corners), pool.map(one, setup.corners)))
    rows = [[name] + [f"{figures[figure]:.4g}" for figure in FIGURES] for name, figures in results.items()]
    for line in size.table(["corner"] + list(FIGURES), rows):
        report(line)
    verdict = judge(results)
    missed = [name for name, entry in verdict.items() if not entry["met"]]
    report(f"gate area {area(groups, setup.landed):.1f} um², " +
           (f"misses {', '.join(missed)}" if missed else "every margin met at every corner"))
    return results, verdict


def add_arguments(parser):
    parser.add_argument("spec", help="target table with a [refine] table, such as specs/bpf.toml")
    parser.add_argument("--start", choices=("size", "random"), default="size",
                        help="voutrim size's sizes (default) or a uniform random point of the box")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--budget", type=int, default=2000, help="ngspice runs to spend, never a time")
    parser.add_argument("--batch", type=int, help="candidates asked for and told together (default 6)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, each on one thread")
    parser.add_argument("--out", default=str(OUTPUT), metavar="FOLDER")
    parser.add_argument("--characterisation", default=str(size.CHARACTERISATION), metavar="PATH")
    parser.add_argument("--evaluate", metavar="SIZES",
                        help="only print every margin figure of this size table's unit at every corner")


def command(args):
    try:
        if args.evaluate:
            evaluate_table(args.spec, args.evaluate, args.jobs, pathlib.Path(args.out) / "evaluate")
            return 0
        _, best, _ = refine(args.spec, args.start, args.seed, args.budget, args.batch, args.jobs, args.out,
                            characterisation=args.characterisation)
    except (RefineError, OSError) as error:
        print(f"voutrim refine: {error}", file=sys.stderr)
        return 1

    # no kept unit is a failed refinement, so make refine stops there
    return 0 if best is not None else 1
