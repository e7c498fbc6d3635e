#!/usr/bin/env python3
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package first, so that a patched copy runs its own model
sys.path.insert(0, str(ROOT / "src"))

from voutrim import model, spice  # noqa: E402

CELL = "ota"
VCM = 0.70
LOAD = 20e-12
TAILS = {"1k": 4.51e-9, "8k": 36.1e-9}
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# gate sweep of the input finger around its operating VGS
SWEEP_SPAN = 0.15
SWEEP_STEP = 5e-3

# the pole at the 1 kHz tail lies near 0.02 Hz
AC_START = 1e-5
AC_STOP = 1e6
AC_POINTS = 20
GMIN = 1e-15

# output devices by kind, gate net and the pair of drain and source nets
ROLES = {
    "tail": ("nfet", "vbn", {"tail", "vss"}),
    "pmirror": ("pfet", "da", {"pc", "vdd"}),
    "pcascode": ("pfet", "vcp", {"pc", "out"}),
    "nmirror": ("nfet", "nm", {"nc", "vss"}),
    "ncascode": ("nfet", "vcn", {"nc", "out"}),
}
FINGER = ("nfet", "inp", {"da", "tail"})
PARAMETERS = ("id", "gm", "gmbs", "gds")


class BenchError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model_name, sizes):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.model = model_name
        self.sizes = sizes

    @property
    def kind(self):
        for kind in ("nfet", "pfet"):
            if self.model.endswith(f"{kind}_01v8"):
                return kind
        return None

    def path(self, instance):
        """ngspice name of the device inside an instance of the cell."""
        if self.name.startswith("x"):
            return f"m.{instance}.{self.name}.m{self.model}"
        return f"{self.name[0]}.{instance}.{self.name}"


def devices(text, cell=CELL):
    found = []
    for line in spice.subcircuit(text, cell):
        words = line.split()
        if not words[0].startswith(("x", "m")) or len(words) < 6:
            continue
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                sizes[key] = float(value)
            except ValueError:
                pass
        found.append(Device(words[0], words[1:5], words[5], sizes))
    return found


def matching(found, kind, gate, ends):
    return [device for device in found
            if device.kind == kind and device.gate == gate and {device.drain, device.source} == ends]


def find_devices(text, cell=CELL):
    """Tail, output mirrors, cascodes and the INP fingers of the cell, found by their nets."""
    found = devices(text, cell)
    roles = {}
    for role, (kind, gate, ends) in ROLES.items():
        candidates = matching(found, kind, gate, ends)
        if len(candidates) != 1:
            raise BenchError(f"{cell}: {len(candidates)} devices fit the {role} "
                             f"({kind}, gate {gate}, drain and source {' and '.join(sorted(ends))}), one is needed")
        roles[role] = candidates[0]
    fingers = matching(found, *FINGER)
    if not fingers:
        raise BenchError(f"{cell}: no input finger (nfet, gate inp, drain and source da and tail)")
    return roles, fingers


def environment():
    missing = [name for name in CORNER_VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff, once a corner")
    corner = {name: os.environ[name] for name in CORNER_VARIABLES}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            corner[name] = float(corner[name])
        except ValueError:
            raise BenchError(f"{name} = {corner[name]!r} is not a number")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(corner[name]).is_file():
            raise BenchError(f"{name} names {corner[name]}, which is not a file")
    return corner


def finger_size():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    try:
        finger = sizes[CELL]["input"]
        return float(finger["w"]), float(finger["l"]), int(finger["fingers"])
    except (KeyError, TypeError, ValueError):
        raise BenchError("cells/sizes.toml has no input w, l and fingers for ota")


def bias_source(netlist_text):
    """The netlist's own bias, or the schematic export when signoff gave only the ota."""
    if re.search(r"(?im)^\s*\.subckt\s+bias\b", netlist_text):
        return None
    fallback = ROOT / "build" / "netlist" / "bias.spice"
    if not fallback.is_file():
        raise BenchError("the netlist holds no bias, and build/netlist/bias.spice is missing")
    print(f"note: the netlist holds no bias, so {fallback.relative_to(ROOT)} is included", file=sys.stderr)
    return fallback


def deck(corner, roles, fingers, width, length, bias):
    lines = [
        f"wi_model at {corner['SIGNOFF_CORNER']}",
        f'.include "{corner["SIGNOFF_HEADER"]}"',
        f'.include "{corner["SIGNOFF_NETLIST"]}"',
    ]
    if bias is not None:
        lines.append(f'.include "{bias}"')
    lines += [
        # ngspice puts gmin across every junction, and its default of 1 pS at the two
        # cascode drains would halve the 0.46 Tohm output resistance at the 1 kHz tail
        f".option gmin={GMIN:g}",
        f"vdd VDD 0 {corner['SIGNOFF_VDD']}",
        "vss VSS 0 0",
        f"vcm CM VSS {VCM}",
        "vsweep SWEEP VSS 0",
    ]

    for tag, current in TAILS.items():
        lines += [
            "",
            f"* {tag} unit tail",
            f"idac_{tag} IDAC_{tag} VSS {current:g}",
            f"xbias_{tag} VDD VSS IDAC_{tag} VBN_{tag} VCN_{tag} VCP_{tag} bias",
            f"vin_{tag} INP_{tag} CM dc 0 ac 1",

            # output held at VCM for the short-circuit current
            f"xheld_{tag} VDD VSS INP_{tag} CM HELD_{tag} VBN_{tag} VCN_{tag} VCP_{tag} ota",
            f"vhold_{tag} HELD_{tag} VSS {VCM}",

            # open loop into the load, held at VCM at dc only
            f"xopen_{tag} VDD VSS INP_{tag} INN_{tag} OUT_{tag} VBN_{tag} VCN_{tag} VCP_{tag} ota",
            f"cload_{tag} OUT_{tag} VSS {LOAD:g}",
            f"lloop_{tag} OUT_{tag} INN_{tag} 1e18",
            f"cloop_{tag} INN_{tag} CM 1",

            # one input finger at the held copy's operating point
            f"vsource_{tag} FS_{tag} VSS 0",
            f"vdrain_{tag} FD_{tag} FS_{tag} 0",
            f"egate_{tag} FGS_{tag} FS_{tag} SWEEP VSS 1",
            f"vgate_{tag} FG_{tag} FGS_{tag} 0",
            f"xfinger_{tag} FD_{tag} FG_{tag} FS_{tag} VSS sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1",
        ]

    lines += ["", ".control", "op"]
    names = []
    for tag in TAILS:
        held, opened = f"xheld_{tag}", f"xopen_{tag}"
        lines += [
            f"let vsb_{tag} = v({held}.tail)",
            f"let vgs_{tag} = v(inp_{tag}) - v({held}.tail)",
            f"let vds_{tag} = v({held}.da) - v({held}.tail)",
            f"alter vsource_{tag} dc = $&vsb_{tag}",
            f"alter vgate_{tag} dc = $&vgs_{tag}",
            f"alter vdrain_{tag} dc = $&vds_{tag}",
            f"let held_tail_id_{tag} = @{roles['tail'].path(held)}[id]",
            f"let held_finger_gm_{tag} = @{fingers[0].path(held)}[gm]",
            f"let vout_{tag} = v(out_{tag})",
        ]
        names += [f"vsb_{tag}", f"vgs_{tag}", f"vds_{tag}", f"held_tail_id_{tag}", f"held_finger_gm_{tag}",
                  f"vout_{tag}"]
        for role, device in roles.items():
            for parameter in PARAMETERS:
                name = f"{role}_{parameter}_{tag}"
                lines.append(f"let {name} = @{device.path(opened)}[{parameter}]")
                names.append(name)
    lines += ["print " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8)]

    start, stop = -SWEEP_SPAN, SWEEP_SPAN
    lines += [
        "set wr_singlescale",
        f"dc vsweep {start:g} {stop:g} {SWEEP_STEP:g}",
        "wrdata sweep.txt " + " ".join(f"i(vdrain_{tag})" for tag in TAILS),
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
    ]
    for tag in TAILS:
        lines += [
            f"let open_{tag} = mag(v(out_{tag}) / (v(inp_{tag}) - v(inn_{tag})))",
            f"let held_{tag} = real(i(vhold_{tag}))",
        ]
    lines += [
        "wrdata response.txt " + " ".join(f"open_{tag} held_{tag}" for tag in TAILS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), [name.lower() for name in names]


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} cannot be read: {error}")
    if data.shape[1] != columns or len(data) < 2:
        raise BenchError(f"{path.name} holds {data.shape[1]} columns and {len(data)} rows, "
                         f"{columns} columns are needed")
    return data


def measure(corner):
    folder = pathlib.Path(corner["SIGNOFF_DIR"])
    netlist_text = pathlib.Path(corner["SIGNOFF_NETLIST"]).read_text()
    roles, fingers = find_devices(netlist_text)
    width, length, count = finger_size()
    for finger in fingers:
        if (finger.sizes.get("w"), finger.sizes.get("l")) != (width, length):
            raise BenchError(f"input finger {finger.name} is not {width:g}/{length:g} as in cells/sizes.toml")
    if len(fingers) != count:
        raise BenchError(f"{len(fingers)} fingers on INP, cells/sizes.toml gives {count}")

    text, names = deck(corner, roles, fingers, width, length, bias_source(netlist_text))
    output = spice.run(text, folder, "wi_model")
    values = spice.printed(output, names)
    sweep = table(folder / "sweep.txt", 1 + len(TAILS))
    response = table(folder / "response.txt", 1 + 2 * len(TAILS))

    vt = model.thermal_voltage(corner["SIGNOFF_TEMP"])
    vgs_offset = sweep[:, 0]
    frequency = response[:, 0]
    figures = {}
    for index, tag in enumerate(TAILS):
        held_tail = abs(values[f"held_tail_id_{tag}"])
        open_tail = abs(values[f"tail_id_{tag}"])

        # n of one finger at its own current, VDS and VSB
        vgs = values[f"vgs_{tag}"] + vgs_offset
        current = np.abs(sweep[:, 1 + index])
        n = model.slope_factor(vgs, current, vt, at_current=held_tail / (2 * count))
        steepest = model.slope_factor(vgs, current, vt)

        gm_predicted = model.unit_transconductance(held_tail, n, vt)
        gm_simulated = abs(response[0, 2 + 2 * index])

        gbw_predicted = model.unity_gain_frequency(open_tail, n, vt, LOAD)
        magnitude = response[:, 1 + 2 * index]
        gbw_simulated = model.unity_crossing(frequency, magnitude)

        nmos = tuple(values[f"{name}_{tag}"] for name in ("ncascode_gm", "ncascode_gmbs", "ncascode_gds", "nmirror_gds"))
        pmos = tuple(values[f"{name}_{tag}"] for name in ("pcascode_gm", "pcascode_gmbs", "pcascode_gds", "pmirror_gds"))
        resistance = model.output_resistance(nmos, pmos)
        pole_predicted = model.dominant_pole(resistance, LOAD)
        pole_simulated = model.corner_frequency(frequency, magnitude)

        figures.update({
            f"n_{tag}": n,
            f"n_steepest_{tag}": steepest,
            f"itail_{tag}_na": held_tail * 1e9,
            f"vsb_{tag}_mv": values[f"vsb_{tag}"] * 1e3,
            f"vds_finger_{tag}_mv": values[f"vds_{tag}"] * 1e3,
            f"gm_predicted_{tag}_ns": gm_predicted * 1e9,
            f"gm_simulated_{tag}_ns": gm_simulated * 1e9,
            f"gm_fingers_{tag}_ns": abs(values[f"held_finger_gm_{tag}"]) * len(fingers) * 1e9,
            f"gbw_predicted_{tag}_hz": gbw_predicted,
            f"gbw_simulated_{tag}_hz": gbw_simulated,
            f"rout_{tag}_gohm": resistance * 1e-9,
            f"gain_{tag}_db": 20 * math.log10(magnitude[0]),
            f"pole_predicted_{tag}_mhz": pole_predicted * 1e3,
            f"pole_simulated_{tag}_mhz": pole_simulated * 1e3,
            f"gm_error_{tag}_pct": model.error_pct(gm_predicted, gm_simulated),
            f"gbw_error_{tag}_pct": model.error_pct(gbw_predicted, gbw_simulated),
            f"pole_error_{tag}_pct": model.error_pct(pole_predicted, pole_simulated),
        })
    return figures


def main():
    try:
        corner = environment()
        figures = measure(corner)
    except (BenchError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"wi_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"wi_model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
