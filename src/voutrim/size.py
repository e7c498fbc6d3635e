import importlib.util
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from voutrim import spice
from voutrim.characterise import CharacteriseError, read_operating
from voutrim.kit import MICRON, Kit, KitError
from voutrim.model import (ModelError, dominant_pole, thermal_voltage, transconductance, unit_transconductance,
                           unity_gain_frequency)

ROOT = pathlib.Path(__file__).resolve().parents[2]
SIZES = ROOT / "cells" / "sizes.toml"
CHARACTERISATION = ROOT / "build" / "char" / "operating.csv"
OUTPUT = ROOT / "build" / "size"

# dac6 gives IDAC = IREF x code / 32, and the trim searches codes 16 to 63
DAC_SCALE = 32
DAC_WINDOW = (16, 63)
# dacq4 adds q sixteenths of a unit tail to OTA D's fixed unit tail
Q_STEPS = 16
Q_CODES = (0, 15)

# cap_mim_m3_1 in fF/um² on the drawn size grown by MIM_GROWTH on each side
MIM_DENSITY = {"nom": 2.0, "low": 1.78, "high": 2.23}
MIM_GROWTH = 0.15

# units of OTA B onto C2 on LP and of OTA C back onto C1 on BP; the capacitor target is C1
B_UNITS = 2
C_UNITS = 4

INVERSION_LIMIT = 0.1
LOAD_RATIO = 20
HEADROOM_VT = 4

# input fingers are searched on this width grid, loads and mirrors take lengths on the same grid
GRID = 0.5
WIDEST_FINGER = 50.0
NARROWEST = 0.42

# device groups of the ota cell that the sizing reads from the characterisation
GROUPS = {"input": "nfet", "load": "pfet", "nmirror": "nfet"}
DECIDED = ("input", "load", "pmirror", "nmirror")

UNITS = {
    "frequency": {"Hz": 1.0, "kHz": 1e3},
    "current": {"pA": 1e-12, "nA": 1e-9, "uA": 1e-6},
    "capacitance": {"fF": 1e-15, "pF": 1e-12},
    "voltage": {"mV": 1e-3, "V": 1.0},
    "resistance": {"Ohm": 1.0, "kOhm": 1e3, "MOhm": 1e6, "GOhm": 1e9},
    "ratio": {"%": 1e-2},
    "gain": {"dB": 1.0},
}
QUANTITIES = {
    "capacitor": "capacitance",
    "vcm": "voltage",
    "vdd_min": "voltage",
    "vdd_max": "voltage",
    "load_capacitance": "capacitance",
    "load_resistance": "resistance",
    "idd": "current",
    "ota_gain": "gain",
    "offset_3sigma": "voltage",
    "thd_input": "voltage",
    "thd": "ratio",
}
SETTING_QUANTITIES = {"f0": "frequency", "iref": "current"}


class SizeError(Exception):
    pass


def plain_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# target table

def quantity(where, key, entry, dimension):
    units = UNITS[dimension]
    if not isinstance(entry, dict):
        raise SizeError(f"{where}: {key} = {entry!r} has no unit, write {{ value = ..., unit = \"...\" }} "
                        f"in {', '.join(units)}")
    if set(entry) != {"value", "unit"}:
        raise SizeError(f"{where}: {key} must hold exactly value and unit, not {', '.join(sorted(entry))}")
    value, unit = entry["value"], entry["unit"]
    if not plain_number(value):
        raise SizeError(f"{where}: {key} value {value!r} is not a number")
    if unit not in units:
        raise SizeError(f"{where}: {key} unit {unit!r} is not a {dimension} unit ({', '.join(units)})")
    return float(value) * units[unit]


def read_targets(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizeError(f"no target table {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})")

    known = set(QUANTITIES) | {"limits", "q", "idd_setting", "offset_samples", "setting"}
    # the refinement's own table, read by voutrim refine
    unknown = sorted(set(table) - known - {"refine"})
    if unknown:
        raise SizeError(f"{path}: unknown key {', '.join(unknown)}")
    missing = sorted(known - set(table))
    if missing:
        raise SizeError(f"{path}: no {', '.join(missing)}")

    targets = {key: quantity(path, key, table[key], dimension) for key, dimension in QUANTITIES.items()}
    if not isinstance(table["limits"], str):
        raise SizeError(f"{path}: limits must name a limits file")
    targets["limits"] = table["limits"]
    if not plain_number(table["q"]) or table["q"] <= 0:
        raise SizeError(f"{path}: q {table['q']!r} must be a positive number (Q has no unit)")
    targets["q"] = float(table["q"])
    if not isinstance(table["idd_setting"], str):
        raise SizeError(f"{path}: idd_setting must name a setting")
    targets["idd_setting"] = table["idd_setting"]
    samples = table["offset_samples"]
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise SizeError(f"{path}: offset_samples {samples!r} must be a whole count of two or more")
    targets["offset_samples"] = samples

    settings = table["setting"]
    if not isinstance(settings, list) or not settings:
        raise SizeError(f"{path}: setting must be one or more [[setting]] tables")
    targets["settings"] = []
    for index, setting in enumerate(settings, start=1):
        where = f"{path} setting {index}"
        if not isinstance(setting, dict):
            raise SizeError(f"{where}: not a table")
        extra = sorted(set(setting) - {"name", "f0", "iref", "stretch"})
        if extra:
            raise SizeError(f"{where}: unknown key {', '.join(extra)}")
        lacking = sorted({"name", "f0", "iref"} - set(setting))
        if lacking:
            raise SizeError(f"{where}: no {', '.join(lacking)}")
        if not isinstance(setting["name"], str) or not setting["name"]:
            raise SizeError(f"{where}: name must be a string")
        stretch = setting.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SizeError(f"{where}: stretch must be true or false")
        entry = {"name": setting["name"], "stretch": stretch}
        entry.update({key: quantity(f"{path} setting {setting['name']}", key, setting[key], dimension)
                      for key, dimension in SETTING_QUANTITIES.items()})
        targets["settings"].append(entry)

    names = [setting["name"] for setting in targets["settings"]]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SizeError(f"{path}: setting {', '.join(doubled)} given twice")
    if targets["idd_setting"] not in names:
        raise SizeError(f"{path}: idd_setting {targets['idd_setting']!r} is none of the settings {', '.join(names)}")
    if all(setting["stretch"] for setting in targets["settings"]):
        raise SizeError(f"{path}: every setting is a stretch setting, so nothing binds the sizing")

    positive = [key for key in QUANTITIES if key not in ("ota_gain",) and targets[key] <= 0]
    positive += [f"{setting['name']} {key}" for setting in targets["settings"] for key in SETTING_QUANTITIES
                 if setting[key] <= 0]
    if positive:
        raise SizeError(f"{path}: {', '.join(positive)} must be above zero")
    if targets["vdd_min"] >= targets["vdd_max"]:
        raise SizeError(f"{path}: vdd_min must lie below vdd_max")
    return targets


def limits_path(targets):
    path = pathlib.Path(targets["limits"])
    return path if path.is_absolute() else ROOT / path


# size table

def read_sizes(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizeError(f"no size table {path}")
    try:
        with open(path, "rb") as handle:
            sizes = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})")

    ota = sizes.get("ota")
    if not isinstance(ota, dict):
        raise SizeError(f"{path}: no [ota] table")
    for group in DECIDED + ("tail",):
        size = ota.get(group)
        if not isinstance(size, dict) or not all(plain_number(size.get(key)) and size[key] > 0 for key in ("w", "l")):
            raise SizeError(f"{path}: [ota] {group} needs a positive w and l")
    fingers = ota["input"].get("fingers")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizeError(f"{path}: [ota] input needs a whole number of fingers")
    capacitor = sizes.get("bpf", {}).get("capacitor")
    if not isinstance(capacitor, dict) or not all(plain_number(capacitor.get(key)) and capacitor[key] > 0
                                                  for key in ("w", "l")):
        raise SizeError(f"{path}: [bpf] capacitor needs a positive w and l")
    count = capacitor.get("count")
    if not isinstance(count, dict) or sorted(count) != ["C1", "C2"] or not all(
            isinstance(value, int) and not isinstance(value, bool) and value > 0 for value in count.values()):
        raise SizeError(f"{path}: [bpf] capacitor needs a count of whole units for C1 and C2, "
                        f"as count = {{ C1 = 11, C2 = 22 }}")
    return sizes


def squares(size):
    return size["w"] / size["l"]


# characterisation

class Characterisation:
    """VGS, n and gm/ID of each device group against its drain current per square, corner by corner."""

    def __init__(self, path, corners):
        path = pathlib.Path(path)
        if not path.is_file():
            raise SizeError(f"no characterisation {path}, run voutrim characterise")
        try:
            rows = read_operating(path)
        except CharacteriseError as error:
            raise SizeError(str(error))

        self.path = path
        self.curves = {}
        self.outside = {}
        for corner in corners:
            found = [row for row in rows if row["corner"] == corner["name"]]
            if not found:
                raise SizeError(f"{path} holds no corner {corner['name']}")
            temps = {row["temp"] for row in found}
            if temps != {corner["temp"]}:
                raise SizeError(f"{path}: corner {corner['name']} is at {', '.join(f'{t:g}' for t in sorted(temps))} °C, "
                                f"not at the limits file's {corner['temp']:g} °C")
            for group, kind in GROUPS.items():
                points = [row for row in found if group in row["device"].split("_")]
                if len(points) < 2:
                    raise SizeError(f"{path}: corner {corner['name']} has fewer than two rows of the {group} device")
                if any(row["type"] != kind for row in points):
                    raise SizeError(f"{path}: the {group} device of {corner['name']} is not a {kind}")
                if any(row["id_na"] <= 0 for row in points):
                    raise SizeError(f"{path}: corner {corner['name']} {group} has a drain current of zero")

                # a device that serves two groups repeats a current where their shares coincide
                unique = {}
                for row in points:
                    unique.setdefault(round(math.log(row["id_na"] * 1e-9 / (row["w"] / row["l"])), 9), row)
                if len(unique) < 2:
                    raise SizeError(f"{path}: corner {corner['name']} has fewer than two currents of the {group} device")
                keys = sorted(unique)
                self.curves[(corner["name"], group)] = {
                    "log": np.array(keys),
                    "vgs": np.array([unique[key]["vgs"] for key in keys]),
                    "n": np.array([unique[key]["n"] for key in keys]),
                    "gm_id": np.array([unique[key]["gm_id"] for key in keys]),
                    "vt": thermal_voltage(corner["temp"]),
                }

    def point(self, corner, group, current, size_squares):
        """Operating point of one device carrying current (A) at W/L size_squares.

        Outside the characterised currents VGS follows (1) with the n of the nearest row, and n
        and gm/ID are held at that row's values.
        """
        curve = self.curves[(corner, group)]
        log = math.log(current / size_squares)
        edge = None
        if log > curve["log"][-1]:
            edge = -1
        elif log < curve["log"][0]:
            edge = 0
        if edge is None:
            return {key: float(np.interp(log, curve["log"], curve[key])) for key in ("vgs", "n", "gm_id")}

        beyond = log - curve["log"][edge]
        ratio = math.exp(abs(beyond))
        if ratio > 1.001:
            self.outside[group] = max(self.outside.get(group, 1.0), ratio)
        n = float(curve["n"][edge])
        return {"vgs": float(curve["vgs"][edge]) + n * curve["vt"] * beyond, "n": n,
                "gm_id": float(curve["gm_id"][edge])}


# design

def offset_terms(kit, sizes, fingers, gm_id):
    """Input-referred offset sigma of each device pair and their quadrature sum, from the kit's
    threshold mismatch and the pairs' gm/ID (keys input, load and nmirror)."""
    finger, load, nmirror = sizes["input"], sizes["load"], sizes["nmirror"]
    pair = math.sqrt(2)
    load_term = pair * kit.mismatch("pfet", load["w"], load["l"]) * gm_id["load"] / gm_id["input"]
    terms = {
        "input": pair * kit.mismatch("nfet", finger["w"], finger["l"]) / math.sqrt(fingers),
        "load A to PMOS mirror A": load_term,
        "load B to PMOS mirror B": load_term,
        "NMOS mirror": pair * kit.mismatch("nfet", nmirror["w"], nmirror["l"]) * gm_id["nmirror"] / gm_id["input"],
    }
    return terms, math.sqrt(sum(value ** 2 for value in terms.values()))


class Sizing:
    def __init__(self, targets, corners, kit, characterisation, landed):
        self.targets = targets
        self.corners = corners
        self.kit = kit
        self.char = characterisation
        self.landed = landed
        self.fingers = landed["ota"]["input"]["fingers"]
        self.finger_length = landed["ota"]["input"]["l"]
        self.nmirror_ratio = squares(landed["ota"]["nmirror"])
        count = landed["bpf"]["capacitor"]["count"]
        self.c2_ratio = count["C2"] / count["C1"]
        self.tt = next((corner for corner in corners if corner["process"] == "tt" and corner["temp"] == 27), None)
        if self.tt is None:
            raise SizeError("the limits file has no tt corner at 27 °C to size the unit tail at")
        self.binding = [setting for setting in targets["settings"] if not setting["stretch"]]
        self.highest = max(targets["settings"], key=lambda setting: setting["f0"])

        # the row's sigma is estimated from offset_samples runs, so the design sigma leaves two standard
        # errors of that estimate, 1/sqrt(2 (N - 1)) each, under the limit
        self.sampling = 1 + 2 / math.sqrt(2 * (targets["offset_samples"] - 1))
        self.sigma_budget = targets["offset_3sigma"] / 3 / self.sampling

    def loop_capacitance(self, c1, load=0.0):
        """sqrt(C1 C2) of the loop, C2 at its drawn ratio to C1 and the stated load on both nodes."""
        return math.sqrt((c1 + load) * (self.c2_ratio * c1 + load))

    # (2) and (9): f0 = sqrt(GmB GmC) / (2 pi sqrt(C1 C2)), each unit's Gm Itail / (2 n VT)
    def tail(self, f0, c1, corner, finger, load=0.0):
        vt = thermal_voltage(corner["temp"])
        capacitance = self.loop_capacitance(c1, load)
        current = 2 * math.pi * f0 * capacitance * 1.4 * vt
        for _ in range(50):
            n = self.char.point(corner["name"], "input", current / 2 / self.fingers, squares(finger))["n"]
            gm = math.sqrt(B_UNITS * C_UNITS) * unit_transconductance(current, n, vt)
            following = current * 2 * math.pi * f0 * capacitance / gm
            if abs(following - current) <= 1e-9 * current:
                return following, n
            current = following
        raise SizeError(f"the unit tail of {f0:g} Hz at {corner['name']} does not settle")

    def capacitance(self, corner):
        """C1 as drawn at the corner's capacitor corner."""
        capacitor = self.landed["bpf"]["capacitor"]
        cap = corner.get("cap", "nom")
        if cap not in MIM_DENSITY:
            raise SizeError(f"corner {corner['name']}: capacitor corner {cap!r} is not one of {', '.join(MIM_DENSITY)}")
        area = (capacitor["w"] + MIM_GROWTH) * (capacitor["l"] + MIM_GROWTH)
        return capacitor["count"]["C1"] * MIM_DENSITY[cap] * 1e-15 * area

    def corner_tails(self, finger):
        """Unit tail each corner needs at every setting, unloaded and with the stated load."""
        found = {}
        for corner in self.corners:
            capacitance = self.capacitance(corner)
            for setting in self.targets["settings"]:
                bare, n = self.tail(setting["f0"], capacitance, corner, finger)
                loaded, _ = self.tail(setting["f0"], capacitance, corner, finger, self.targets["load_capacitance"])
                found[(corner["name"], setting["name"])] = {
                    "capacitance": capacitance, "bare": bare, "loaded": loaded, "n": n,
                    "codes": (DAC_SCALE * bare / setting["iref"], DAC_SCALE * loaded / setting["iref"]),
                }
        return found

    def check_window(self, tails):
        for corner in self.corners:
            for setting in self.targets["settings"]:
                for code in tails[(corner["name"], setting["name"])]["codes"]:
                    if not DAC_WINDOW[0] <= code <= DAC_WINDOW[1]:
                        raise SizeError(
                            f"the {setting['name']} setting needs f0 code {code:.1f} at {corner['name']}, outside the "
                            f"DAC window {DAC_WINDOW[0]} to {DAC_WINDOW[1]} for IREF {setting['iref'] * 1e9:g} nA")

    # inversion coefficient of one input side, ID / (2 n mu Cox VT² W/L)
    def inversion(self, corner, tail, finger, n):
        data = self.kit.device("nfet", finger["w"], finger["l"])
        vt = thermal_voltage(corner["temp"])
        specific = 2 * n * data.mobility_at(corner["temp"]) * data.oxide * vt ** 2 * self.fingers * squares(finger)
        return tail / 2 / specific

    # offset referred to the input in unity-gain feedback
    def offset(self, sizes, tail):
        corner = self.tt["name"]
        finger, load, nmirror = sizes["input"], sizes["load"], sizes["nmirror"]
        side = tail / 2
        gm_id_input = self.char.point(corner, "input", side / self.fingers, squares(finger))["gm_id"]
        gm_id_load = self.char.point(corner, "load", side, squares(load))["gm_id"]
        gm_id_nmirror = self.char.point(corner, "nmirror", side, squares(nmirror))["gm_id"]
        return offset_terms(self.kit, sizes, self.fingers,
                            {"input": gm_id_input, "load": gm_id_load, "nmirror": gm_id_nmirror})

    def mirror(self, kind, ratio, allowed):
        """Smallest device of W/L ratio, L on the grid, whose threshold sigma is within allowed (V)."""
        length = GRID
        while True:
            width = max(ratio * length, NARROWEST)
            if self.kit.mismatch(kind, width, length) <= allowed:
                break
            length += GRID
            if length > 200:
                raise SizeError(f"no {kind}_01v8 of W/L {ratio:g} reaches a threshold sigma of {allowed * 1e3:.3f} mV")
        width = max(ratio * length, NARROWEST)
        self.kit.bin(kind, width, length)
        return {"w": round(width, 3), "l": length}

    def mirrors(self, finger, tails_tt, sigma_input):
        """Loads, PMOS mirrors and NMOS mirror from the offset budget the input pair leaves."""
        left = self.sigma_budget ** 2 - sigma_input ** 2
        share = math.sqrt(left / 3)
        load_ratio = self.fingers * squares(finger) / LOAD_RATIO

        # worst binding setting, since the mirrors' gm/ID falls as they leave weak inversion
        corner = self.tt["name"]
        load_scale = nmirror_scale = 0.0
        for setting in self.binding:
            side = tails_tt[setting["name"]] / 2
            gm_id_input = self.char.point(corner, "input", side / self.fingers, squares(finger))["gm_id"]
            load_scale = max(load_scale, self.char.point(corner, "load", side, load_ratio)["gm_id"] / gm_id_input)
            nmirror_scale = max(nmirror_scale,
                                self.char.point(corner, "nmirror", side, self.nmirror_ratio)["gm_id"] / gm_id_input)
        load = self.mirror("pfet", load_ratio, share / (math.sqrt(2) * load_scale))
        nmirror = self.mirror("nfet", self.nmirror_ratio, share / (math.sqrt(2) * nmirror_scale))
        return {"input": finger, "load": load, "pmirror": dict(load), "nmirror": nmirror}

    def headroom(self, corner, tail, sizes):
        """VDS of the input pair and of the tail at VCM, the pair's source found with its body effect."""
        vcm = self.targets["vcm"]
        finger = sizes["input"]
        side = tail / 2
        vgs = self.char.point(corner["name"], "input", side / self.fingers, squares(finger))["vgs"]
        data = self.kit.device("nfet", finger["w"], finger["l"])
        source = vcm - vgs
        for _ in range(100):
            following = vcm - vgs - data.body(source)
            if abs(following - source) < 1e-7:
                break
            source = following
        vsg = self.char.point(corner["name"], "load", side, squares(sizes["load"]))["vgs"]
        need = HEADROOM_VT * thermal_voltage(corner["temp"])
        return {"vgs": vgs, "body": data.body(source), "vsg": vsg, "tail": source,
                "pair": corner["vdd"] - vsg - source, "need": need}

    def check_headroom(self, sizes, tails):
        """Stop on the largest shortfall of the pair or the tail at a binding setting."""
        short = []
        for corner in self.corners:
            for setting in self.binding:
                room = self.headroom(corner, tails[(corner["name"], setting["name"])]["loaded"], sizes)
                for device in ("pair", "tail"):
                    if room[device] < room["need"]:
                        short.append((room["need"] - room[device], corner, setting, device, room))
        if not short:
            return
        _, corner, setting, device, room = max(short, key=lambda entry: entry[0])
        where = "cold" if corner["temp"] < 27 else "hot" if corner["temp"] > 27 else "nominal"
        raise SizeError(
            f"headroom short at the {where} corner {corner['name']}, {setting['name']} setting: the "
            f"{'input pair' if device == 'pair' else 'tail'} keeps {room[device] * 1e3:.1f} mV of VDS at VCM "
            f"{self.targets['vcm']:g} V against 4 VT = {room['need'] * 1e3:.1f} mV")

    def highest_inversion(self, finger):
        worst = 0.0
        for corner in self.corners:
            tail, n = self.tail(self.highest["f0"], self.capacitance(corner), corner, finger,
                                self.targets["load_capacitance"])
            worst = max(worst, self.inversion(corner, tail, finger, n))
        return worst

    def input_sigma(self, finger):
        return math.sqrt(2) * self.kit.mismatch("nfet", finger["w"], finger["l"]) / math.sqrt(self.fingers)

    def search(self):
        """Narrowest input finger on the grid in weak inversion at the highest tail and within its offset share."""
        width = GRID
        while width <= WIDEST_FINGER + 1e-9:
            finger = {"w": width, "l": self.finger_length, "fingers": self.fingers}
            if (self.highest_inversion(finger) < INVERSION_LIMIT
                    and self.input_sigma(finger) <= self.sigma_budget / 2):
                tails_tt = {setting["name"]: self.tail(setting["f0"], self.targets["capacitor"], self.tt, finger)[0]
                            for setting in self.targets["settings"]}
                return self.mirrors(finger, tails_tt, self.input_sigma(finger))
            width = round(width + GRID, 6)
        raise SizeError(f"no input finger up to {WIDEST_FINGER:g}/{self.finger_length:g} um keeps IC under "
                        f"{INVERSION_LIMIT:g} and the pair within half the offset sigma of "
                        f"{self.sigma_budget * 1e3:.2f} mV")

    # mirror poles at the diode nodes, each loaded by two gates of Cox W L (n - 1)/n in weak inversion
    def poles(self, corner, tail, sizes):
        side = tail / 2
        found = {}
        for name, group, kind in (("load", "load", "pfet"), ("nmirror", "nmirror", "nfet")):
            size = sizes[name]
            point = self.char.point(corner["name"], group, side, squares(size))
            gate = self.kit.device(kind, size["w"], size["l"]).oxide * size["w"] * size["l"] * MICRON ** 2
            capacitance = 2 * gate * (point["n"] - 1) / point["n"]
            gm = side * point["gm_id"]
            found[name] = {"gm": gm, "capacitance": capacitance, "pole": gm / (2 * math.pi * capacitance)}
        return found

    def excess(self, corner, tail, f0, sizes):
        poles = self.poles(corner, tail, sizes)
        phase = math.atan(f0 / poles["load"]["pole"]) + math.atan(f0 / poles["nmirror"]["pole"]) / 2
        loop = 2 * phase
        code = Q_STEPS * 2 * (1 / self.targets["q"] + loop) - Q_STEPS
        return poles, phase, loop, code

    def supply(self, tail, q, iref):
        damping = tail * (Q_STEPS + q) / Q_STEPS
        return 2 * (1 + B_UNITS + C_UNITS) * tail + 4 * tail + 4 * damping + iref

    # tanh law (7): HD3 of the output current is x²/12 with x = V / (2 n VT)
    def third_harmonic(self, corner, n):
        x = self.targets["thd_input"] / (2 * n * thermal_voltage(corner["temp"]))
        return x ** 2 / 12


def run(spec, characterisation=CHARACTERISATION, sizes_path=SIZES):
    targets = read_targets(spec)
    landed = read_sizes(sizes_path)
    limits = limits_path(targets)
    try:
        corners = spice.corners(limits)
    except spice.SpiceError as error:
        message = str(error)
        raise SizeError(message if str(limits) in message else f"{limits}: {message}")
    outside = [corner["name"] for corner in corners
               if not targets["vdd_min"] - 1e-9 <= corner["vdd"] <= targets["vdd_max"] + 1e-9]
    if outside:
        raise SizeError(f"corner {', '.join(outside)} lies outside the supply range "
                        f"{targets['vdd_min']:g} V to {targets['vdd_max']:g} V")
    kit = Kit(corners[0]["kit"])
    char = Characterisation(characterisation, corners)
    sizing = Sizing(targets, corners, kit, char, landed)

    chosen = sizing.search()
    char.outside.clear()
    tails = sizing.corner_tails(chosen["input"])
    sizing.check_window(tails)
    sizing.check_headroom(chosen, tails)
    return sizing, chosen, tails


# report

def table(header, rows):
    text = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[index]) for row in text) for index in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in text]


def geometry(size):
    text = f"{size['w']:g}/{size['l']:g}"
    return f"{size['fingers']} x {text}" if "fingers" in size else text


def report(sizing, chosen, tails, spec, characterisation):
    targets, tt = sizing.targets, sizing.tt
    settings = targets["settings"]
    lines = [f"voutrim size {spec}",
             f"corners of {targets['limits']} ({len(sizing.corners)}), characterisation {characterisation}, "
             f"kit {sizing.kit.name}", ""]

    vt = thermal_voltage(tt["temp"])
    lines.append(f"unit tail at {tt['name']} from (2) and (9), f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) with GmB of "
                 f"{B_UNITS} units and GmC of {C_UNITS}, Itail/(2 n VT) each, C1 = capacitor "
                 f"{targets['capacitor'] * 1e12:g} pF and C2 = {sizing.c2_ratio:g} C1, VT {vt * 1e3:.2f} mV, "
                 f"n of the input finger at its current")
    rows = []
    tails_tt = {}
    for setting in settings:
        tail, n = sizing.tail(setting["f0"], targets["capacitor"], tt, chosen["input"])
        tails_tt[setting["name"]] = tail
        rows.append([setting["name"], f"{setting['f0']:g}", f"{setting['iref'] * 1e9:g}", f"{n:.4f}",
                     f"{tail * 1e9:.3f}", f"{DAC_SCALE * tail / setting['iref']:.1f}",
                     "stretch" if setting["stretch"] else ""])
    lines += table(["setting", "f0 (Hz)", "IREF (nA)", "n", "tail (nA)", "code", ""], rows) + [""]

    capacitor = sizing.landed["bpf"]["capacitor"]
    lines.append(f"f0 code at every corner from the same equation with the corner's n and VT and the drawn capacitor "
                 f"(C1 {capacitor['count']['C1']} and C2 {capacitor['count']['C2']} x "
                 f"{capacitor['w']:g}/{capacitor['l']:g} um at "
                 f"{', '.join(f'{value:g}' for value in MIM_DENSITY.values())} fF/um² for nom, low, high, "
                 f"grown by {MIM_GROWTH:g} um), unloaded and with the stated load of "
                 f"{targets['load_capacitance'] * 1e12:g} pF, against the DAC window {DAC_WINDOW[0]} to {DAC_WINDOW[1]}")
    rows = []
    for corner in sizing.corners:
        entry = tails[(corner["name"], settings[0]["name"])]
        row = [corner["name"], corner.get("cap", "nom"), f"{entry['capacitance'] * 1e12:.2f}"]
        for setting in settings:
            low, high = tails[(corner["name"], setting["name"])]["codes"]
            row.append(f"{low:.1f} to {high:.1f}")
        rows.append(row)
    lines += table(["corner", "cap", "C1 (pF)"] + [setting["name"] for setting in settings], rows)
    codes = [code for entry in tails.values() for code in entry["codes"]]
    lines += [f"codes {min(codes):.1f} to {max(codes):.1f}, inside the window", ""]

    # input pair
    finger = chosen["input"]
    lines.append(f"input pair {geometry(finger)} um a side (W/L {sizing.fingers * squares(finger):g}), the narrowest "
                 f"finger on a {GRID:g} um grid at the landed length and count that keeps IC = ID/(2 n mu Cox VT² W/L) "
                 f"under {INVERSION_LIMIT:g} at the {sizing.highest['name']} setting at every corner and holds the "
                 f"pair's own offset sigma within half the budget")
    data = sizing.kit.device("nfet", finger["w"], finger["l"])
    lines.append(f"mu {data.mobility * 1e4:.1f} cm²/Vs at {data.tnom:g} °C (ute {data.ute:.3f}), "
                 f"Cox {data.oxide * 1e3:.3f} fF/um², from the kit's nfet_01v8 bin of one finger")
    rows = []
    for setting in settings:
        tail = tails_tt[setting["name"]]
        n = sizing.char.point(tt["name"], "input", tail / 2 / sizing.fingers, squares(finger))["n"]
        inversion = sizing.inversion(tt, tail, finger, n)
        worst = max(sizing.inversion(corner, tails[(corner["name"], setting["name"])]["loaded"], finger,
                                     sizing.char.point(corner["name"], "input",
                                                       tails[(corner["name"], setting["name"])]["loaded"] / 2
                                                       / sizing.fingers, squares(finger))["n"])
                    for corner in sizing.corners)
        rows.append([setting["name"], f"{tail * 1e9:.3f}", f"{inversion:.3g}", f"{worst:.3g}"])
    lines += table(["setting", "tail at tt (nA)", "IC at tt", "highest IC over corners"], rows)
    lines.append(f"diode loads and PMOS mirrors W/L {squares(chosen['load']):g}, {LOAD_RATIO} times narrower "
                 f"than the input side")
    lines.append("")

    # offset
    lines.append(f"offset from the kit's threshold mismatch (nfet_01v8 and pfet_01v8 with their geometry factors), "
                 f"each mirror pair's current error sigma(dVT) gm/ID referred to the input through the pair's ID/gm, "
                 f"at {tt['name']}, against offset_3sigma {targets['offset_3sigma'] * 1e3:g} mV")
    lines.append(f"design sigma {sizing.sigma_budget * 1e3:.3f} mV, the limit's {targets['offset_3sigma'] / 3 * 1e3:.3f} mV "
                 f"over {sizing.sampling:.3f} for two standard errors of a sigma from {targets['offset_samples']} samples")
    lines.append(f"the loads, PMOS mirrors and NMOS mirror split what the input pair leaves equally, each the shortest "
                 f"on a {GRID:g} um length grid, the NMOS mirror at the landed W/L {sizing.nmirror_ratio:g}")
    rows = []
    for setting in settings:
        terms, total = sizing.offset(chosen, tails_tt[setting["name"]])
        rows.append([setting["name"]] + [f"{value * 1e3:.3f}" for value in terms.values()]
                    + [f"{total * 1e3:.3f}", f"{3 * total * 1e3:.2f}", "stretch" if setting["stretch"] else ""])
    names = list(sizing.offset(chosen, tails_tt[settings[0]["name"]])[0])
    lines += table(["setting"] + [f"{name} (mV)" for name in names] + ["sigma (mV)", "3 sigma (mV)", ""], rows)
    lines.append("")

    # headroom
    lines.append(f"headroom at VCM {targets['vcm']:g} V, tail VDS = VCM - VGS of the input finger at its current "
                 f"with its body effect (kit k1, k2), pair VDS = VDD - VSG of the load - tail VDS, "
                 f"each against 4 VT at the corner, with the corner's loaded tail")
    rows = []
    for corner in sizing.corners:
        for setting in settings:
            room = sizing.headroom(corner, tails[(corner["name"], setting["name"])]["loaded"], chosen)
            verdict = "stretch" if setting["stretch"] else "meets"
            if min(room["pair"], room["tail"]) < room["need"]:
                verdict = "short, stretch setting" if setting["stretch"] else "short"
            rows.append([corner["name"], setting["name"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         f"{room['vgs'] * 1e3:.0f}", f"{room['body'] * 1e3:.0f}", f"{room['vsg'] * 1e3:.0f}",
                         f"{room['tail'] * 1e3:.0f}", f"{room['pair'] * 1e3:.0f}", f"{room['need'] * 1e3:.0f}", verdict])
    lines += table(["corner", "setting", "VDD (V)", "T (°C)", "VGS (mV)", "body (mV)", "VSG load (mV)",
                    "tail VDS (mV)", "pair VDS (mV)", "4 VT (mV)", ""], rows)
    lines.append("")

    # distortion
    amplitude = targets["thd_input"]
    lines.append(f"HD3 at {amplitude * 1e3:g} mV peak from the tanh law (7), x²/12 with x = V/(2 n VT), "
                 f"against thd {targets['thd'] * 100:g} %")
    rows = []
    for corner in sizing.corners:
        row = [corner["name"]]
        for setting in settings:
            n = tails[(corner["name"], setting["name"])]["n"]
            row.append(f"{sizing.third_harmonic(corner, n) * 100:.3f}")
        rows.append(row)
    lines += table(["corner"] + [f"{setting['name']} (%)" for setting in settings], rows)
    lines.append("")

    # frequency response
    gain = 10 ** (targets["ota_gain"] / 20)
    load = targets["capacitor"] + targets["load_capacitance"]
    lines.append(f"one unit at {tt['name']} into C1 = {load * 1e12:g} pF: GBW from (11), dominant pole from (10) with "
                 f"the R_out that gives ota_gain {targets['ota_gain']:g} dB in parallel with the stated "
                 f"{targets['load_resistance'] / 1e9:g} GOhm, and the excess phase of the mirror poles at f0 "
                 f"(half the signal passes the PMOS mirror alone, half the PMOS and the NMOS mirror)")
    rows = []
    for setting in settings:
        tail = tails_tt[setting["name"]]
        n = sizing.char.point(tt["name"], "input", tail / 2 / sizing.fingers, squares(finger))["n"]
        gbw = unity_gain_frequency(tail, n, vt, load)
        resistance = gain / unit_transconductance(tail, n, vt)
        resistance = resistance * targets["load_resistance"] / (resistance + targets["load_resistance"])
        pole = dominant_pole(resistance, load)
        poles, phase, loop, code = sizing.excess(tt, tail, setting["f0"], chosen)
        rows.append([setting["name"], f"{transconductance(tail / 2, n, vt) * 1e9:.2f}", f"{gbw:.1f}",
                     f"{pole * 1e3:.1f}", f"{math.degrees(math.atan(pole / setting['f0'])):.3f}",
                     f"{poles['load']['capacitance'] * 1e12:.3f}", f"{poles['load']['pole'] / 1e3:.2f}",
                     f"{poles['nmirror']['capacitance'] * 1e12:.3f}", f"{poles['nmirror']['pole'] / 1e3:.2f}",
                     f"{math.degrees(phase):.2f}", f"{loop:.3f}", f"{code:.1f}"])
    lines += table(["setting", "gm (nS)", "GBW (Hz)", "pole (mHz)", "pole lead at f0 (°)", "PMOS node (pF)",
                    "PMOS pole (kHz)", "NMOS node (pF)", "NMOS pole (kHz)", "excess phase (°)", "loop x (rad)",
                    "Q code"], rows)
    lines.append(f"x is the excess phase of the two integrators, by which 1/Q falls, and the Q code that restores "
                 f"Q = {targets['q']:g} is 32 (1/Q + x) - 16, in a window of {Q_CODES[0]} to {Q_CODES[1]}")
    lines.append("")

    # supply current
    setting = next(entry for entry in settings if entry["name"] == targets["idd_setting"])
    rows = []
    for corner in sizing.corners:
        entry = tails[(corner["name"], setting["name"])]
        code = round(entry["codes"][1])
        tail = setting["iref"] * code / DAC_SCALE
        q = min(max(round(sizing.excess(corner, tail, setting["f0"], chosen)[3]), Q_CODES[0]), Q_CODES[1])
        rows.append([corner["name"], str(code), str(q), f"{sizing.supply(tail, q, setting['iref']) * 1e9:.1f}"])
    lines.append(f"supply current at the {setting['name']} setting, {2 * (1 + B_UNITS + C_UNITS) + 4} unit tails "
                 f"({1 + B_UNITS + C_UNITS} units, the units' bias) and "
                 f"four damping tails (OTA D and its bias) and IREF, against idd {targets['idd'] * 1e6:g} uA")
    lines += table(["corner", "f0 code", "Q code", "IDD (nA)"], rows)
    lines.append("")

    # sizes
    landed = sizing.landed["ota"]
    lines.append("sizes of the ota cell (W/L in um)")
    rows = [[group, geometry(chosen[group]), geometry(landed[group])] for group in DECIDED]
    lines += table(["group", "sized", "landed"], rows)
    lines.append("tail, cascodes, the bias and damping bias cells, the DACs and the capacitors are kept as in "
                 "cells/sizes.toml, and so is the input finger length and count")
    if chosen["nmirror"] != landed["nmirror"]:
        lines.append("note that the bias cell's VCN stack still holds the landed NMOS mirror, at the same W/L")
    for group, ratio in sorted(sizing.char.outside.items()):
        lines.append(f"the {group} device ran up to {ratio:.2f} times outside the characterised current per square, "
                     f"where VGS was extended with (1) and n and gm/ID held")
    return lines


# output

def generator(sizes_path):
    path = pathlib.Path(sizes_path).parent / "schematic.py"
    if not path.is_file():
        raise SizeError(f"no sheet writer {path}")
    spec = importlib.util.spec_from_file_location("schematic", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def size_text(landed_path, chosen, section_name="ota"):
    """The landed size table with the given groups rewritten in place. chosen holds the groups of
    one section, or with section_name None maps each section to its groups."""
    changes = {section_name: chosen} if section_name else chosen
    section = None
    lines = []
    for line in pathlib.Path(landed_path).read_text().splitlines():
        header = re.match(r"^\s*\[(\w+)\]\s*$", line)
        if header:
            section = header.group(1)
        entry = re.match(r"^(\w+)\s*=\s*\{.*\}\s*$", line)
        if section in changes and entry and entry.group(1) in changes[section]:
            size = changes[section][entry.group(1)]
            fields = [f"w = {size['w']:g}", f"l = {size['l']:g}"]
            if "fingers" in size:
                fields.append(f"fingers = {size['fingers']}")
            line = f"{entry.group(1)} = {{ {', '.join(fields)} }}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def outputs(landed_path, chosen, folder, sheets, section_name="ota"):
    changes = {section_name: chosen} if section_name else chosen
    text = size_text(landed_path, changes, None)
    sizes = tomllib.loads(text)
    for section, groups in changes.items():
        for group, size in groups.items():
            if sizes.get(section, {}).get(group) != size:
                raise SizeError(f"{landed_path}: the [{section}] {group} line could not be rewritten")

    module = generator(landed_path)
    files = {pathlib.Path(folder) / "sizes.toml": text}
    for cell in module.PINS:
        files[pathlib.Path(sheets) / cell / f"{cell}.sch"] = module.sheet(cell, sizes)
        files[pathlib.Path(sheets) / cell / f"{cell}.sym"] = module.symbol(cell, module.PINS[cell])
    return files


def size(spec, out=OUTPUT, write=False, characterisation=CHARACTERISATION, sizes=SIZES, echo=print):
    try:
        sizing, chosen, tails = run(spec, characterisation, sizes)
        lines = report(sizing, chosen, tails, spec, characterisation)
        folder = pathlib.Path(sizes).parent if write else pathlib.Path(out)
        sheets = folder if write else folder / "cells"
        files = outputs(sizes, chosen, folder, sheets)
    except (SizeError, KitError, spice.SpiceError, ModelError) as error:
        raise SizeError(str(error))

    for line in lines:
        echo(line)
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    echo(f"wrote {folder / 'sizes.toml'} and the sheets of {(len(files) - 1) // 2} cells under {sheets}")
    return chosen


# command line

def add_arguments(parser):
    parser.add_argument("spec", help="target table, such as specs/bpf.toml")
    parser.add_argument("--out", default=str(OUTPUT), metavar="FOLDER",
                        help="folder for sizes.toml and the sheets under cells/ (default build/size)")
    parser.add_argument("--write", action="store_true", help="write cells/sizes.toml and the cells' sheets in place")
    parser.add_argument("--characterisation", default=str(CHARACTERISATION), metavar="PATH",
                        help="operating points from voutrim characterise (default build/char/operating.csv)")


def command(args):
    try:
        size(args.spec, args.out, args.write, args.characterisation)
    except (SizeError, OSError) as error:
        print(f"voutrim size: {error}", file=sys.stderr)
        return 1
    return 0
