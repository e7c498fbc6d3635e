#!/usr/bin/env python3
import pathlib
import sys

from voutrim.filterbench import NETLIST, headroom, searched_deck

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 target (Hz), Q target
SETTINGS = [("300", "1.08n", 300, 2.0), ("20k", "72.2n", 20000, 2.0)]


def deck(settings=SETTINGS, netlist=NETLIST):
    after = ["", "op"]
    for tag, *_ in settings:
        after += headroom(tag)
    return searched_deck("bpf f0 and Q code search at the ends of the tuning range", settings, netlist,
                         after=after, script="benches/bpf_tune.py")


def main():
    (HERE / "bpf_tune.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
