import argparse
import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

from voutrim.capacitors import capacitor_array
from voutrim.geometry import SPACING, Block, LayoutError, Pin, Script, snap, token

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = "layout/generate.py"
TIMEOUT = 600

PINS = {
    "ota": ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VCN", "VCP"],
    "bias": ["VDD", "VSS", "IDAC", "VBN", "VCN", "VCP"],
    "dampbias": ["VDD", "VSS", "IDAC", "VBN"],
    "dac6": ["VSS", "IREF", "IDAC"] + [f"F{bit}" for bit in range(6)],
    "dacq4": ["VSS", "VBN", "IDAC"] + [f"Q{bit}" for bit in range(4)],
}
INNER = {
    "ota": ["TAIL", "DA", "DB", "PC", "PB", "NM", "NC"],
    "bias": ["NX"],
    "dampbias": [],
    "dac6": [f"D{bit}" for bit in range(6)],
    "dacq4": [f"S{bit}" for bit in range(4)] + [f"M{bit}" for bit in range(4)],
}

# units of each dac6 branch and of the reference diode, as in the schematic
DAC6_UNITS = {"REF": 32, "D0": 1, "D1": 2, "D2": 4, "D3": 8, "D4": 16, "D5": 32}
# series pairs of each dacq4 bit
DACQ4_PAIRS = {"S0": 1, "S1": 2, "S2": 4, "S3": 8}
# active slots of the arrays (rows, columns), both odd so that one slot sits at the centre
DAC6_ARRAY = (19, 5)
DACQ4_ARRAY = (5, 3)

# (device, type, size group, drain, gate, source), left to right in the bottom and top rows;
# a string names a block that its own function draws
ROWS = {
    "ota": {
        "bottom": [
            ("MNMIRD", "nfet", "nmirror", "NM", "NM", "VSS"),
            ("MNMIRO", "nfet", "nmirror", "NC", "NM", "VSS"),
            ("MNCAS", "nfet", "ncascode", "OUT", "VCN", "NC"),
            "input_pair",
            ("MTAIL", "nfet", "tail", "TAIL", "VBN", "VSS"),
        ],
        "top": [
            ("MPCAS", "pfet", "pcascode", "OUT", "VCP", "PC"),
            ("MPMIRA", "pfet", "pmirror", "PC", "DA", "VDD"),
            ("MLOADA", "pfet", "load", "DA", "DA", "VDD"),
            ("MLOADB", "pfet", "load", "DB", "DB", "VDD"),
            ("MPMIRB", "pfet", "pmirror", "PB", "DB", "VDD"),
            ("MPCASB", "pfet", "pcascode", "NM", "VCP", "PB"),
        ],
    },
    "bias": {
        "bottom": [
            ("MVCNC", "nfet", "vcn_cascode", "VCN", "VCN", "NX"),
            ("MVCNM", "nfet", "vcn_mirror", "NX", "NX", "VSS"),
            ("MVBN", "nfet", "vbn", "VBN", "VBN", "VSS"),
            ("MVCPS", "nfet", "vcp_sink", "VCP", "VBN", "VSS"),
        ],
        "top": [
            ("MVCP", "pfet", "vcp", "VCP", "VCP", "VDD"),
            ("MTURN", "pfet", "turnaround", "IDAC", "IDAC", "VDD"),
            ("MPMIRN", "pfet", "pmirror", "VBN", "IDAC", "VDD"),
            ("MPMIRC", "pfet", "pmirror", "VCN", "IDAC", "VDD"),
        ],
    },
    "dampbias": {
        "bottom": [("MVBN", "nfet", "vbn", "VBN", "VBN", "VSS")],
        "top": ["dampbias_mirror"],
    },
    "dac6": {
        "bottom": ["dac6_array"],
        "top": [(f"MSW{bit}", "nfet", "switch", "IDAC", f"F{bit}", f"D{bit}") for bit in range(6)],
    },
    "dacq4": {
        "bottom": ["dacq4_array"],
        "top": [(f"MSW{bit}", "nfet", "switch", "IDAC", f"Q{bit}", f"S{bit}") for bit in range(4)],
    },
}
# the filter top: cells stacked in two columns either side of a bus channel, top of each column last
TOP_CELLS = ["ota", "bias", "dampbias", "dac6", "dacq4"]
TOP_COLUMNS = {"left": ["xc4", "xc3", "xc2", "xc1", "xb2", "xb1", "xd", "xa"], "right": ["xdac", "xdacq", "xdamp", "xbias"]}
TOP_ORDER = ["VSS", "VDD", "BP", "LP", "VIN", "VCM", "VBN", "VCN", "VCP", "VBND", "IDAC", "IDAMP", "IREF"] + [
    f"F{bit}" for bit in range(6)] + [f"Q{bit}" for bit in range(4)]
PINS["bpf"] = ["VDD", "VSS", "VIN", "VCM", "BP", "LP", "IREF"] + [f"F{bit}" for bit in range(6)] + [f"Q{bit}" for bit in range(4)]
INNER["bpf"] = ["VBN", "VCN", "VCP", "VBND", "IDAC", "IDAMP"]

# size groups that a block reads, beside those of the rows
BLOCK_GROUPS = {
    "input_pair": ["input"],
    "dac6_array": ["unit"],
    "dacq4_array": ["sixteenth", "fixed"],
    "dampbias_mirror": ["turnaround", "pmirror"],
}
PAIR = "ota_input_pair"

# kit generator rules (sky130A.tcl ruleset) that fix where a device's terminals land
GATE_TO_DIFFCONT = 0.145
GATE_TO_POLYCONT = {"nfet": 0.275, "pfet": 0.32}
POLYCONT_HALF = 0.165
DIFF_EXTENSION = 0.29
RING_FROM_DEVICE_X = 0.425
RING_FROM_DEVICE_Y = 0.345
RING_HALF = 0.085
WELL_SURROUND = 0.18

# routing
GAP = 0.7
FINGER_GAP = 0.6
PIN_FROM_STRIP_END = 0.2
PIN_OUTSIDE = 0.75
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
VERTICAL_WIDTH = {"m2": 0.2, "m4": 0.3}
JOG = 0.5
CHANNEL_CLEARANCE = 1.5

# filter top
BUS_PITCH = 0.8
BUS_WIDTH = 0.3
CHANNEL_MARGIN = 1.0
GROUP_GAP = 1.0
CELL_GAP = 2.0
JOIN_BASE = 0.0
JOIN_CLEARANCE = 2.0

# unit arrays
UNIT_GAP = 0.5
COLUMN_TRACK_PITCH = 0.9
COLUMN_TRACK_WIDTH = 0.3
TRACK_EDGE = 0.8
STUB_WIDTH = 0.26
DRAIN_STUB_Y = 0.5
DUMMY_STUB_Y = 0.3
ARRAY_PIN_CLEARANCE = 0.8
# the kit's rule LU.2 keeps every n-diffusion within 15 um of a p-tap
TAP_BAND = 26.0
TAP_ROW_SPACE = 1.2


# size table

def read_sizes(path, cells):
    unknown = [cell for cell in cells if cell not in ROWS and cell != "bpf"]
    if unknown:
        raise LayoutError(f"unknown cell {', '.join(unknown)} (known: {', '.join(list(ROWS) + ['bpf'])})")
    if "bpf" in cells:
        cells = [cell for cell in cells if cell != "bpf"] + [cell for cell in TOP_CELLS if cell not in cells]
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"{path}: size table not found")
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not valid TOML ({error})")

    problems = []
    for cell in cells:
        section = table.get(cell)
        if not isinstance(section, dict):
            problems.append(f"[{cell}] is missing")
            continue
        entries = ROWS[cell]["bottom"] + ROWS[cell]["top"]
        groups = {entry[2] for entry in entries if isinstance(entry, tuple)}
        for entry in entries:
            if isinstance(entry, str):
                groups.update(BLOCK_GROUPS[entry])
        for group in sorted(groups):
            entry = section.get(group)
            if not isinstance(entry, dict):
                problems.append(f"{cell}.{group} is missing")
                continue
            for key, name in (("w", "width"), ("l", "length")):
                if key not in entry:
                    problems.append(f"{cell}.{group}.{key}: {name} is missing")
                elif isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                    problems.append(f"{cell}.{group}.{key}: {name} {entry[key]!r} is not a number")
                elif not math.isfinite(entry[key]) or entry[key] <= 0:
                    problems.append(f"{cell}.{group}.{key}: {name} {entry[key]!r} is not positive")
        if cell == "ota" and isinstance(section.get("input"), dict):
            fingers = section["input"].get("fingers")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                problems.append(f"ota.input.fingers: {fingers!r} is not a positive whole number")
    if problems:
        raise LayoutError(f"{path}: " + "; ".join(problems))
    found = {cell: table[cell] for cell in cells}
    if "bpf" in table:
        found["bpf"] = table["bpf"]
    return found


# device geometry, in the device cell's own coordinates (origin at the gate centre)

class Device:
    def __init__(self, cell, kind, w, l, guard):
        self.kind = kind
        self.w = snap(w)
        self.l = snap(l)
        self.guard = guard
        self.name = f"{cell}_{kind}_w{token(self.w)}_l{token(self.l)}" + ("" if guard else "_bare")

    @property
    def gate_y(self):
        return self.w / 2 + GATE_TO_POLYCONT[self.kind]

    @property
    def ring_x(self):
        return self.l / 2 + DIFF_EXTENSION + RING_FROM_DEVICE_X

    @property
    def ring_y(self):
        return self.gate_y + POLYCONT_HALF + RING_FROM_DEVICE_Y

    @property
    def half_width(self):
        if self.guard:
            return self.ring_x + RING_HALF + WELL_SURROUND
        return self.l / 2 + DIFF_EXTENSION

    @property
    def half_height(self):
        if self.guard:
            return self.ring_y + RING_HALF + WELL_SURROUND
        return self.gate_y + POLYCONT_HALF

    @property
    def side(self):
        # nfet pins face up to the channel, pfet pins face down
        return 1 if self.kind == "nfet" else -1

    def pins(self):
        strip = max(self.w / 2 - PIN_FROM_STRIP_END, 0.0)
        sd_x = self.l / 2 + GATE_TO_DIFFCONT
        pins = {"d": (-sd_x, strip), "s": (sd_x, strip), "g": (0.0, self.side * self.gate_y)}
        if self.guard:
            # gate and body leave on either side of the ring, clear of the drain and source columns
            pins["g"] = (sd_x + PIN_OUTSIDE, self.side * self.gate_y)
            pins["b"] = (-(sd_x + PIN_OUTSIDE), self.side * self.ring_y)
        return pins

    def tcl(self):
        options = {"w": self.w, "l": self.l, "nf": 1, "m": 1, "guard": 1 if self.guard else 0}
        if self.guard:
            options["viagt" if self.kind == "nfet" else "viagb"] = 100
        pairs = " ".join(f"{key} {value:g}" for key, value in options.items())
        kit = f"sky130::sky130_fd_pr__{self.kind}_01v8"
        lines = [f"load {self.name} -silent", f"{kit}_draw [dict merge [{kit}_defaults] {{{pairs}}}]"]
        if self.guard:
            # met1 stubs out to the gate and body pins
            stub = Script()
            gate_x, gate_y = self.pins()["g"]
            body_x, body_y = self.pins()["b"]
            stub.paint("m1", 0.0, gate_y - 0.115, gate_x + 0.18, gate_y + 0.115)
            stub.paint("m1", body_x - 0.18, body_y - 0.115, -(self.ring_x - 0.3), body_y + 0.115)
            lines += stub.lines
        return lines + [f"save {self.name}"]


# input pair

def pair_sequence(fingers):
    pattern = "ABBA" * (fingers // 2) + ("AB" if fingers % 2 else "")
    return list(pattern)


def input_pair(cell, size, devices, script):
    finger = Device(cell, "nfet", size["w"], size["l"], guard=False)
    devices[finger.name] = finger
    pitch = 2 * finger.half_width + FINGER_GAP
    sequence = ["dummy"] + pair_sequence(size["fingers"]) + ["dummy"]
    nets = {"A": ("DA", "INP"), "B": ("DB", "INN")}

    script.lines.append(f"load {PAIR} -silent")
    pins = []
    row_width = pitch * (len(sequence) - 1)
    for index, side in enumerate(sequence):
        x = index * pitch - row_width / 2
        script.place(finger.name, x, 0.0)
        local = finger.pins()
        if side == "dummy":
            dummy_tie(script, finger, x)
            pins.append(Pin("VSS", x, finger.gate_y, "n"))
            continue
        drain, gate = nets[side]
        # alternate the drain side so both halves see the same mix of orientations
        flip = index % 2 == 0
        drain_x, source_x = (local["s"][0], local["d"][0]) if flip else (local["d"][0], local["s"][0])
        pins.append(Pin(drain, x + drain_x, local["d"][1], "n"))
        pins.append(Pin("TAIL", x + source_x, local["s"][1], "n"))
        pins.append(Pin(gate, x + local["g"][0], local["g"][1], "n"))

    ring_x = row_width / 2 + finger.half_width + RING_FROM_DEVICE_X
    ring_y = finger.half_height + RING_FROM_DEVICE_Y
    pins += guard_ring(script, ring_x, ring_y)
    script.lines.append(f"save {PAIR}")

    half_width = ring_x + RING_HALF + WELL_SURROUND
    half_height = ring_y + RING_HALF + WELL_SURROUND
    return Block(PAIR, half_width, half_height, pins)


def dummy_tie(script, finger, x, y=0.0):
    # gate, drain and source of a dummy joined on met1 and taken to VSS
    reach = finger.l / 2 + GATE_TO_DIFFCONT + 0.115
    script.paint("m1", x - reach, y + finger.w / 2 - 0.3, x + reach, y + finger.gate_y + 0.115)


def guard_ring(script, half_width, half_height, kind="nfet", pin_x=None):
    # the kit's own ring drawing, with mcon and met1 on the top and bottom sides
    script.box(0, 0, 0, 0)
    types = {
        "nfet": "plus_diff_type psd plus_contact_type psc sub_type psub diff_type ndiff",
        "pfet": "plus_diff_type nsd plus_contact_type nsc sub_type nwell diff_type pdiff",
    }[kind]
    script.lines.append(
        "sky130::guard_ring "
        f"{snap(2 * half_width):.3f} {snap(2 * half_height):.3f} "
        f"[dict merge $sky130::ruleset {{{types} viagt 100 viagb 100}}]"
    )
    if pin_x is None:
        pin_x = -half_width + 0.3
    if kind == "pfet":
        return [Pin("VDD", pin_x, -half_height, "p")]
    return [Pin("VSS", pin_x, half_height, "n")]


def mirror_row(name, finger, fingers, script):
    # PMOS fingers side by side in one orientation inside one n-tap ring, so each sees the
    # ring on one side and its partner on the other; the pins face down to the channel
    pitch = 2 * finger.half_width + FINGER_GAP
    row_width = pitch * (len(fingers) - 1)

    script.lines.append(f"load {name} -silent")
    pins = []
    for index, (drain, gate, source) in enumerate(fingers):
        x = index * pitch - row_width / 2
        script.place(finger.name, x, 0.0)
        local = finger.pins()
        pins.append(Pin(drain, x + local["d"][0], local["d"][1], "p"))
        pins.append(Pin(source, x + local["s"][0], local["s"][1], "p"))
        pins.append(Pin(gate, x + local["g"][0], local["g"][1], "p"))

    ring_x = row_width / 2 + finger.half_width + RING_FROM_DEVICE_X
    ring_y = finger.half_height + RING_FROM_DEVICE_Y
    # the ring's pin sits between the first finger's drain and gate columns
    pins += guard_ring(script, ring_x, ring_y, "pfet", pin_x=-row_width / 2 - finger.l / 4)
    half_width = ring_x + RING_HALF + WELL_SURROUND
    half_height = ring_y + RING_HALF + WELL_SURROUND
    script.paint("nwell", -half_width, -half_height, half_width, half_height)
    script.lines.append(f"save {name}")
    return Block(name, half_width, half_height, pins)


def dampbias_mirror(cell, sizes, devices, script):
    if (sizes["turnaround"]["w"], sizes["turnaround"]["l"]) != (sizes["pmirror"]["w"], sizes["pmirror"]["l"]):
        raise LayoutError(f"{cell}: the turnaround and the mirror must be one size to share a row")
    finger = Device(cell, "pfet", sizes["turnaround"]["w"], sizes["turnaround"]["l"], guard=False)
    devices[finger.name] = finger
    fingers = [("IDAC", "IDAC", "VDD"), ("VBN", "IDAC", "VDD")]
    return mirror_row("dampbias_mirror", finger, fingers, script)


# unit arrays

def common_centroid(counts, rows, columns):
    # one group may have an odd count and takes the centre slot; spare slots are dummies (None)
    if rows % 2 == 0 or columns % 2 == 0:
        raise LayoutError(f"array of {rows} x {columns} has no centre slot (both sides must be odd)")
    for group, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"group {group}: unit count {count!r} is not a positive whole number")
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(
            f"odd unit count in {', '.join(odd)}: only one group can take the centre slot"
        )
    total = sum(counts.values())
    if total > rows * columns:
        raise LayoutError(f"{total} units do not fit an array of {rows} x {columns} = {rows * columns} slots")

    grid = [[None] * columns for _ in range(rows)]
    centre = (rows // 2, columns // 2)
    halves = {group: count // 2 for group, count in counts.items()}
    if odd:
        grid[centre[0]][centre[1]] = odd[0]

    # the lower half in serpentine order, each slot paired with its mirror through the centre
    half = []
    for row in range(rows // 2 + 1):
        order = range(columns) if row % 2 == 0 else range(columns - 1, -1, -1)
        for column in order:
            if (row, column) == centre:
                break
            half.append((row, column))
    spare = len(half) - sum(halves.values())
    halves[None] = spare

    placed = {group: 0 for group in halves}
    share = {group: number / len(half) for group, number in halves.items()}
    ranking = sorted(halves, key=lambda group: (-halves[group], str(group)))
    for index, (row, column) in enumerate(half):
        wanted = {group: share[group] * (index + 1) - placed[group] for group in ranking if placed[group] < halves[group]}
        group = max(wanted, key=lambda name: (wanted[name], -ranking.index(name)))
        placed[group] += 1
        grid[row][column] = group
        grid[rows - 1 - row][columns - 1 - column] = group
    return grid


def centroid_offsets(units, centre):
    sums = {}
    for group, x, y in units:
        total = sums.setdefault(group, [0.0, 0.0, 0])
        total[0] += x - centre[0]
        total[1] += y - centre[1]
        total[2] += 1
    return {group: (x / count, y / count) for group, (x, y, count) in sums.items()}


def check_centroids(units, centre, pitch):
    if not units:
        raise LayoutError("placement holds no units")
    offsets = centroid_offsets(units, centre)
    worst = max(offsets, key=lambda group: max(abs(offsets[group][0]) / pitch[0], abs(offsets[group][1]) / pitch[1]))
    dx, dy = offsets[worst]
    if abs(dx) >= pitch[0] - 1e-9 or abs(dy) >= pitch[1] - 1e-9:
        raise LayoutError(
            f"group {worst}: centroid {dx:.3f} um, {dy:.3f} um off the centre, "
            f"one pitch is {pitch[0]:.2f} x {pitch[1]:.2f} um"
        )
    return offsets


def check_symmetry(units, centre):
    places = {(round(x, 2), round(y, 2)): group for group, x, y in units}
    if len(places) != len(units):
        raise LayoutError("two units share one place")
    for group, x, y in units:
        mirror = (round(2 * centre[0] - x, 2), round(2 * centre[1] - y, 2))
        if mirror == (round(x, 2), round(y, 2)):
            continue
        if places.get(mirror) != group:
            other = places.get(mirror)
            raise LayoutError(
                f"group {group}: the unit at {x:.2f} um, {y:.2f} um has "
                f"{'a unit of ' + str(other) if other is not None else 'no unit'} at its mirror place"
            )


def check_placement(units, counts, centre, pitch):
    found = {}
    for group, _, _ in units:
        found[group] = found.get(group, 0) + 1
    if found != counts:
        raise LayoutError(f"placement holds {found}, not the units {counts}")
    offsets = check_centroids(units, centre, pitch)
    check_symmetry(units, centre)
    return offsets


def unit_array(name, unit, grid, nets, script, extra=None):
    # grid[row][column] is a group or None, nets[group] its (drain, gate, source), and extra a
    # (device, nets) placed right of the dummy ring inside the same guard ring
    rows, columns = len(grid) + 2, len(grid[0]) + 2
    pitch_x = 2 * unit.half_width + UNIT_GAP
    pitch_y = 2 * unit.half_height + UNIT_GAP
    width = columns * pitch_x - UNIT_GAP
    if extra is not None:
        width += 2 * extra[0].half_width + UNIT_GAP

    # substrate tap rows split the array into bands, placed symmetrically about the centre
    bands = math.ceil(rows * pitch_y / TAP_BAND)
    cuts = sorted({round(band * rows / bands) for band in range(1, bands)})
    if any(rows - cut not in cuts for cut in cuts):
        raise LayoutError(f"{name}: tap rows after rows {cuts} are not symmetric about the centre")
    heights = [row * pitch_y + sum(TAP_ROW_SPACE for cut in cuts if cut <= row) for row in range(rows)]
    middle = (heights[0] + heights[-1]) / 2
    row_y = [height - middle for height in heights]
    taps_y = [row_y[cut] - (pitch_y + TAP_ROW_SPACE) / 2 for cut in cuts]

    slots = []
    units = []
    for row in range(rows):
        for column in range(columns):
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            group = grid[row - 1][column - 1] if inside else None
            x = -width / 2 + unit.half_width + column * pitch_x
            slots.append((unit, column, x, row_y[row], nets[group] if group is not None else None))
            if group is not None:
                units.append((group, x, row_y[row]))
    if extra is not None:
        device, terminals = extra
        slots.append((device, columns, width / 2 - device.half_width, 0.0, terminals))

    ring_x = width / 2 + RING_FROM_DEVICE_X
    ring_y = max(row_y[-1] + unit.half_height, extra[0].half_height if extra else 0) + RING_FROM_DEVICE_Y
    pin_y = ring_y + RING_HALF + ARRAY_PIN_CLEARANCE

    # one met3 track a net in each column, centred over the gates
    columns_nets = {}
    for device, column, x, y, terminals in slots:
        names = columns_nets.setdefault(column, (device, x, set()))[2]
        names.update(terminals if terminals is not None else ["VSS"])
    tracks = {}
    for column, (device, x, names) in columns_nets.items():
        order = sorted(names)
        room = device.l - 2 * TRACK_EDGE
        if (len(order) - 1) * COLUMN_TRACK_PITCH > room:
            raise LayoutError(f"{name}: {len(order)} tracks do not fit over a gate of {device.l:g} um")
        for index, net in enumerate(order):
            tracks[column, net] = snap(x + (index - (len(order) - 1) / 2) * COLUMN_TRACK_PITCH)

    script.lines.append(f"load {name} -silent")
    ends = {}
    for device, column, x, y, terminals in slots:
        script.place(device.name, x, y)
        sd_x = device.l / 2 + GATE_TO_DIFFCONT
        if terminals is None:
            dummy_tie(script, device, x, y)
            taps = [("VSS", x + sd_x, y + DUMMY_STUB_Y)]
        else:
            drain, gate, source = terminals
            taps = [(drain, x - sd_x, y + DRAIN_STUB_Y), (source, x + sd_x, y - DRAIN_STUB_Y), (gate, None, y + device.gate_y)]
        for net, tap_x, tap_y in taps:
            track_x = tracks[column, net]
            if tap_x is None:
                tap_x = x
            script.net = net
            script.via1(tap_x, tap_y)
            script.paint("m2", min(tap_x, track_x), tap_y - STUB_WIDTH / 2, max(tap_x, track_x), tap_y + STUB_WIDTH / 2)
            script.via2(track_x, tap_y)
            ends[column, net] = min(ends.get((column, net), tap_y), tap_y)

    pins = []
    for (column, net), bottom in sorted(ends.items()):
        x = tracks[column, net]
        script.net = net
        script.paint("m3", x - COLUMN_TRACK_WIDTH / 2, bottom - 0.2, x + COLUMN_TRACK_WIDTH / 2, pin_y + 0.2)
        script.via2(x, pin_y)
        pins.append(Pin(net, x, pin_y, "n", layer="m2"))
    script.net = None
    check_spacing(script.shapes)

    pins += guard_ring(script, ring_x, ring_y)
    # with an extra device the tap rows end at the dummy ring's edge, one gap short of the device
    right = columns * pitch_x - UNIT_GAP - width / 2 if extra is not None else ring_x
    for y in taps_y:
        tap_row(script, -ring_x, right, y)
    script.lines.append(f"save {name}")
    half_height = pin_y + 0.4
    block = Block(name, ring_x + RING_HALF + WELL_SURROUND, half_height, pins)
    first, last = -width / 2 + unit.half_width + pitch_x, -width / 2 + unit.half_width + (columns - 2) * pitch_x
    block.units = units
    block.centre = (snap((first + last) / 2), snap((row_y[1] + row_y[-2]) / 2))
    block.pitch = (pitch_x, pitch_y)
    return block


def tap_row(script, x0, x1, y):
    # drawn as a side of the kit's guard ring and merged with the ring's sides
    half = RING_HALF
    script.paint("li", x0, y - half, x1, y + half)
    script.paint("psc", x0 + 0.3, y - half, x1 - 0.3, y + half)
    script.paint("psd", x0, y - half, x1, y + half)


def dac6_array(cell, sizes, devices, script):
    unit = Device(cell, "nfet", sizes["unit"]["w"], sizes["unit"]["l"], guard=False)
    devices[unit.name] = unit
    grid = common_centroid(DAC6_UNITS, *DAC6_ARRAY)
    nets = {group: (group, "IREF", "VSS") for group in DAC6_UNITS}
    nets["REF"] = ("IREF", "IREF", "VSS")
    block = unit_array("dac6_array", unit, grid, nets, script)
    check_placement(block.units, DAC6_UNITS, block.centre, block.pitch)
    return block


def dacq4_array(cell, sizes, devices, script):
    unit = Device(cell, "nfet", sizes["sixteenth"]["w"], sizes["sixteenth"]["l"], guard=False)
    fixed = Device(cell, "nfet", sizes["fixed"]["w"], sizes["fixed"]["l"], guard=False)
    devices[unit.name] = unit
    devices[fixed.name] = fixed

    # each bit's pairs placed as vertical dominoes, the lower unit on VSS
    pairs = common_centroid(DACQ4_PAIRS, *DACQ4_ARRAY)
    grid = []
    for line in pairs:
        grid.append([None if group is None else ("lower", group) for group in line])
        grid.append([None if group is None else ("upper", group) for group in line])
    nets = {}
    for group in DACQ4_PAIRS:
        middle = "M" + group[1:]
        nets["lower", group] = (middle, "VBN", "VSS")
        nets["upper", group] = (group, "VBN", middle)
    block = unit_array("dacq4_array", unit, grid, nets, script, extra=(fixed, ("IDAC", "VBN", "VSS")))

    # a bit's centroid counts both units of each pair, and a pair mirrors onto a pair
    branches = [(group, x, y) for (_, group), x, y in block.units]
    counts = {group: 2 * number for group, number in DACQ4_PAIRS.items()}
    check_centroids(branches, block.centre, block.pitch)
    uppers = sorted((x, y, group) for (half, group), x, y in block.units if half == "upper")
    pair_places = []
    for (half, group), x, y in block.units:
        if half == "lower":
            above = min(upper for upper in uppers if upper[0] == x and upper[1] > y)
            pair_places.append((group, x, (y + above[1]) / 2))
    check_symmetry(pair_places, block.centre)
    found = {group: sum(1 for name, _, _ in branches if name == group) for group in counts}
    if found != counts:
        raise LayoutError(f"placement holds {found}, not the units {counts}")
    return block


BLOCKS = {"dac6_array": dac6_array, "dacq4_array": dacq4_array, "dampbias_mirror": dampbias_mirror}


# placement and routing

def device_block(cell, entry, sizes, devices):
    name, kind, group, drain, gate, source = entry
    device = Device(cell, kind, sizes[group]["w"], sizes[group]["l"], guard=True)
    devices[device.name] = device
    nets = {"d": drain, "g": gate, "s": source, "b": "VSS" if kind == "nfet" else "VDD"}
    pins = [Pin(nets[key], x, y, None) for key, (x, y) in device.pins().items()]
    return Block(device.name, device.half_width, device.half_height, pins)


def place_row(blocks, align, y_edge):
    x = 0.0
    for block in blocks:
        block.x = snap(x + block.half_width)
        if align == "top":
            block.y = snap(y_edge - block.half_height)
        else:
            block.y = snap(y_edge + block.half_height)
        x = block.x + block.half_width + GAP
    return x - GAP


def assign_tracks(pins, nets):
    # nets used only by the bottom row take the lowest tracks, top-only nets the highest
    sides = {}
    for pin in pins:
        sides.setdefault(pin.net, set()).add(pin.side)
    rank = {frozenset("n"): 0, frozenset("np"): 1, frozenset("p"): 2}
    order = sorted(nets, key=lambda net: (rank[frozenset(sides.get(net, "np"))], nets.index(net)))
    return {net: index for index, net in enumerate(order)}


def route(script, pins, track_y):
    # bottom-row pins rise on met2 to their track, top-row pins step down to met4 and fall to theirs
    for pin in pins:
        script.net = pin.net
        y = track_y[pin.net]
        half = VERTICAL_WIDTH["m2"] / 2
        if pin.layer == "m1":
            script.via1(pin.x, pin.y)
        if pin.side == "n":
            script.paint("m2", pin.x - half, pin.y, pin.x + half, y)
            script.via2(pin.x, y)
        else:
            script.paint("m2", pin.x - 0.14, pin.y, pin.x + 0.14, pin.y - JOG)
            script.via2(pin.x, pin.y - JOG)
            script.paint("m3", pin.x - 0.21, pin.y - JOG, pin.x + 0.21, pin.y - 2 * JOG)
            script.via3(pin.x, pin.y - 2 * JOG)
            half = VERTICAL_WIDTH["m4"] / 2
            script.paint("m4", pin.x - half, pin.y - 2 * JOG, pin.x + half, y)
            script.via3(pin.x, y)
    script.net = None


def check_spacing(shapes):
    for index, (layer, net, (ax0, ay0, ax1, ay1)) in enumerate(shapes):
        for other_layer, other_net, (bx0, by0, bx1, by1) in shapes[index + 1:]:
            if other_layer != layer or other_net == net:
                continue
            dx = max(bx0 - ax1, ax0 - bx1, 0.0)
            dy = max(by0 - ay1, ay0 - by1, 0.0)
            if math.hypot(dx, dy) < SPACING[layer] - 1e-6:
                raise LayoutError(
                    f"{layer} of {net} and {other_net} come within {math.hypot(dx, dy):.3f} um "
                    f"near x = {ax0:.2f} um, so the rows cannot be routed at these sizes"
                )


class Frame:
    def __init__(self, left, right, bottom, top, ports):
        self.left = left
        self.right = right
        self.bottom = bottom
        self.top = top
        self.ports = ports


def build_cell(cell, sizes):
    return plan_cell(cell, sizes)[0]


def plan_cell(cell, sizes):
    devices = {}
    script = Script()
    block_script = Script()

    rows = {}
    for row, side in (("bottom", "n"), ("top", "p")):
        rows[row] = []
        for entry in ROWS[cell][row]:
            if entry == "input_pair":
                block = input_pair(cell, sizes["input"], devices, block_script)
            elif isinstance(entry, str):
                block = BLOCKS[entry](cell, sizes, devices, block_script)
            else:
                block = device_block(cell, entry, sizes, devices)
            for pin in block.pins:
                pin.side = side
            rows[row].append(block)

    pins = []
    place_row(rows["bottom"], "top", 0.0)
    for block in rows["bottom"]:
        pins += [pin.moved(block.x, block.y) for pin in block.pins]
    nets = PINS[cell] + INNER[cell]
    tracks = assign_tracks(pins + [pin for block in rows["top"] for pin in block.pins], nets)

    channel_bottom = 1.0
    track_y = {net: snap(channel_bottom + TRACK_PITCH * index) for net, index in tracks.items()}
    top_bottom = max(track_y.values()) + CHANNEL_CLEARANCE + 2 * JOG
    top_width = place_row(rows["top"], "bottom", top_bottom)
    for block in rows["top"]:
        pins += [pin.moved(block.x, block.y) for pin in block.pins]

    missing = [net for net in nets if net not in {pin.net for pin in pins}]
    if missing:
        raise LayoutError(f"{cell}: no device reaches {', '.join(missing)}")

    script.lines.append(f"load {cell} -silent")
    for row in rows.values():
        for block in row:
            script.place(block.cell, block.x, block.y)

    # one n-well over a pfet top row, tied to VDD by every device's own ring
    if any(isinstance(entry, tuple) and entry[1] == "pfet" for entry in ROWS[cell]["top"]):
        top = max(block.y + block.half_height for block in rows["top"])
        script.paint("nwell", 0.0, top_bottom, top_width, top)

    route(script, pins, track_y)

    # port tracks run to both edges of the cell, where the level above meets them
    spans = {}
    for net in track_y:
        xs = [pin.x for pin in pins if pin.net == net]
        spans[net] = (min(xs) - 0.5, max(xs) + 0.5)
    bottom_width = max(block.x + block.half_width for block in rows["bottom"])
    edge_left = snap(min([0.0] + [start for start, _ in spans.values()]))
    edge_right = snap(max([bottom_width, top_width] + [end for _, end in spans.values()]))
    for net, y in track_y.items():
        start, end = spans[net]
        if net in PINS[cell]:
            start, end = edge_left, edge_right
        script.net = net
        script.paint("m3", start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
    script.net = None
    check_spacing(script.shapes)

    for net in nets:
        y = track_y[net]
        left = min(pin.x for pin in pins if pin.net == net) - 0.5
        port = PINS[cell].index(net) + 1 if net in PINS[cell] else None
        script.label(net, left, y - TRACK_WIDTH / 2, left + 0.4, y + TRACK_WIDTH / 2, "metal3", port)
    script.lines.append(f"save {cell}")

    lines = []
    for device in devices.values():
        lines += device.tcl()
    bottom = min(block.y - block.half_height for block in rows["bottom"])
    top = max(block.y + block.half_height for block in rows["top"])
    frame = Frame(edge_left, edge_right, snap(bottom), snap(top), {net: track_y[net] for net in PINS[cell]})
    return lines + block_script.lines + script.lines, frame


# filter top

def schematic_module():
    spec = importlib.util.spec_from_file_location("voutrim_sheets", ROOT / "cells" / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plan_top(sizes):
    sheets = schematic_module()
    instances = sheets.bpf_instances(sizes["bpf"])
    ports = {cell: [name for name, _ in pins] for cell, pins in sheets.PINS.items()}
    frames = {cell: plan_cell(cell, sizes[cell])[1] for cell in TOP_CELLS}

    placed = {}
    for name, cell, nets, _, _ in instances:
        if len(nets) != len(ports[cell]) or list(frames[cell].ports) != ports[cell]:
            raise LayoutError(f"bpf: instance {name} of {cell} does not match the cell's ports")
        placed[name] = (cell, dict(zip(ports[cell], nets)))
    columns = {side: [name for name in names if name in placed] for side, names in TOP_COLUMNS.items()}
    if sorted(columns["left"] + columns["right"]) != sorted(placed):
        raise LayoutError(f"bpf: the floorplan places {sorted(columns['left'] + columns['right'])}, the schematic has {sorted(placed)}")

    # bus lines: one group beside each column, joined below the columns where a net is in both
    script = Script()
    groups = {}
    for side, names in columns.items():
        used = []
        for name in names:
            for net in placed[name][1].values():
                if net not in used:
                    used.append(net)
        groups[side] = sorted(used, key=lambda net: (TOP_ORDER.index(net) if net in TOP_ORDER else len(TOP_ORDER), net))
    widest = max(frames[placed[name][0]].right - frames[placed[name][0]].left for name in columns["left"])
    channel_left = widest + CHANNEL_MARGIN
    line_x = {}
    for index, net in enumerate(groups["left"]):
        line_x["left", net] = snap(channel_left + index * BUS_PITCH)
    right_start = channel_left + len(groups["left"]) * BUS_PITCH + GROUP_GAP
    for index, net in enumerate(groups["right"]):
        line_x["right", net] = snap(right_start + index * BUS_PITCH)
    channel_right = right_start + (len(groups["right"]) - 1) * BUS_PITCH + CHANNEL_MARGIN

    capacitors = capacitor_array(sizes["bpf"], script)
    cap_nets = sorted({pin.net for pin in capacitors.pins}, key=TOP_ORDER.index)
    joined = [net for net in TOP_ORDER if (net in groups["left"] and net in groups["right"]) or net in cap_nets]
    join_y = {net: snap(JOIN_BASE + index * BUS_PITCH) for index, net in enumerate(joined)}
    column_base = (max(join_y.values()) if join_y else JOIN_BASE) + JOIN_CLEARANCE

    # columns stacked upward from the joins, left cells against the channel's left side
    origins = {}
    for side, names in columns.items():
        y = column_base
        for name in names:
            frame = frames[placed[name][0]]
            x = channel_left - CHANNEL_MARGIN - frame.right if side == "left" else channel_right - frame.left
            origins[name] = (snap(x), snap(y - frame.bottom))
            y = origins[name][1] + frame.top + CELL_GAP

    capacitors.x = snap((channel_right + max(frames[placed[name][0]].right - frames[placed[name][0]].left for name in columns["right"])) / 2)
    capacitors.y = snap(JOIN_BASE - JOIN_CLEARANCE - capacitors.half_height)

    script.lines.append("load bpf -silent")
    for name, (x, y) in origins.items():
        script.place(placed[name][0], x, y)
        script.lines.append(f"identify {name}")
    script.place(capacitors.cell, capacitors.x, capacitors.y)
    script.lines.append("identify xcap")

    # stubs from each port track to its net's line
    reach = {}
    for side, names in columns.items():
        for name in names:
            cell, nets = placed[name]
            frame = frames[cell]
            x0, y0 = origins[name]
            for port, net in nets.items():
                y = snap(y0 + frame.ports[port])
                x = line_x[side, net]
                edge = x0 + (frame.right if side == "left" else frame.left)
                script.net = net
                script.paint("m3", min(edge, x), y - TRACK_WIDTH / 2, max(edge, x), y + TRACK_WIDTH / 2)
                script.via2(x, y)
                reach.setdefault((side, net), []).append(y)

    # capacitor pins rise on met4 to their joins
    cap_x = {}
    for pin in capacitors.pins:
        x, y = snap(capacitors.x + pin.x), snap(capacitors.y + pin.y)
        script.net = pin.net
        if pin.layer == "m3":
            script.via3(x, y)
        elif pin.layer != "m4":
            raise LayoutError(f"bpf: capacitor pin {pin.net} on {pin.layer}, not on met3 or met4")
        script.paint("m4", x - VERTICAL_WIDTH["m4"] / 2, y, x + VERTICAL_WIDTH["m4"] / 2, join_y[pin.net])
        script.via3(x, join_y[pin.net])
        cap_x.setdefault(pin.net, []).append(x)

    # each port's labelled line runs up to the block's top edge, where the level above meets it
    top_edge = snap(max([origins[name][1] + frames[placed[name][0]].top for name in origins]
                        + [capacitors.y + capacitors.half_height]))
    label_side = {}
    for net in PINS["bpf"] + INNER["bpf"]:
        sides = [side for side in ("left", "right") if (side, net) in line_x]
        if not sides:
            raise LayoutError(f"bpf: no line carries {net}")
        label_side[net] = sides[0]
    for (side, net), ys in reach.items():
        x = line_x[side, net]
        low = join_y.get(net, min(ys))
        high = top_edge if net in PINS["bpf"] and label_side[net] == side else max(ys) + 0.2
        script.net = net
        script.paint("m2", x - BUS_WIDTH / 2, low - 0.2, x + BUS_WIDTH / 2, high)
        if net in join_y:
            script.via2(x, join_y[net])
    for net, y in join_y.items():
        xs = [line_x[side, net] for side in ("left", "right") if (side, net) in line_x] + cap_x.get(net, [])
        if len(xs) < 2:
            raise LayoutError(f"bpf: {net} has nothing to join")
        script.net = net
        script.paint("m3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    script.net = None
    check_spacing(script.shapes)

    # ports labelled at the block's top edge, inner nets at the top stub of their lines
    # IREF is marked an input: the level above drives the current that the block sinks
    kinds = {"VDD": ("inout", "power"), "VSS": ("inout", "ground"),
             "BP": ("output", "signal"), "LP": ("output", "signal")}
    for net in PINS["bpf"]:
        x = line_x[label_side[net], net]
        direction, use = kinds.get(net, ("input", "signal"))
        script.label(net, x - BUS_WIDTH / 2, top_edge - 0.4, x + BUS_WIDTH / 2, top_edge, "metal2",
                     PINS["bpf"].index(net) + 1, direction, use)
    for net in INNER["bpf"]:
        x = line_x[label_side[net], net]
        top = max(reach[label_side[net], net])
        script.label(net, x - BUS_WIDTH / 2, top - 0.2, x + BUS_WIDTH / 2, top + 0.2, "metal2")
    script.lines.append("save bpf")
    return capacitors, script.lines


def tcl_script(cell, body, gds_path):
    header = [
        f"# generated by {SCRIPT} (voutrim.layout) from the size table, do not edit",
        "drc off",
        "snap internal",
        "if {[catch {",
    ]
    footer = [
        f"load {cell}",
        "select top cell",
        "expand",
        f"gds write {{{gds_path}}}",
        "puts \"layout: done\"",
        "} message]} {",
        "    puts \"layout: failed: $message\"",
        "}",
        "quit -noprompt",
    ]
    return "\n".join(header + ["    " + line for line in body] + footer) + "\n"


def run_magic(cell, tcl_path, mag_dir, gds_path, log_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no sky130A.magicrc under {pdk_root}")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl_path)]
    try:
        result = subprocess.run(
            command, cwd=mag_dir, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL
        )
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{cell}: magic did not finish in {TIMEOUT} s")
    log_path.write_text(result.stdout + result.stderr)
    failed = [line for line in result.stdout.splitlines() if line.startswith("layout: failed")]
    if failed or "layout: done" not in result.stdout or not gds_path.is_file():
        reason = failed[0] if failed else f"no GDS written (exit {result.returncode})"
        raise LayoutError(f"{cell}: magic {reason}, see {log_path}")


def generate(cells, sizes_path, output):
    sizes = read_sizes(sizes_path, cells)

    # the top places the other cells, so they are built first in the same folder
    if "bpf" in cells:
        cells = [cell for cell in cells if cell != "bpf"]
        cells += [cell for cell in TOP_CELLS if cell not in cells] + ["bpf"]
        if "bpf" not in sizes:
            raise LayoutError(f"{sizes_path}: [bpf] is missing")
    built = {}
    for cell in cells:
        built[cell] = plan_top(sizes)[1] if cell == "bpf" else build_cell(cell, sizes[cell])

    tcl_dir, mag_dir, gds_dir = output / "layout", output / "mag", output / "gds"
    for folder in (tcl_dir, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)

    for cell, body in built.items():
        # stale cells would be read back in and drawn over
        for stale in list(mag_dir.glob(f"{cell}.mag")) + list(mag_dir.glob(f"{cell}_*.mag")):
            stale.unlink()
        gds_path = gds_dir / f"{cell}.gds"
        gds_path.unlink(missing_ok=True)

        tcl_path = tcl_dir / f"{cell}.tcl"
        tcl_path.write_text(tcl_script(cell, body, gds_path.resolve()))
        run_magic(cell, tcl_path.resolve(), mag_dir, gds_path, tcl_dir / f"{cell}.log")
        print(f"layout: {gds_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voutrim layout", description="write Magic Tcl and build .mag and GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sizes", type=pathlib.Path, default=ROOT / "cells" / "sizes.toml")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
        generate(args.cells, args.sizes, args.output)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
