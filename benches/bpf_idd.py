#!/usr/bin/env python3
import pathlib
import sys

from voutrim.filterbench import searched_deck

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 target (Hz), Q target
SETTINGS = [("2k", "7.22n", 2000, 2.0)]

# supply current at the kept codes, IREF included since its source hangs from VDD
AFTER = [
    "",
    "op",
    "let idd_2k_ua = -i(vdd) * 1e6",
    "let iref_setting_2k_na = @iref_2k[dc] * 1e9",
    "print idd_2k_ua iref_setting_2k_na",
]


def deck():
    return searched_deck("bpf supply current at the searched 2 kHz codes", SETTINGS, after=AFTER,
                         script="benches/bpf_idd.py")


def main():
    (HERE / "bpf_idd.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
