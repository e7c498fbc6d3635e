#!/usr/bin/env python3
import importlib
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package and benches first, so that a patched copy runs its own code
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

from voutrim import filterbench, spice  # noqa: E402
from wi_model import BenchError, environment  # noqa: E402

# the deck benches whose search this runs one setting a deck; a deck that probes inner nets needs
# signoff's own renaming of them for the flat extraction, so it stays a deck bench
BENCHES = ("bpf_ac",)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def deck(module, setting, corner):
    """The bench's own deck for one setting, on the corner's header and netlist."""
    lines = module.deck([setting], f'"{corner["SIGNOFF_NETLIST"]}"').splitlines()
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
    lines = []
    for setting in module.SETTINGS:
        output = spice.run(deck(module, setting, corner), corner["SIGNOFF_DIR"], f"{name}_{setting[0]}")
        found = figures(output)
        if not found:
            raise BenchError(f"{name} printed no figure at the {setting[0]} setting")
        lines += found
    return lines


def main(arguments):
    if len(arguments) != 1:
        print(f"searched: give one bench of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        lines = measure(arguments[0], environment())
    except (BenchError, spice.SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"searched: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
