#!/usr/bin/env python3
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package and benches first, so that a patched copy runs its own code
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

from voutrim import filterbench, spice, thd  # noqa: E402
from bpf_thd import SETTINGS, inputs, record_file, signal, timing, transient  # noqa: E402
from wi_model import BenchError, environment  # noqa: E402

NAME = "bpf_thd_mc"
PREFIX = "thd"
AMPLITUDE = 0.015


CODES = ("f0_code_{tag}", "q_code_{tag}", "no_f0_code_{tag}", "no_q_code_{tag}")


def stand_in(arguments):
    # signoff passes no argument, and only the tests name a deck to run in place of the written one
    if len(arguments) > 1:
        raise BenchError(f"one stand-in deck at most, {len(arguments)} given: {' '.join(arguments)}")
    return pathlib.Path(arguments[0]).read_text() if arguments else None


def after(tag):
    lines = ["", "* sine at the loaded f0 of the kept codes, rounded to 1 Hz", "setplot const"]
    lines += timing(tag)
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    return lines + transient(tag, [tag], PREFIX, AMPLITUDE, True)


def deck(corner, setting):
    """Deck of one filter at one setting: the code search, then one loaded transient at the kept codes."""
    tag = setting[0]
    title = f"{NAME} at {corner['SIGNOFF_CORNER']}, {tag} setting, searched codes"
    text = filterbench.searched_deck(title, [setting], f'"{corner["SIGNOFF_NETLIST"]}"', inputs([setting]),
                                     after(tag))
    lines = text.splitlines()
    if lines.count(filterbench.MODELS) != 1:
        raise BenchError("the searched deck no longer has one model line")

    # the header comes after the deck's default .param vdd, so the corner's supply and the sample's seed win
    lines[lines.index(filterbench.MODELS)] = f'.include "{corner["SIGNOFF_HEADER"]}"'
    return "\n".join(lines) + "\n"


def figures(folder, tag):
    """Kept codes, sine and THD in percent of one setting's run in folder."""
    folder = pathlib.Path(folder)
    log = folder / f"{NAME}_{tag}.out"
    if not log.is_file():
        raise BenchError(f"no ngspice output {log}")
    names = [f"sine_{tag}_hz"] + [template.format(tag=tag) for template in CODES]
    values = spice.printed(log.read_text(), names)

    path = folder / record_file(PREFIX, tag, True)
    time, value = thd.read_record(path, signal(tag))
    try:
        fraction = thd.thd(time, value, values[f"sine_{tag}_hz"])
    except thd.ThdError as error:
        raise thd.ThdError(f"{path}: {error}")

    lines = [f"{PREFIX}_{tag}_pct = {100 * fraction:.5g}"]
    return lines + [f"{name} = {values[name]:g}" for name in names]


def measure(corner, replacement=None):
    folder = pathlib.Path(corner["SIGNOFF_DIR"])
    lines = []
    for setting in SETTINGS:
        tag = setting[0]

        # a record left in the folder must never be read as this run's
        (folder / record_file(PREFIX, tag, True)).unlink(missing_ok=True)
        spice.run(replacement or deck(corner, setting), folder, f"{NAME}_{tag}")
        lines += figures(folder, tag)
    return lines


def main(arguments):
    try:
        corner = environment()
        lines = measure(corner, stand_in(arguments))
    except (BenchError, thd.ThdError, spice.SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            print(f"{NAME}: {line}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
