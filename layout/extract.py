#!/usr/bin/env python3
import argparse
import collections
import pathlib
import re
import sys

from magic_batch import Failure, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
STYLE = "ngspice()"
TOLERANCE = 10
SUPPLIES = ("VDD", "VSS")

# extresist names the pieces of a net NET.t1 at a device terminal and NET.n1 along the wire
PIECE = re.compile(r"(\.|__)[tn]\d+$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    if not path.is_file():
        raise Failure(f"{cell}: {path} is missing, run make netlist")
    for line in joined_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise Failure(f"{cell}: {path} holds no .subckt {cell}")


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise Failure(f"{text} is not a SPICE number")
    prefix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[prefix]


def net(node):
    return PIECE.sub("", node)


# the flattened copy is a scratch cell that is never saved, so build/mag keeps the hierarchy
def resistance_script(cell, scratch, mag_dir):
    return "\n".join([
        "drc off",
        "crashbackups stop",
        "if {[catch {",
        f"    path search +{mag_dir}",
        f"    load {cell} -silent",
        "    select top cell",
        f"    flatten {scratch}",
        f"    load {scratch}",
        "    select top cell",
        "    set ports {}",
        "    for {set index [port first]} {$index >= 0} {set index [port $index next]} {",
        "        lappend ports [port $index name]",
        "    }",
        "    puts \"extract: ports $ports\"",
        "",
        f"    extract style {STYLE}",
        "    extract all",
        "    puts \"extract: [feedback count] warnings\"",
        "    ext2sim labels on",
        "    ext2sim",
        "",
        f"    extresist tolerance {TOLERANCE}",
        *(f"    extresist ignore {supply}" for supply in SUPPLIES),
        "    extresist all",
        "    puts \"extract: done\"",
        "} message]} {",
        "    puts \"extract: failed: $message\"",
        "}",
        "quit -noprompt",
    ]) + "\n"


def netlist_script(scratch, raw_path):
    return "\n".join([
        "if {[catch {",
        "    ext2spice format ngspice",
        "    ext2spice subcircuit top on",
        "    ext2spice extresist on",
        "    ext2spice cthresh 0",
        "    ext2spice rthresh 0",
        f"    ext2spice -o {{{raw_path}}} {scratch}",
        "    puts \"extract: done\"",
        "} message]} {",
        "    puts \"extract: failed: $message\"",
        "}",
        "quit -noprompt",
    ]) + "\n"


def run_magic(cell, tcl_path, work, log_path):
    return run("extract", cell, tcl_path, work, log_path, "stopped before it was done")


# extresist gives each piece of a net its share of the net's coupling capacitors as capacitance to the
# substrate, and ext2spice still writes the coupling capacitors themselves (Magic issue 550), so every
# coupling would count twice; with the pieces zeroed the capacitors are Magic's own, at each net's named node
def zero_pieces(path):
    if not path.is_file():
        raise Failure(f"extresist wrote no {path}")
    original = path.read_text()
    text, count = re.subn(r'(?m)^(rnode "[^"]*" \S+) \S+', r"\1 0", original)
    if not count:
        raise Failure(f"extresist wrote no net pieces in {path}")
    path.with_name(f"{path.name}.magic").write_text(original)
    path.write_text(text)


def flat_name(node):
    """A node in signoff's flat naming, where x1.n becomes x1_n and a piece of net n is n__t3."""
    piece = PIECE.search(node)
    if piece is None:
        return node.replace(".", "_")
    return node[:piece.start()].replace(".", "_") + "__" + node[piece.start():].lstrip("._")


def renamed(line):
    words = line.split()
    if not words or words[0][0] not in "RrCcXx":
        return line
    if words[0][0] in "RrCc":
        nodes = 2
    else:
        # a device's model is its last word without '='
        plain = [index for index, word in enumerate(words) if "=" not in word]
        nodes = plain[-1] - 1
    return " ".join([words[0], *map(flat_name, words[1:1 + nodes]), *words[1 + nodes:]])


def rewrite(raw_path, cell, scratch, ports):
    if not raw_path.is_file():
        raise Failure(f"{cell}: magic wrote no {raw_path}")
    lines = []
    for line in joined_lines(raw_path.read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1:] != [scratch, *ports]:
                raise Failure(f"{cell}: magic wrote '{line}', not the ports {' '.join(ports)}")
            line = " ".join([".subckt", cell, *ports])
        elif words and words[0].lower() == ".ends":
            line = f".ends {cell}"
        else:
            line = renamed(line)
        lines.append(line)

    if f".ends {cell}" not in lines or not any(line.startswith(f".subckt {cell} ") for line in lines):
        raise Failure(f"{cell}: magic wrote no whole .subckt in {raw_path}")
    return "\n".join(lines) + "\n"


def census(text):
    resistors = collections.Counter()
    capacitance = collections.Counter()
    capacitors = 0
    for line in joined_lines(text):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "RrCc":
            continue
        first, second = net(words[1]), net(words[2])
        if words[0][0] in "Rr":
            resistors[first] += 1
            if second != first:
                resistors[second] += 1
            continue
        capacitors += 1
        farads = value(words[3])
        capacitance["total"] += farads
        for name in {first, second}:
            capacitance[name] += farads
    return resistors, capacitors, capacitance


def extract(cell, mag_dir, schematic, output):
    mag = mag_dir / f"{cell}.mag"
    if not mag.is_file():
        raise Failure(f"{cell}: {mag} is missing, run make layout")
    ports = schematic_ports(schematic, cell)

    work = output / "work"
    work.mkdir(parents=True, exist_ok=True)
    scratch = f"{cell}_flat"
    spice_path = output / f"{cell}.spice"
    raw_path = work / f"{scratch}.spice"
    for path in (spice_path, *work.glob(f"{scratch}.*")):
        path.unlink(missing_ok=True)

    # flatten, extract, split the wires
    resistance_tcl = work / f"{cell}.resistance.tcl"
    resistance_tcl.write_text(resistance_script(cell, scratch, mag_dir.resolve()))
    log = run_magic(cell, resistance_tcl.resolve(), work, work / f"{cell}.resistance.log")
    listed = re.search(r"(?m)^extract: ports (.*)$", log)
    flattened = listed[1].split() if listed else []
    if flattened != ports:
        raise Failure(f"{cell}: the flattened cell has the ports {' '.join(flattened) or 'none'}, "
                      f"the schematic {' '.join(ports)}")

    zero_pieces(work / f"{scratch}.res.ext")

    # netlist from the zeroed pieces
    netlist_tcl = work / f"{cell}.netlist.tcl"
    netlist_tcl.write_text(netlist_script(scratch, raw_path.resolve()))
    run_magic(cell, netlist_tcl.resolve(), work, work / f"{cell}.netlist.log")

    text = rewrite(raw_path, cell, scratch, ports)
    resistors, capacitors, capacitance = census(text)

    # supplies whole, ports split
    supplied = [f"{supply} ({resistors[supply]})" for supply in SUPPLIES if resistors[supply]]
    if supplied:
        raise Failure(f"{cell}: extresist left resistors on {', '.join(supplied)}")
    bare = [port for port in ports if port not in SUPPLIES and not resistors[port]]
    if bare:
        raise Failure(f"{cell}: no resistance on the ports {' '.join(bare)}")

    spice_path.write_text(text)
    return spice_path, resistors, capacitors, capacitance


def compare(cell, capacitance, against, nets):
    if not against.is_file():
        raise Failure(f"{cell}: {against} is missing, run signoff extract")
    _, _, theirs = census(against.read_text())
    short = []
    for name in ["total", *nets]:
        share = capacitance[name] / theirs[name] if theirs[name] else float("inf")
        print(f"extract: {name} {capacitance[name] * 1e15:.1f} fF against {theirs[name] * 1e15:.1f} fF ({share:.0%})")
        if share < 0.5:
            short.append(name)
    if short:
        raise Failure(f"{cell}: under half of {against}'s capacitance on {' '.join(short)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract a cell flat with wire resistance on every net but the supplies")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--mag", type=pathlib.Path, default=ROOT / "build" / "mag")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "netlist" / "{cell}.spice"))
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "extracted_own")
    parser.add_argument("--against", help="a capacitance-only extraction to compare with, such as build/extracted/{cell}.spice")
    parser.add_argument("--nets", default="BP LP VSS", help="nets whose capacitance --against compares")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            schematic = pathlib.Path(args.schematic.format(cell=cell))
            path, resistors, capacitors, capacitance = extract(cell, args.mag, schematic, args.output)
            print(f"extract: {path}: {sum(resistors.values())} resistors on {len(resistors)} nets, "
                  f"{capacitors} capacitors, {capacitance['total'] * 1e12:.3f} pF")
            print("extract: resistors " + " ".join(f"{name}={count}" for name, count in resistors.most_common()))
            if args.against:
                compare(cell, capacitance, pathlib.Path(args.against.format(cell=cell)), args.nets.split())
    except Failure as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
