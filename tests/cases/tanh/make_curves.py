#!/usr/bin/env python3
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
# VT = kT/q at 27 °C
VT = 1.380649e-23 * 300.15 / 1.602176634e-19
ITAIL = 4.51e-9
CURVES = {"law.dat": (1.45, 0.0), "shifted.dat": (1.40, -0.01)}


def write(path, n, offset):
    vid = np.round(np.linspace(-0.2, 0.2, 41), 12)
    iout = ITAIL * (np.tanh(vid / (2 * n * VT)) + offset)
    lines = [" v-sweep           i(vhold)"]
    lines += [f"{v: .10e} {i: .10e}" for v, i in zip(vid, iout)]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for name, (n, offset) in CURVES.items():
        write(HERE / name, n, offset)
