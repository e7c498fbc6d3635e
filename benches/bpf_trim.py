#!/usr/bin/env python3
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package first, so that a patched copy runs its own code
sys.path.insert(0, str(ROOT / "src"))

from voutrim import filterbench, spice, trim  # noqa: E402
from wi_model import BenchError, environment  # noqa: E402

# tag, IREF, f0 target (Hz)
SETTINGS = [("1k", "3.61n", 1000), ("8k", "28.9n", 8000)]
FIGURES = ("f0_{tag}_hz", "q_{tag}", "gain_{tag}_db", "no_code_{tag}")
CODES = ROOT / "trim" / "codes.csv"


def codes_path(arguments):
    # signoff passes no argument, and only the tests name a stand-in file
    if len(arguments) > 1:
        raise BenchError(f"one codes file at most, {len(arguments)} given: {' '.join(arguments)}")
    return pathlib.Path(arguments[0]) if arguments else CODES


def deck(corner, codes):
    settings = []
    for tag, iref, f0 in SETTINGS:
        row = trim.stored(codes, corner["SIGNOFF_CORNER"], tag)
        settings.append((tag, iref, f0, row["f0_code"], row["q_code"]))
    text = filterbench.coded_deck(f"bpf_trim at {corner['SIGNOFF_CORNER']} with the stored codes", settings,
                                  f'"{corner["SIGNOFF_NETLIST"]}"')
    lines = text.splitlines()
    if lines.count(filterbench.MODELS) != 1:
        raise BenchError("the coded deck no longer has one model line")

    # the header comes after the deck's default .param vdd, so the corner's supply wins
    lines[lines.index(filterbench.MODELS)] = f'.include "{corner["SIGNOFF_HEADER"]}"'
    return "\n".join(lines) + "\n", settings


def readings(output, name):
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(values) != 2:
        raise BenchError(f"{name} was printed {len(values)} times, a loaded and an unloaded reading are needed")
    numbers = [spice.number(value) for value in values]
    if None in numbers:
        raise BenchError(f"{name} is not a number: {values}")
    return numbers


def measure(corner, path):
    codes, _ = trim.read_codes(path)
    text, settings = deck(corner, codes)
    output = spice.run(text, corner["SIGNOFF_DIR"], "bpf_trim")

    lines = []
    for tag, _, _, f0_code, q_code in settings:
        lines += [f"stored_f0_code_{tag} = {f0_code}", f"stored_q_code_{tag} = {q_code}"]
        for template in FIGURES:
            name = template.format(tag=tag)
            lines += [f"{name} = {value:.6g}" for value in readings(output, name)]
    return lines


def main(arguments):
    try:
        corner = environment()
        lines = measure(corner, codes_path(arguments))
    except (BenchError, trim.TrimError, spice.SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"bpf_trim: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            print(f"bpf_trim: {line}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
