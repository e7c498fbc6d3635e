#!/usr/bin/env python3
import csv
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "src"))

from voutrim import size  # noqa: E402
from voutrim.model import thermal_voltage  # noqa: E402

CORNERS = [
    ("tt", "tt", 1.5, 27, "nom", "nom"),
    ("ss_cold", "ss", 1.425, -40, "high", "high"),
    ("ff_hot", "ff", 1.425, 85, "low", "low"),
]
TAILS = {"300": 1.35, "1k": 4.51, "2k": 9.02, "8k": 36.1, "20k": 90.2}

# device, type, w, l, share of the unit tail, n, VGS at 1 nA per square for each corner
DEVICES = [
    ("input", "nfet", 10, 2, 1 / 8, 1.5, {"tt": 0.33, "ss_cold": 0.45, "ff_hot": 0.21}),
    ("load_pmirror", "pfet", 4, 18, 1 / 2, 2.0, {"tt": 0.75, "ss_cold": 0.93, "ff_hot": 0.55}),
    ("nmirror", "nfet", 3, 12, 1 / 2, 1.6, {"tt": 0.31, "ss_cold": 0.43, "ff_hot": 0.20}),
]
COLUMNS = ("corner", "process", "temp", "device", "type", "w", "l", "setting", "tail_na", "id_na", "vgs", "n", "gm_id")

TARGETS = """# targets of the test filter, sized over three corners
limits = "tests/cases/size/{limits}"

q = 2
capacitor = {{ value = 20, unit = "pF" }}
vcm = {vcm}
vdd_min = {{ value = 1.425, unit = "V" }}
vdd_max = {{ value = 1.575, unit = "V" }}
load_capacitance = {{ value = 0.2, unit = "pF" }}
load_resistance = {{ value = 10, unit = "GOhm" }}
idd = {{ value = 0.5, unit = "uA" }}
idd_setting = "2k"
ota_gain = {{ value = 60, unit = "dB" }}
offset_3sigma = {{ value = 10, unit = "mV" }}
offset_samples = 40
thd_input = {{ value = 15, unit = "mV" }}
thd = {{ value = 1, unit = "%" }}

[[setting]]
name = "300"
f0 = {{ value = 300, unit = "Hz" }}
iref = {{ value = 1.08, unit = "nA" }}
stretch = true

[[setting]]
name = "1k"
f0 = {{ value = 1, unit = "kHz" }}
iref = {{ value = {iref_1k}, unit = "nA" }}

[[setting]]
name = "2k"
f0 = {{ value = 2, unit = "kHz" }}
iref = {{ value = 7.22, unit = "nA" }}

[[setting]]
name = "8k"
f0 = {{ value = 8, unit = "kHz" }}
iref = {{ value = 28.9, unit = "nA" }}

[[setting]]
name = "20k"
f0 = {{ value = 20, unit = "kHz" }}
iref = {{ value = 72.2, unit = "nA" }}
stretch = true
"""
VCM = '{ value = 0.70, unit = "V" }'


def vgs(device, corner, current, squares):
    _, _, _, _, _, n, start = device
    name, _, _, temp, _, _ = corner
    return start[name] + n * thermal_voltage(temp) * math.log(current / squares / 1e-9)


def write_points(path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner in CORNERS:
            name, process, _, temp, _, _ = corner
            vt = thermal_voltage(temp)
            for device in DEVICES:
                label, kind, w, l, share, n, _ = device
                for setting, tail in TAILS.items():
                    current = tail * share
                    writer.writerow([name, process, temp, label, kind, w, l, setting, f"{tail:g}", f"{current:.6g}",
                                     f"{vgs(device, corner, current * 1e-9, w / l):.6f}", f"{n:g}",
                                     f"{1 / (n * vt):.6f}"])


def write_limits(path, kit, corners):
    lines = ['kind = "analog"', f'kit = "{kit}"']
    for name, process, vdd, temp, res, cap in corners:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if res != "nom":
            lines += [f'res = "{res}"', f'cap = "{cap}"']
    path.write_text("\n".join(lines) + "\n")


def boundary(sizes, kit):
    """VCM at which the input pair of the cold corner keeps exactly 4 VT at the worst binding setting."""
    name, _, vdd, temp, _, cap = CORNERS[1]
    vt = thermal_voltage(temp)
    capacitor = 4 * size.MIM_DENSITY[cap] * 1e-15 * (50 + size.MIM_GROWTH) ** 2 + 0.2e-12
    finger, load = sizes["input"], sizes["load"]
    body = kit.device("nfet", finger["w"], finger["l"]).body
    found = []
    for f0 in (1e3, 2e3, 8e3):
        side = 2 * math.pi * f0 * capacitor * 1.5 * vt / 2
        source = vdd - vgs(DEVICES[1], CORNERS[1], side, load["w"] / load["l"]) - 4 * vt
        found.append(source + vgs(DEVICES[0], CORNERS[1], side / 4, finger["w"] / finger["l"]) + body(source))
    return min(found)


def main():
    write_points(HERE / "points.csv")
    write_limits(HERE / "three.limits.toml", "sky130", CORNERS)
    write_limits(HERE / "nokit.limits.toml", "nokit", CORNERS[:1])

    cases = {
        "good": {},
        "no_vcm": {"vcm": None},
        "bare_vcm": {"vcm": "0.70"},
        "vcm_in_ma": {"vcm": '{ value = 0.70, unit = "mA" }'},
        "unreachable": {"iref_1k": "1.5"},
        "nokit": {"limits": "nokit.limits.toml"},
    }
    for case, change in cases.items():
        fields = {"limits": "three.limits.toml", "vcm": VCM, "iref_1k": "3.61"} | change
        text = TARGETS.format(**{key: value if value is not None else "" for key, value in fields.items()})
        if fields["vcm"] is None:
            text = text.replace("vcm = \n", "")
        (HERE / f"{case}.toml").write_text(text)

    sizing, chosen, _ = size.run(HERE / "good.toml", HERE / "points.csv")
    edge = boundary(chosen, sizing.kit)
    for case, vcm in (("headroom_inside", edge - 0.002), ("headroom_past", edge + 0.002)):
        text = TARGETS.format(limits="three.limits.toml", vcm=f'{{ value = {vcm:.4f}, unit = "V" }}', iref_1k="3.61")
        (HERE / f"{case}.toml").write_text(text)
    print(f"cold-corner headroom edge at VCM {edge:.5f} V")


if __name__ == "__main__":
    main()
