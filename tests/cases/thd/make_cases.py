#!/usr/bin/env python3
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCY = 1000.0
AMPLITUDE = 0.015
OFFSET = 1e-3
NAME = "record_1k"


def split(percent):
    # between the second and third harmonic, so that the root sum of squares is the given THD
    share = percent / 100
    return {2: 0.6 * share, 3: 0.8 * share}

# name: harmonic amplitudes relative to the fundamental, periods, points a period
RECORDS = {
    "sine.dat": ({}, 4, 64),
    "third_1pct.dat": ({3: 0.01}, 4, 64),
    "third_3pct.dat": ({3: 0.03}, 4, 64),
    "second_2pct.dat": ({2: 0.02}, 4, 64),
    "below_limit.dat": (split(0.99), 4, 64),
    "above_limit.dat": (split(1.01), 4, 64),
    "fraction.dat": ({3: 0.01}, 4.5, 64),
    "coarse.dat": ({3: 0.01}, 4, 16),
}

# the run of benches/bpf_thd.sp: tag, sine frequency, and THD in percent of its three records
RUN = [("1k", 1006.0, (0.4, 0.3, 1.9)), ("8k", 8047.0, (0.25, 0.27, 2.0))]
RUN_FILES = ("thd_{tag}_loaded.dat", "thd_{tag}_unloaded.dat", "thd75_{tag}_loaded.dat")
RUN_PERIODS = (7, 2)


def signal(time, frequency, harmonics):
    value = OFFSET + AMPLITUDE * np.sin(2 * np.pi * frequency * time)
    for order, share in harmonics.items():
        value += share * AMPLITUDE * np.sin(2 * np.pi * order * frequency * time + 0.3 * order)
    return value


def write(path, name, time, value):
    # the layout of wrdata with wr_vecnames, wr_singlescale and numdgt=12
    lines = [f" {'time':<20}{name:<19}"]
    lines += [f"{t: .12e} {v: .12e} " for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def record(frequency, harmonics, periods, points, settle=0):
    # closed at both ends, as linearize writes a window of whole periods
    count = int(round(periods * points)) + 1
    time = (settle + np.arange(count) / points) / frequency
    return time, signal(time, frequency, harmonics)


def write_run(folder):
    folder.mkdir(exist_ok=True)
    log = ["bpf harmonic distortion at f0 after the code search", ""]
    for tag, frequency, thds in RUN:
        log.append(f"sine_{tag}_hz = {frequency:.10e}")
        settle, periods = RUN_PERIODS
        for name, percent in zip(RUN_FILES, thds):
            time, value = record(frequency, split(percent), periods, 32, settle)
            write(folder / name.format(tag=tag), f"record_{tag}", time, value)
    # the log is stored as deck.out, because the project ignores *.log, and the test renames it
    (folder / "deck.out").write_text("\n".join(log) + "\n")


def main():
    for name, (harmonics, periods, points) in RECORDS.items():
        write(HERE / name, NAME, *record(FREQUENCY, harmonics, periods, points))

    (HERE / "empty.dat").write_text("")
    (HERE / "header_only.dat").write_text(f" {'time':<20}{NAME:<19}\n")
    lines = (HERE / "third_1pct.dat").read_text().splitlines()
    lines[100] = lines[100][:20] + "-nan"
    lines[-1] = lines[-1][:9]
    (HERE / "garbled.dat").write_text("\n".join(lines) + "\n")

    write_run(HERE / "run")


if __name__ == "__main__":
    main()
