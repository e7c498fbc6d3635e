#!/usr/bin/env python3
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package and benches first, so that a patched copy runs its own code
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

import numpy as np  # noqa: E402

from voutrim import filterbench, model, spice  # noqa: E402
from wi_model import SWEEP_SPAN, SWEEP_STEP, BenchError, Device, environment, finger_size, table  # noqa: E402

CELL = "bpf"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# ngspice prints seven figures, so 1 uV is the finest step it shows at 1.5 V
SUPPLY_TOLERANCE = 1e-6

# tag, IREF (A), f0 target (Hz), Q target
SETTINGS = [("1k", 3.61e-9, 1000, 2.0), ("8k", 28.9e-9, 8000, 2.0)]

# integrator nodes and the units that drive each: B onto C2 on LP, C back onto C1 on BP
NODES = {"bp": "C1", "lp": "C2"}
LOOP = {"lp": ("xb1", "xb2"), "bp": ("xc1", "xc2", "xc3", "xc4")}

# n is taken from a finger of xb1, whose INP is BP
SWEPT = ("xb1", "bp")

# the loop's twin units by the gate of their tail and the input that only they take
BIASES = ("vbn", "vbnd")
UNITS = {"b": ("vbn", "bp"), "c": ("vbn", "lp")}
TWINS = {"b": ("xb1", "xb2"), "c": ("xc1", "xc2", "xc3", "xc4")}


def parameters(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key] = value
    return found


def net(node):
    """The net of a node path in the naming of a flat extraction, where xb1.tail becomes xb1_tail
    and the pieces NET__* of an RC extraction are NET."""
    return node.replace(".", "_").partition("__")[0]


def capacitors(text, cell=CELL):
    """MIM units of the cell by integrator node, each as (w, l, m) with w and l in um."""
    found = {node: [] for node in NODES}
    for line in spice.subcircuit(text, cell):
        words = line.split()
        if CAPACITOR not in words:
            continue
        place = words.index(CAPACITOR)
        nodes, sizes = [net(word) for word in words[1:place]], parameters(words[place + 1:])

        # dummy units have both plates on VSS
        if nodes == ["vss", "vss"]:
            continue
        if len(nodes) != 2 or "vss" not in nodes:
            raise BenchError(f"{words[0]} lies between {' and '.join(nodes)}, not from a node to VSS")
        node = nodes[0] if nodes[1] == "vss" else nodes[1]
        if node not in found:
            raise BenchError(f"{words[0]} is on {node}, not on {' or '.join(name.upper() for name in NODES)}")
        size = [spice.number(sizes.get(key, default)) for key, default in (("w", ""), ("l", ""), ("m", "1"))]
        if None in size or min(size) <= 0:
            raise BenchError(f"{words[0]} has no plain positive w, l and m: {' '.join(words[place + 1:])}")
        found[node].append(tuple(size))
    missing = [f"{NODES[node]} ({node.upper()})" for node, units in found.items() if not units]
    if missing:
        raise BenchError(f"{cell} has no {CAPACITOR} for {' or '.join(missing)}")
    return found


class Placed(Device):
    """A MOS device of the filter, with its nets as node paths from the filter instance."""

    def __init__(self, name, nets, model_name, sizes, within):
        super().__init__(name, nets, model_name, sizes)
        self.within = within

    def probe(self, top):
        return self.path(f"{top}.{self.within}" if self.within else top)

    @property
    def count(self):
        return self.sizes.get("m", 1) * self.sizes.get("mult", 1)


def definitions(text):
    """Ports of every subcircuit in the netlist, by name."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0] == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def placed_devices(text, cell=CELL):
    """MOS devices of the cell and of every subcircuit below it that the netlist holds."""
    ports = definitions(text)
    found = []

    def walk(name, within, nodes):
        for line in spice.subcircuit(text, name):
            words = line.split()
            if not words[0].startswith(("x", "m")):
                continue
            head = []
            for word in words[1:]:
                if "=" in word:
                    break
                head.append(word)
            if len(head) < 2:
                continue
            terminals = [nodes.get(net, f"{within}.{net}" if within else net) for net in head[:-1]]
            target = head[-1]
            if target in ports:
                if len(terminals) != len(ports[target]):
                    raise BenchError(f"{words[0]} gives {len(terminals)} nets to {target}, "
                                     f"which has {len(ports[target])} ports")
                path = f"{within}.{words[0]}" if within else words[0]
                walk(target, path, dict(zip(ports[target], terminals)))
            elif len(terminals) == 4:
                sizes = {key: spice.number(value) for key, value in parameters(words[len(head) + 1:]).items()}
                sizes = {key: value for key, value in sizes.items() if value is not None}
                found.append(Placed(words[0], terminals, target, sizes, within))

    walk(cell, "", {})
    return found


def find_units(text, cell=CELL):
    """Input fingers of the swept unit with their tail and drain nodes, and the tail devices of
    every loop unit, found by their nets in a hierarchical or a flat netlist."""
    found = [device for device in placed_devices(text, cell) if device.kind == "nfet"]

    # a tail joins a unit's TAIL to VSS under VBN or VBND; the fingers on that TAIL name the unit
    tails = {}
    for device in found:
        ends = {net(device.drain), net(device.source)}
        if "vss" in ends and len(ends) == 2 and net(device.gate) in BIASES:
            tails.setdefault(next(iter(ends - {"vss"})), []).append(device)
    members = {tail: [] for tail in tails}
    for device in found:
        ends = [net(device.drain), net(device.source)]
        for tail in tails:
            # a finger shorted on its own tail is a dummy and carries no current
            if tail in ends and ends[0] != ends[1] and device not in tails[tail]:
                members[tail].append(device)

    # a tail still named after its instance keeps that name; LVS cannot name the inner nets of
    # twin units in an extraction, so an unnamed tail is told by its fingers' gates and takes a
    # twin's name in the order of the nets, which no figure can tell apart
    named = {}
    for kind, names in TWINS.items():
        want_bias, want_gate = UNITS[kind]
        for name in names:
            if f"{name}_tail" in tails:
                named[name] = f"{name}_tail"
        unnamed = sorted(tail for tail in tails if not tail.endswith("_tail")
                         and {net(device.gate) for device in tails[tail]} == {want_bias}
                         and want_gate in {net(device.gate) for device in members[tail]})
        for name in names:
            if name not in named:
                if not unnamed:
                    raise BenchError(f"{cell}: no tail device of {name} (nfet from {name}_tail to vss, "
                                     f"or an unnamed tail under {want_bias} with fingers on {want_gate})")
                named[name] = unnamed.pop(0)

    unit, gate = SWEPT
    tail = named[unit]
    fingers = [device for device in members[tail] if net(device.gate) == gate]
    if not fingers:
        raise BenchError(f"{cell}: no input finger of {unit} (nfet, gate {gate}, drain or source on its tail)")
    drains = sorted({net(device.source if net(device.drain) == tail else device.drain) for device in fingers})
    if len(drains) != 1:
        raise BenchError(f"the input fingers of {unit} end on {' and '.join(drains)}, one drain net is needed")

    # the swept finger's own terminals, which an RC extraction keeps apart from the rest of the net
    first = fingers[0]
    ends = (first.drain, first.source) if net(first.drain) == tail else (first.source, first.drain)
    return fingers, ends, {name: tails[named[name]] for units in LOOP.values() for name in units}


def tail_current(devices, top):
    # ngspice gives the current of a device extracted with drain and source swapped as positive, so the
    # magnitudes are summed to stay right should a model report it otherwise
    return " + ".join(f"abs(@{device.probe(top)}[id])" for device in devices)


def drawn_sizes(found):
    return sorted({(w, l) for units in found.values() for w, l, _ in units})


def node_capacitance(found, unit):
    """Capacitance of each node from the kit's value for one unit of each drawn size."""
    return {node: sum(m * unit[(w, l)] for w, l, m in units) for node, units in found.items()}


def readout(sizes):
    """Names the deck prints at the operating point of the kept codes."""
    names = ["vdd_supply"] + [f"c_unit_{index}" for index in range(len(sizes))]
    for tag, *_ in SETTINGS:
        names += [f"vsb_{tag}", f"vgs_{tag}", f"vds_{tag}", f"finger_gm_{tag}"]
        names += [f"tail_{instance}_{tag}" for units in LOOP.values() for instance in units]
    return names


def finger_circuit(biases, width, length):
    """One finger of the swept unit at each setting, as in wi_model, at the unit's own source-bulk,
    gate and drain voltages."""
    circuit = ["* one finger of the swept unit at each setting, as in wi_model", "vsweep SWEEP VSS 0"]
    for tag, *_ in SETTINGS:
        source, gate, drain = (biases[f"{name}_{tag}"] for name in ("vsb", "vgs", "vds"))
        circuit += [
            f"vsource_{tag} FS_{tag} VSS {source:.9g}",
            f"vdrain_{tag} FD_{tag} FS_{tag} {drain:.9g}",
            f"egate_{tag} FGS_{tag} FS_{tag} SWEEP VSS 1",
            f"vgate_{tag} FG_{tag} FGS_{tag} {gate:.9g}",
            f"xfinger_{tag} FD_{tag} FG_{tag} FS_{tag} VSS sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1",
        ]
    return circuit


def deck(corner, sizes, tails, finger, ends):
    """The code search at both settings, then the operating point of the kept codes, unloaded."""
    # both plates on VSS, so the units load nothing and read the corner's own capacitance
    circuit = ["* one capacitor unit of each drawn size"]
    for index, (w, l) in enumerate(sizes):
        circuit.append(f"xunit_{index} VSS VSS {CAPACITOR} w={w:g} l={l:g}")

    # the model has no load, so the operating point is taken unloaded as well
    after = ["", "* operating point at the kept codes, unloaded"]
    for tag, _, f0, q in SETTINGS:
        after += [f"alter {device} = {unloaded}" for device, _, unloaded in filterbench.searched(tag, f0, q).loads]
    after += ["op", "let vdd_supply = v(vdd)"]
    for index in range(len(sizes)):
        after.append(f"let c_unit_{index} = @c.xunit_{index}.c1[capacitance]")

    gate = SWEPT[1]
    source, drain = ends
    for tag, *_ in SETTINGS:
        top = f"x{tag}"
        after += [
            f"let vsb_{tag} = v({top}.{source})",
            f"let vgs_{tag} = v({gate}_{tag}) - v({top}.{source})",
            f"let vds_{tag} = v({top}.{drain}) - v({top}.{source})",
            f"let finger_gm_{tag} = @{finger.probe(top)}[gm]",
        ]
        for units in LOOP.values():
            for instance in units:
                after.append(f"let tail_{instance}_{tag} = {tail_current(tails[instance], top)}")
    names = readout(sizes)
    after += ["print " + " ".join(names[index:index + 6]) for index in range(0, len(names), 6)]

    text = filterbench.searched_deck(f"bpf_model at {corner['SIGNOFF_CORNER']}", SETTINGS,
                                     f'"{corner["SIGNOFF_NETLIST"]}"', after=after)
    lines = text.splitlines()
    if lines.count(filterbench.MODELS) != 1 or lines.count(".control") != 1:
        raise BenchError("the searched deck no longer has one model line and one control section")

    # the header comes after the deck's default .param vdd, so the corner's supply wins
    lines[lines.index(filterbench.MODELS)] = f'.include "{corner["SIGNOFF_HEADER"]}"'
    place = lines.index(".control")
    lines[place:place] = circuit + [""]
    return "\n".join(lines) + "\n"


def finger_deck(corner, biases, width, length):
    """The finger sweep on its own, since each point of a sweep in the filter's deck would solve
    both filters again, with gmin stepping, for a device that does not touch them."""
    lines = [
        f"bpf_model finger sweep at {corner['SIGNOFF_CORNER']}",
        f'.include "{corner["SIGNOFF_HEADER"]}"',
        "vss VSS 0 0",
        *finger_circuit(biases, width, length),
        ".control",
        "set wr_singlescale",
        f"dc vsweep {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}",
        "wrdata sweep.txt " + " ".join(f"i(vdrain_{tag})" for tag, *_ in SETTINGS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readings(output, name):
    """Every value printed under one name, in order."""
    values = []
    for line in output.splitlines():
        match = spice.ASSIGNED.match(line)
        if match and match.group(1).lower() == name:
            value = spice.number(match.group(2))
            if value is None:
                raise BenchError(f"ngspice printed {name} = {match.group(2)}, which is not a number")
            values.append(value)
    return values


def simulated_f0(output, tag):
    # the search prints the kept codes loaded and then unloaded
    values = readings(output, f"f0_{tag}_hz")
    if len(values) != 2:
        raise BenchError(f"f0_{tag}_hz was printed {len(values)} times, a loaded and an unloaded reading are needed")
    return values[1]


def check_fingers(fingers, width, length, count):
    drawn, odd = [], False
    for finger in fingers:
        size = "/".join(f"{finger.sizes[key]:g}" if key in finger.sizes else "?" for key in ("w", "l"))
        repeat = finger.count
        if (finger.sizes.get("w"), finger.sizes.get("l")) != (width, length):
            odd = True
        if finger.sizes.get("nf", 1) != 1:
            size, odd = f"{size} nf={finger.sizes['nf']:g}", True
        if repeat != int(repeat) or repeat < 1:
            size, odd, repeat = f"{size} m={repeat:g}", True, 1
        drawn += [size] * int(repeat)
    if odd or len(drawn) != count:
        unit, gate = SWEPT
        raise BenchError(f"the {gate.upper()} fingers of {unit} are {', '.join(drawn)}, "
                         f"not {count} of {width:g}/{length:g} as in cells/sizes.toml")


def measure(corner):
    folder = pathlib.Path(corner["SIGNOFF_DIR"])
    netlist_text = pathlib.Path(corner["SIGNOFF_NETLIST"]).read_text()
    found = capacitors(netlist_text)
    fingers, ends, tails = find_units(netlist_text)
    width, length, count = finger_size()
    check_fingers(fingers, width, length, count)

    text = deck(corner, drawn_sizes(found), tails, fingers[0], ends)
    output = spice.run(text, folder, "bpf_model")
    biases = spice.printed(output, [f"{name}_{tag}" for tag, *_ in SETTINGS for name in ("vsb", "vgs", "vds")])

    # a sweep left in the folder must never be read as this run's
    (folder / "sweep.txt").unlink(missing_ok=True)
    spice.run(finger_deck(corner, biases, width, length), folder, "bpf_model_finger")
    sweep = table(folder / "sweep.txt", 1 + len(SETTINGS))
    return evaluate(corner, output, sweep, found, (width, length, count))


def evaluate(corner, output, sweep, found, finger):
    """Figures from the printed output and the finger sweep of one run."""
    width, length, count = finger
    sizes = drawn_sizes(found)
    codes = [f"{kind}_code_{tag}" for tag, *_ in SETTINGS for kind in ("f0", "q")]
    values = spice.printed(output, readout(sizes) + codes)
    if abs(values["vdd_supply"] - corner["SIGNOFF_VDD"]) > SUPPLY_TOLERANCE:
        raise BenchError(f"the deck ran at {values['vdd_supply']:.7g} V, "
                         f"not at the corner's {corner['SIGNOFF_VDD']:.7g} V")

    unit = {size: values[f"c_unit_{index}"] for index, size in enumerate(sizes)}
    capacitance = node_capacitance(found, unit)
    c_loop = math.sqrt(capacitance["bp"] * capacitance["lp"])

    vt = model.thermal_voltage(corner["SIGNOFF_TEMP"])
    figures = {f"{NODES[node].lower()}_pf": value * 1e12 for node, value in capacitance.items()}
    if len(sizes) == 1:
        figures["c_unit_pf"] = unit[sizes[0]] * 1e12
    for index, (tag, iref, *_) in enumerate(SETTINGS):
        tails = {instance: abs(values[f"tail_{instance}_{tag}"]) for units in LOOP.values() for instance in units}

        # n of one finger at its own current, VDS and VSB
        vgs = values[f"vgs_{tag}"] + sweep[:, 0]
        current = np.abs(sweep[:, 1 + index])
        n = model.slope_factor(vgs, current, vt, at_current=tails[SWEPT[0]] / (2 * count))

        # (9) for each unit and the units of an integrator in parallel, then
        # f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) of the loop
        gm = {node: sum(model.unit_transconductance(tails[instance], n, vt) for instance in units)
              for node, units in LOOP.items()}
        gm_loop = math.sqrt(gm["bp"] * gm["lp"])
        predicted = gm_loop / (2 * math.pi * c_loop)
        simulated = simulated_f0(output, tag)
        code = values[f"f0_code_{tag}"]

        figures.update({
            f"f0_error_{tag}_pct": model.error_pct(predicted, simulated),
            f"f0_predicted_{tag}_hz": predicted,
            f"f0_simulated_{tag}_hz": simulated,
            f"f0_code_{tag}": code,
            f"q_code_{tag}": values[f"q_code_{tag}"],
            f"n_{tag}": n,
            f"itail_{tag}_na": sum(tails.values()) / len(tails) * 1e9,
            f"idac_nominal_{tag}_na": iref * code / 32 * 1e9,
            f"gm_b_{tag}_ns": gm["lp"] * 1e9,
            f"gm_c_{tag}_ns": gm["bp"] * 1e9,
            f"gm_loop_{tag}_ns": gm_loop * 1e9,
            f"gm_finger_{tag}_ns": abs(values[f"finger_gm_{tag}"]) * 1e9,
            f"vsb_{tag}_mv": values[f"vsb_{tag}"] * 1e3,
            f"vds_finger_{tag}_mv": values[f"vds_{tag}"] * 1e3,
        })
    return figures


def main():
    try:
        corner = environment()
        figures = measure(corner)
    except (BenchError, model.ModelError, spice.SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"bpf_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"bpf_model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
