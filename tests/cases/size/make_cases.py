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
vdd_min = {{ value = {vdd_min}, unit = "V" }}
vdd_max = {{ value = {vdd_max}, unit = "V" }}
load_capacitance = {{ value = 0.2, unit = "pF" }}
load_resistance = {{ value = 10, unit = "GOhm" }}
idd = {{ value = 0.5, unit = "uA" }}
idd_setting = "2k"
ota_gain = {{ value = 60, unit = "dB" }}
offset_3sigma = {{ value = 10, unit = "mV" }}
offset_samples = 40
thd_input = {{ value = 15, unit = "mV" }}
thd = {{ value = 1, unit = "%" }}

{settings}"""
VCM = '{ value = 0.70, unit = "V" }'

# name, f0 and its unit, IREF in nA, stretch
SETTINGS = [
    ("300", 300, "Hz", 1.08, True),
    ("1k", 1, "kHz", 3.61, False),
    ("2k", 2, "kHz", 7.22, False),
    ("8k", 8, "kHz", 28.9, False),
    ("20k", 20, "kHz", 72.2, True),
]

# the highest setting of the inversion cases puts IC of a 2/2 finger just over the limit at ss_cold alone
INVERSION_SETTING = ("77.8k", 77.8, "kHz", 281, True)


def vgs(device, corner, current, squares):
    _, _, _, _, _, n, start = device
    name, _, _, temp, _, _ = corner
    return start[name] + n * thermal_voltage(temp) * math.log(current / squares / 1e-9)


def write_points(path, temps=None, specific=None):
    """The stand-in characterisation, with the temperature column of some corners replaced by temps, and with
    specific (nA per square) the gm/ID of the load and the NMOS mirror falling as 2 / (1 + sqrt(1 + 4 IC))."""
    temps = temps or {}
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
                    gm_id = 1 / (n * vt)
                    if specific and label != "input":
                        gm_id *= 2 / (1 + math.sqrt(1 + 4 * current / (w / l) / specific))
                    writer.writerow([name, process, temps.get(name, temp), label, kind, w, l, setting, f"{tail:g}",
                                     f"{current:.6g}", f"{vgs(device, corner, current * 1e-9, w / l):.6f}", f"{n:g}",
                                     f"{gm_id:.6f}"])


def setting_text(settings):
    blocks = []
    for name, f0, unit, iref, stretch in settings:
        lines = ["[[setting]]", f'name = "{name}"', f'f0 = {{ value = {f0:g}, unit = "{unit}" }}',
                 f'iref = {{ value = {iref:.6g}, unit = "nA" }}']
        if stretch:
            lines.append("stretch = true")
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks)


def target_text(limits="three.limits.toml", vcm=VCM, vdd_min=1.425, vdd_max=1.575, settings=SETTINGS):
    if isinstance(vcm, float):
        vcm = f'{{ value = {vcm:.4f}, unit = "V" }}'
    text = TARGETS.format(limits=limits, vcm=vcm if vcm is not None else "", vdd_min=f"{vdd_min:g}",
                          vdd_max=f"{vdd_max:g}", settings=setting_text(settings))
    return text.replace("vcm = \n", "") if vcm is None else text


def with_iref(name, iref):
    return [(entry[:3] + (iref,) + entry[4:]) if entry[0] == name else entry for entry in SETTINGS]


def code_iref(code, corner, f0, loaded):
    """IREF at which the unit tail of f0 at a corner needs the given f0 code, by hand from
    f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) with GmB of two units, GmC of four and C2 = 2 C1."""
    name, _, _, temp, _, cap = corner
    c1 = 4 * size.MIM_DENSITY[cap] * 1e-15 * (50 + size.MIM_GROWTH) ** 2
    load = 0.2e-12 if loaded else 0
    capacitance = math.sqrt((c1 + load) * (2 * c1 + load) / 2)
    tail = 2 * math.pi * f0 * capacitance * DEVICES[0][5] * thermal_voltage(temp)
    return size.DAC_SCALE * tail / code * 1e9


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
    write_points(HERE / "cold_off.csv", temps={"ss_cold": -39.9})
    write_points(HERE / "falling.csv", specific=50)
    rows = (HERE / "points.csv").read_text().splitlines()
    (HERE / "garbled.csv").write_text("\n".join(rows[:-1] + [",".join(rows[-1].split(",")[:9])]) + "\n")
    write_limits(HERE / "three.limits.toml", "sky130", CORNERS)
    write_limits(HERE / "three_reversed.limits.toml", "sky130", CORNERS[::-1])
    write_limits(HERE / "nokit.limits.toml", "nokit", CORNERS[:1])

    # the lowest f0 code of a setting falls at ss_cold unloaded, the highest at ff_hot loaded
    reversed_order = {"limits": "three_reversed.limits.toml", "settings": SETTINGS[::-1]}
    inversion = SETTINGS[:-1] + [INVERSION_SETTING]
    cases = {
        "good": {},
        "reversed": reversed_order,
        "no_vcm": {"vcm": None},
        "bare_vcm": {"vcm": "0.70"},
        "vcm_in_ma": {"vcm": '{ value = 0.70, unit = "mA" }'},
        "unreachable": {"settings": with_iref("1k", 1.5)},
        "nokit": {"limits": "nokit.limits.toml"},
        "code_15_6": {"settings": with_iref("1k", code_iref(15.6, CORNERS[1], 1e3, False))},
        "code_16_4": {"settings": with_iref("1k", code_iref(16.4, CORNERS[1], 1e3, False))},
        "code_62_6": {"settings": with_iref("1k", code_iref(62.6, CORNERS[2], 1e3, True))},
        "code_63_4": {"settings": with_iref("1k", code_iref(63.4, CORNERS[2], 1e3, True))},
        "vdd_min_past": {"vdd_min": 1.4255},
        "vdd_min_inside": {"vdd_min": 1.4245},
        "vdd_max_past": {"vdd_max": 1.4995},
        "vdd_max_inside": {"vdd_max": 1.5005},
        "inversion_limit": {"settings": inversion},
        "inversion_limit_reversed": reversed_order | {"settings": inversion[::-1]},
        "pair_short": {"vcm": 0.85},
        "pair_short_reversed": reversed_order | {"vcm": 0.85},
        "tail_short": {"vcm": 0.50},
        "tail_short_reversed": reversed_order | {"vcm": 0.50},
    }
    for case, change in cases.items():
        (HERE / f"{case}.toml").write_text(target_text(**change))
    (HERE / "garbled.toml").write_text(target_text().replace('unit = "V" }\nvdd_min', 'unit = "V"\nvdd_min', 1))

    sizing, chosen, _ = size.run(HERE / "good.toml", HERE / "points.csv", HERE / "hand_four_c.sizes.toml")
    edge = boundary(chosen, sizing.kit)
    for case, vcm in (("headroom_inside", edge - 0.002), ("headroom_past", edge + 0.002)):
        (HERE / f"{case}.toml").write_text(target_text(vcm=vcm))
    print(f"cold-corner headroom edge at VCM {edge:.5f} V")

if __name__ == "__main__":
    main()
