#!/usr/bin/env python3
import pathlib
import sys

from voutrim.filterbench import NETLIST, searched_deck

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 target (Hz), Q target
SETTINGS = [("1k", "3.61n", 1000, 2.0), ("8k", "28.9n", 8000, 2.0)]


def deck(settings=SETTINGS, netlist=NETLIST, probes=False):
    # a fault runs this deck on the extracted filter, where only the top cell's nets can be probed,
    # so the headroom prints are in bpf_thd; probes=False is still accepted from the search tests
    if probes:
        raise ValueError("bpf_ac prints no headroom, bpf_thd does")
    return searched_deck("bpf f0 and Q code search, loaded and unloaded", settings, netlist,
                         script="benches/bpf_ac.py")


def main():
    (HERE / "bpf_ac.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
