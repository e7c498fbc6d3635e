import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = "layout/generate.py"
TIMEOUT = 600
GRID = 0.005

PINS = {
    "ota": ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VCN", "VCP"],
    "bias": ["VDD", "VSS", "IDAC", "VBN", "VCN", "VCP"],
}
INNER = {
    "ota": ["TAIL", "DA", "DB", "PC", "NM", "NC"],
    "bias": ["NX"],
}

# (device, type, size group, drain, gate, source), left to right in each row
ROWS = {
    "ota": {
        "nfet": [
            ("MNMIRD", "nfet", "nmirror", "NM", "NM", "VSS"),
            ("MNMIRO", "nfet", "nmirror", "NC", "NM", "VSS"),
            ("MNCAS", "nfet", "ncascode", "OUT", "VCN", "NC"),
            "input_pair",
            ("MTAIL", "nfet", "tail", "TAIL", "VBN", "VSS"),
        ],
        "pfet": [
            ("MPCAS", "pfet", "pcascode", "OUT", "VCP", "PC"),
            ("MPMIRA", "pfet", "pmirror", "PC", "DA", "VDD"),
            ("MLOADA", "pfet", "load", "DA", "DA", "VDD"),
            ("MLOADB", "pfet", "load", "DB", "DB", "VDD"),
            ("MPMIRB", "pfet", "pmirror", "NM", "DB", "VDD"),
        ],
    },
    "bias": {
        "nfet": [
            ("MVCNC", "nfet", "vcn_cascode", "VCN", "VCN", "NX"),
            ("MVCNM", "nfet", "vcn_mirror", "NX", "NX", "VSS"),
            ("MVBN", "nfet", "vbn", "VBN", "VBN", "VSS"),
            ("MVCPS", "nfet", "vcp_sink", "VCP", "VBN", "VSS"),
        ],
        "pfet": [
            ("MVCP", "pfet", "vcp", "VCP", "VCP", "VDD"),
            ("MTURN", "pfet", "turnaround", "IDAC", "IDAC", "VDD"),
            ("MPMIRN", "pfet", "pmirror", "VBN", "IDAC", "VDD"),
            ("MPMIRC", "pfet", "pmirror", "VCN", "IDAC", "VDD"),
        ],
    },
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
SPACING = {"m2": 0.14, "m3": 0.3, "m4": 0.3}
JOG = 0.5
CHANNEL_CLEARANCE = 1.5


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


def token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# size table

def read_sizes(path, cells):
    unknown = [cell for cell in cells if cell not in ROWS]
    if unknown:
        raise LayoutError(f"unknown cell {', '.join(unknown)} (known: {', '.join(ROWS)})")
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
        groups = {entry[2] for entry in ROWS[cell]["nfet"] + ROWS[cell]["pfet"] if isinstance(entry, tuple)}
        if cell == "ota":
            groups.add("input")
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
    return {cell: table[cell] for cell in cells}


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


# magic script

class Script:
    def __init__(self):
        self.lines = []
        self.net = None
        self.shapes = []

    def box(self, x0, y0, x1, y1):
        self.lines.append(f"box values {um(min(x0, x1))} {um(min(y0, y1))} {um(max(x0, x1))} {um(max(y0, y1))}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")
        if self.net is not None and layer in SPACING:
            self.shapes.append((layer, self.net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def centred(self, layer, x, y, width, height):
        self.paint(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.26, 0.26)
        self.centred("m1", x, y, 0.36, 0.26)
        self.centred("m2", x, y, 0.26, 0.36)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.28, 0.28)
        self.centred("m2", x, y, 0.28, 0.38)
        self.centred("m3", x, y, 0.38, 0.33)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.32, 0.32)
        self.centred("m4", x, y, 0.33, 0.33)
        self.centred("m3", x, y, 0.42, 0.32)

    def place(self, cell, x, y):
        self.box(x, y, x, y)
        self.lines.append(f"getcell {cell} child 0 0")

    def label(self, text, x0, y0, x1, y1, layer, port=None):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")


class Pin:
    def __init__(self, net, x, y, side):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.side = side


class Block:
    def __init__(self, cell, half_width, half_height, pins):
        self.cell = cell
        self.half_width = half_width
        self.half_height = half_height
        self.pins = pins
        self.x = 0.0
        self.y = 0.0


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


def dummy_tie(script, finger, x):
    # gate, drain and source of a dummy joined on met1 and taken to VSS
    reach = finger.l / 2 + GATE_TO_DIFFCONT + 0.115
    script.paint("m1", x - reach, finger.w / 2 - 0.3, x + reach, finger.gate_y + 0.115)


def guard_ring(script, half_width, half_height):
    # the kit's own ring drawing, with mcon and met1 on the top and bottom sides
    script.box(0, 0, 0, 0)
    script.lines.append(
        "sky130::guard_ring "
        f"{snap(2 * half_width):.3f} {snap(2 * half_height):.3f} "
        "[dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc "
        "sub_type psub diff_type ndiff viagt 100 viagb 100}]"
    )
    return [Pin("VSS", -half_width + 0.3, half_height, "n")]


# placement and routing

def device_block(cell, entry, sizes, devices):
    name, kind, group, drain, gate, source = entry
    device = Device(cell, kind, sizes[group]["w"], sizes[group]["l"], guard=True)
    devices[device.name] = device
    side = "n" if kind == "nfet" else "p"
    nets = {"d": drain, "g": gate, "s": source, "b": "VSS" if kind == "nfet" else "VDD"}
    pins = [Pin(nets[key], x, y, side) for key, (x, y) in device.pins().items()]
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
    # nets used only by the nfet row take the lowest tracks, pfet-only nets the highest
    sides = {}
    for pin in pins:
        sides.setdefault(pin.net, set()).add(pin.side)
    rank = {frozenset("n"): 0, frozenset("np"): 1, frozenset("p"): 2}
    order = sorted(nets, key=lambda net: (rank[frozenset(sides.get(net, "np"))], nets.index(net)))
    return {net: index for index, net in enumerate(order)}


def route(script, pins, track_y):
    # nfet pins rise on met2 to their track, pfet pins step down to met4 and fall to theirs
    for pin in pins:
        script.net = pin.net
        y = track_y[pin.net]
        half = VERTICAL_WIDTH["m2"] / 2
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


def build_cell(cell, sizes):
    devices = {}
    script = Script()
    pair_script = Script()

    rows = {}
    for kind in ("nfet", "pfet"):
        rows[kind] = []
        for entry in ROWS[cell][kind]:
            if entry == "input_pair":
                rows[kind].append(input_pair(cell, sizes["input"], devices, pair_script))
            else:
                rows[kind].append(device_block(cell, entry, sizes, devices))

    pins = []
    place_row(rows["nfet"], "top", 0.0)
    for block in rows["nfet"]:
        pins += [Pin(p.net, block.x + p.x, block.y + p.y, p.side) for p in block.pins]
    nets = PINS[cell] + INNER[cell]
    tracks = assign_tracks(pins + [pin for block in rows["pfet"] for pin in block.pins], nets)

    channel_bottom = 1.0
    track_y = {net: snap(channel_bottom + TRACK_PITCH * index) for net, index in tracks.items()}
    pfet_bottom = max(track_y.values()) + CHANNEL_CLEARANCE + 2 * JOG
    pfet_width = place_row(rows["pfet"], "bottom", pfet_bottom)
    for block in rows["pfet"]:
        pins += [Pin(p.net, block.x + p.x, block.y + p.y, p.side) for p in block.pins]

    missing = [net for net in nets if net not in {pin.net for pin in pins}]
    if missing:
        raise LayoutError(f"{cell}: no device reaches {', '.join(missing)}")

    script.lines.append(f"load {cell} -silent")
    for row in rows.values():
        for block in row:
            script.place(block.cell, block.x, block.y)

    # one n-well over the whole pfet row, tied to VDD by every device's own ring
    pfet_top = max(block.y + block.half_height for block in rows["pfet"])
    script.paint("nwell", 0.0, pfet_bottom, pfet_width, pfet_top)

    route(script, pins, track_y)
    for net, y in track_y.items():
        xs = [pin.x for pin in pins if pin.net == net]
        script.net = net
        script.paint("m3", min(xs) - 0.5, y - TRACK_WIDTH / 2, max(xs) + 0.5, y + TRACK_WIDTH / 2)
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
    return lines + pair_script.lines + script.lines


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
    built = {cell: build_cell(cell, sizes[cell]) for cell in cells}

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
