#!/usr/bin/env python3
import cmath
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
COLUMNS = "setting,frequency_hz,filter_db,filter_deg,model_db,model_deg"
TARGETS = {"1k": 1000.0, "8k": 8000.0}
POINTS_PER_DECADE = 8

# corner: loaded f0 and Q of each setting as trim/codes.csv stores them
CORNERS = {
    "tt": {"1k": (983.89, 2.004), "8k": (7972.7, 1.965)},
    "ss_cold": {"1k": (999.37, 2.026), "8k": (7893.6, 1.987)},
    "ff_hot": {"1k": (1003.4, 1.97), "8k": (8004.0, 2.053)},
}

# the model's f0 one percent high and its Q two percent low, so that its dashes stand apart
MODEL_F0 = 1.01
MODEL_Q = 0.98


def bandpass(frequency, f0, q):
    s = 1j * frequency / f0
    value = (s / q) / (s * s + s / q + 1)
    return 20 * math.log10(abs(value)), math.degrees(cmath.phase(value))


def main():
    for corner, settings in CORNERS.items():
        lines = ["# written by tests/cases/datasheet/make_bode.py from a second-order band-pass, not simulated",
                 COLUMNS]
        for setting, (f0, q) in settings.items():
            for step in range(-POINTS_PER_DECADE, POINTS_PER_DECADE + 1):
                frequency = TARGETS[setting] * 10 ** (step / POINTS_PER_DECADE)
                filter_db, filter_deg = bandpass(frequency, f0, q)
                model_db, model_deg = bandpass(frequency, f0 * MODEL_F0, q * MODEL_Q)
                lines.append(f"{setting},{frequency:.6g},{filter_db:.5g},{filter_deg:.5g},{model_db:.5g},{model_deg:.5g}")
        folder = HERE / "good" / "bpf_va" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bode.csv").write_text("\n".join(lines) + "\n")
        if corner == "tt":
            broken(lines)


def broken(lines):
    first = next(index for index, line in enumerate(lines) if line.startswith("8k,"))
    cases = {
        "other_setting": [line.replace("8k,", "2k,", 1) for line in lines],
        "not_a_number": [line if index != first else line.rsplit(",", 1)[0] + ",-nan"
                         for index, line in enumerate(lines)],
        "no_8k": [line for line in lines if not line.startswith("8k,")],
        "no_model": [COLUMNS.rsplit(",", 2)[0] if line == COLUMNS else line for line in lines],
    }
    for name, case in cases.items():
        (HERE / "broken" / f"{name}.bode.csv").write_text("\n".join(case) + "\n")


if __name__ == "__main__":
    main()
