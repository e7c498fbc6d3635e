#!/usr/bin/env python3
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "thd"))

from make_cases import record, split, write  # noqa: E402

# the run of benches/bpf_thd_mc.py: tag, sine frequency, kept f0 and Q codes, THD in percent
RUN = [("1k", 1004.0, 40, 2, 1.2), ("8k", 7916.0, 42, 3, 0.3)]
SETTLE_PERIODS = 5
RECORD_PERIODS = 4
POINTS_PER_PERIOD = 64


def log(tag, frequency, f0_code, q_code):
    # the lines of an ngspice log that the bench reads, among others that it must pass over
    return [
        f"bpf_thd_mc at tt, {tag} setting, searched codes",
        f"search {tag} step 7 f0 code {f0_code} Q code {q_code} f0 {frequency:g} {frequency:g} Q 2 2",
        f"f0_{tag}_hz = {frequency:.6e}",
        f"f0_code_{tag} = {f0_code:.6e}",
        f"q_code_{tag} = {q_code:.6e}",
        f"analyses_{tag} = 1.600000e+01",
        f"no_f0_code_{tag} = 0.000000e+00",
        f"no_q_code_{tag} = 0.000000e+00",
        f"sine_{tag}_hz = {frequency:.6e}",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    ]


def main():
    folder = HERE / "run"
    folder.mkdir(exist_ok=True)
    for tag, frequency, f0_code, q_code, percent in RUN:
        (folder / f"bpf_thd_mc_{tag}.out").write_text("\n".join(log(tag, frequency, f0_code, q_code)) + "\n")
        time, value = record(frequency, split(percent), RECORD_PERIODS, POINTS_PER_PERIOD, SETTLE_PERIODS)
        write(folder / f"thd_{tag}_loaded.dat", f"record_{tag}", time, value)


if __name__ == "__main__":
    main()
