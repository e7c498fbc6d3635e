#!/usr/bin/env python3
import importlib
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package and benches first, so that a patched copy runs its own code
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

from voutrim import filterbench, spice, thd  # noqa: E402
from wi_model import BenchError, environment  # noqa: E402
from thd import figures as distortion  # noqa: E402

# the deck benches whose search this runs one setting a deck
BENCHES = ("bpf_ac", "bpf_tune", "bpf_thd")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# a probe of a unit's inner net, v(x1k.xd.da), which the flat extraction names v(x1k.xd_da)
INNER = re.compile(r"\bv\((x\w+)\.(x\w+)\.(\w+)\)")


def flat(netlist_text):
    """True for a flat extraction, whose units are no subcircuits of their own."""
    return not re.search(r"(?im)^\.subckt\s+ota\b", netlist_text)


def deck(module, setting, corner, netlist_text=""):
    """The bench's own deck for one setting, on the corner's header and netlist, with the probes of
    inner nets named as the netlist names them."""
    text = module.deck([setting], f'"{corner["SIGNOFF_NETLIST"]}"')
    if flat(netlist_text):
        text = INNER.sub(r"v(\1.\2_\3)", text)
    lines = text.splitlines()
    if lines.count(filterbench.MODELS) != 1:
        raise BenchError(f"the deck of {module.__name__} no longer has one model line")

    # the header comes after the deck's default .param vdd, so the corner's supply wins
    lines[lines.index(filterbench.MODELS)] = f'.include "{corner["SIGNOFF_HEADER"]}"'
    return "\n".join(lines) + "\n"


def figures(output):
    """Every value that a deck printed as a name and a number, in order."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        value = spice.number(match.group(2))
        if value is None:
            raise BenchError(f"ngspice printed {match.group(1)} = {match.group(2)}, which is not a number")
        found.append(f"{match.group(1)} = {match.group(2)}")
    return found


def measure(name, corner):
    if name not in BENCHES:
        raise BenchError(f"{name} is not one of the searched benches {', '.join(BENCHES)}")
    module = importlib.import_module(name)
    netlist_text = pathlib.Path(corner["SIGNOFF_NETLIST"]).read_text()
    folder = pathlib.Path(corner["SIGNOFF_DIR"])
    lines, outputs = [], []
    for setting in module.SETTINGS:
        output = spice.run(deck(module, setting, corner, netlist_text), folder, f"{name}_{setting[0]}")
        found = figures(output)
        if not found:
            raise BenchError(f"{name} printed no figure at the {setting[0]} setting")
        lines += found
        outputs.append(output)

    # a bench whose decks write distortion records has them read once both settings have run
    if hasattr(module, "RECORDS"):
        lines += [f"{figure} = {value:.5g}" for figure, value in distortion(folder, "\n".join(outputs))]
    return lines


def main(arguments):
    if len(arguments) != 1:
        print(f"searched: give one bench of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        lines = measure(arguments[0], environment())
    except (BenchError, spice.SpiceError, thd.ThdError, OSError, UnicodeDecodeError) as error:
        print(f"searched: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
