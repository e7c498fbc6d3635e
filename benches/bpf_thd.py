#!/usr/bin/env python3
import pathlib
import sys

from voutrim.filterbench import NETLIST, headroom, load_lines, searched_deck

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 target (Hz), Q target
SETTINGS = [("1k", "3.61n", 1000, 2.0), ("8k", "28.9n", 8000, 2.0)]

# figure prefix, peak input (V), loaded
RECORDS = [("thd", 0.015, True), ("thd", 0.015, False), ("thd75", 0.075, True)]

# 5 periods are 7.8 envelope time constants 2Q/(2 pi f0) at Q = 2, whatever f0, and 64 points a period
# are twice thd.py's floor; the short record keeps the mismatch samples inside CI's budget
SETTLE_PERIODS = 5
RECORD_PERIODS = 4
POINTS_PER_PERIOD = 64


def record_file(prefix, tag, loaded):
    return f"{prefix}_{tag}_{'loaded' if loaded else 'unloaded'}.dat"


def signal(tag):
    return f"record_{tag}"


def inputs(settings=SETTINGS):
    return {tag: (f"vin_{tag} VIN_{tag.upper()} VCM dc 0 ac 1 sin(0 0 {f0:g})", f"VIN_{tag.upper()}", f"v(vin_{tag})")
            for tag, _, f0, _ in settings}


def timing(tag, settle=SETTLE_PERIODS, record=RECORD_PERIODS, points=POINTS_PER_PERIOD):
    # $& substitutes six significant digits, so the sine is rounded to 1 Hz to reach the source whole
    return [
        f"let sine_{tag}_hz = floor(s_{tag}_fl + 0.5)",
        f"let step_{tag} = 1/(sine_{tag}_hz*{points})",
        f"let start_{tag} = {settle}/sine_{tag}_hz",
        f"let stop_{tag} = {settle + record}/sine_{tag}_hz",
        f"print sine_{tag}_hz",
    ]


def transient(tag, tags, prefix, amplitude, loaded):
    lines = ["", f"* {tag} setting, {1000 * amplitude:g} mV peak, {'loaded' if loaded else 'unloaded'}"]
    for other in tags:
        lines.append(f"alter @vin_{other}[sin] = [ 0 {amplitude if other == tag else 0:g} $&sine_{other}_hz ]")
        lines += load_lines(other, loaded)
    lines += [
        f"tran $&step_{tag} $&stop_{tag} $&start_{tag} $&step_{tag}",
        f"linearize v(bp_{tag}) v(vcm)",
        f"let {signal(tag)} = v(bp_{tag}) - v(vcm)",
        f"wrdata {record_file(prefix, tag, loaded)} {signal(tag)}",
        "destroy all",
    ]
    return lines


def after(settings=SETTINGS):
    tags = [tag for tag, *_ in settings]

    # headroom at the kept codes, loaded, ahead of the transients
    lines = ["", "op"]
    for tag in tags:
        lines += headroom(tag)

    # the search has destroyed the loaded plot, so the loaded f0 is taken from its copy in the
    # constants plot, and the timing goes there too to outlast every transient's destroy
    lines += ["", "* sine at the loaded f0 of the kept codes, rounded to 1 Hz", "setplot const"]
    for tag in tags:
        lines += timing(tag)
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]

    # one transient per record, with the other filter's input at rest
    for tag in tags:
        for prefix, amplitude, loaded in RECORDS:
            lines += transient(tag, tags, prefix, amplitude, loaded)

    lines.append("")
    for tag in tags:
        lines += load_lines(tag, True)
    return lines


def deck(settings=SETTINGS, netlist=NETLIST):
    return searched_deck("bpf harmonic distortion at f0 after the code search", settings, netlist,
                         inputs(settings), after(settings), script="benches/bpf_thd.py")


def main():
    (HERE / "bpf_thd.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
