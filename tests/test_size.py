import importlib.util
import math
import shutil
import tomllib

import pytest

from conftest import ROOT
from voutrim import cli, size, spice
from voutrim.model import thermal_voltage

CASES = ROOT / "tests" / "cases" / "size"
POINTS = CASES / "points.csv"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the stand-in characterisation: n, and VGS at 1 nA per square at ss_cold
INPUT_N, LOAD_N = 1.5, 2.0
INPUT_COLD, LOAD_COLD = 0.45, 0.93


def run(case, tmp_path, **options):
    lines = []
    options.setdefault("characterisation", POINTS)
    chosen = size.size(CASES / f"{case}.toml", out=tmp_path / "out", echo=lines.append, **options)
    return chosen, lines


def generator(path):
    spec = importlib.util.spec_from_file_location("schematic", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def vcm(case):
    with open(CASES / f"{case}.toml", "rb") as handle:
        return tomllib.load(handle)["vcm"]["value"]


# target table

def test_units_are_read_into_si():
    targets = size.read_targets(CASES / "good.toml")
    by_name = {setting["name"]: setting for setting in targets["settings"]}
    assert by_name["1k"]["f0"] == 1000
    assert by_name["1k"]["iref"] == pytest.approx(3.61e-9)
    assert by_name["300"]["stretch"] and not by_name["8k"]["stretch"]
    assert targets["load_resistance"] == pytest.approx(1e10)
    assert targets["thd"] == pytest.approx(0.01)
    assert targets["vcm"] == pytest.approx(0.70)


def test_project_target_table_reads():
    targets = size.read_targets(ROOT / "specs" / "bpf.toml")
    assert [setting["name"] for setting in targets["settings"]] == ["300", "1k", "2k", "8k", "20k"]
    assert [setting["iref"] * 1e9 for setting in targets["settings"]] == pytest.approx([1.08, 3.61, 7.22, 28.9, 72.2])
    assert targets["offset_3sigma"] == pytest.approx(0.010)
    assert size.limits_path(targets) == ROOT / "signoff" / "bpf.limits.toml"


# kit data against the hand values of the square-law fault and the DAC design

def test_kit_reader():
    kit = size.Kit("sky130")
    finger = kit.device("nfet", 10, 2)
    assert finger.mobility == pytest.approx(0.029899, rel=1e-4)
    assert finger.oxide == pytest.approx(8.325e-3, rel=1e-3)
    assert kit.mismatch("nfet", 2, 16) == pytest.approx(0.643e-3, rel=2e-3)
    assert kit.mismatch("pfet", 4, 18) == pytest.approx(5.856e-3 / math.sqrt(72), rel=1e-6)


# bad input

@pytest.mark.parametrize("case, message", [
    ("no_vcm", r"no_vcm\.toml: no vcm"),
    ("bare_vcm", r"vcm = 0\.7 has no unit"),
    ("vcm_in_ma", r"vcm unit 'mA' is not a voltage unit"),
    ("unreachable", r"the 1k setting needs f0 code \d+\.\d at \w+, outside the DAC window 16 to 63 for IREF 1\.5 nA"),
    ("nokit", r"nokit\.limits\.toml: kit 'nokit' is not one of sky130"),
    ("headroom_past", r"headroom short at the cold corner ss_cold, 8k setting: the input pair keeps"),
])
def test_bad_input_stops_and_writes_nothing(case, message, tmp_path):
    with pytest.raises(size.SizeError, match=message):
        run(case, tmp_path)
    assert not (tmp_path / "out").exists()


def test_missing_characterisation(tmp_path):
    with pytest.raises(size.SizeError, match=r"no characterisation .*absent\.csv, run voutrim characterise"):
        run("good", tmp_path, characterisation=tmp_path / "absent.csv")
    assert not (tmp_path / "out").exists()


def test_command_line_reports_the_stop(tmp_path, capsys):
    status = cli.main(["size", str(CASES / "bare_vcm.toml"), "--out", str(tmp_path / "out"),
                       "--characterisation", str(POINTS)])
    assert status == 1
    assert "voutrim size:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# unit tail, f0 = Gm / (2 pi C) with Gm = Itail / (n VT) of two units

def test_unit_tail_against_hand_value(tmp_path):
    chosen, lines = run("good", tmp_path)
    vt = BOLTZMANN * (27 + 273.15) / CHARGE
    hand = 2 * math.pi * 1000 * 20e-12 * INPUT_N * vt
    assert hand == pytest.approx(4.876e-9, rel=1e-3)

    targets = size.read_targets(CASES / "good.toml")
    corners = spice.corners(size.limits_path(targets))
    sizing = size.Sizing(targets, corners, size.Kit("sky130"), size.Characterisation(POINTS, corners),
                         size.read_sizes(size.SIZES))
    tail, n = sizing.tail(1000, 20e-12, sizing.tt, chosen["input"])
    assert n == pytest.approx(INPUT_N)
    assert tail == pytest.approx(hand, rel=1e-6)

    row = next(line for line in lines if line.startswith("1k "))
    assert f"{hand * 1e9:.3f}" in row.split()


# headroom at the cold corner, with the boundary worked by hand from the stand-in's laws

def test_headroom_either_side_of_the_limit(tmp_path):
    chosen, _ = run("headroom_inside", tmp_path)
    finger, load = chosen["input"], chosen["load"]
    vt = thermal_voltage(-40)
    body = size.Kit("sky130").device("nfet", finger["w"], finger["l"]).body

    # ss_cold has the high capacitor, and the 8k setting carries the most current of the binding ones
    capacitance = 4 * 2.23e-15 * 50.15 ** 2 + 0.2e-12
    side = math.pi * 8000 * capacitance * INPUT_N * vt
    vsg = LOAD_COLD + LOAD_N * vt * math.log(side / (load["w"] / load["l"]) / 1e-9)
    vgs = INPUT_COLD + INPUT_N * vt * math.log(side / 4 / (finger["w"] / finger["l"]) / 1e-9)
    source = 1.425 - vsg - 4 * vt
    edge = source + vgs + body(source)

    assert vcm("headroom_inside") < edge < vcm("headroom_past")
    assert vcm("headroom_past") - vcm("headroom_inside") < 0.005
    with pytest.raises(size.SizeError, match="headroom short at the cold corner ss_cold"):
        run("headroom_past", tmp_path / "past")


# report

def test_report_gives_inversion_at_every_setting(tmp_path):
    _, lines = run("good", tmp_path)
    start = lines.index(next(line for line in lines if line.startswith("setting  tail at tt (nA)  IC at tt")))
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in lines[start + 1:start + 6]}
    assert list(rows) == ["300", "1k", "2k", "8k", "20k"]
    for tail, inversion, highest in rows.values():
        assert 0 < inversion <= highest < size.INVERSION_LIMIT

    # n is constant in the stand-in, so IC follows the tail
    assert rows["20k"][1] / rows["1k"][1] == pytest.approx(rows["20k"][0] / rows["1k"][0], rel=0.02)


def test_report_names_equations_and_targets(tmp_path):
    _, lines = run("good", tmp_path)
    text = "\n".join(lines)
    for phrase in ("from (2) and (9)", "tanh law (7)", "GBW from (11)", "dominant pole from (10)",
                   "against offset_3sigma 10 mV", "against thd 1 %", "against idd 0.5 uA", "ota_gain 60 dB",
                   "kept as in cells/sizes.toml"):
        assert phrase in text


# written sizes

def test_written_sizes_build_schematics(tmp_path):
    chosen, _ = run("good", tmp_path)
    out = tmp_path / "out"
    with open(out / "sizes.toml", "rb") as handle:
        written = tomllib.load(handle)
    with open(size.SIZES, "rb") as handle:
        landed = tomllib.load(handle)

    for group in size.DECIDED:
        assert written["ota"][group] == chosen[group]
    assert written["ota"]["pmirror"] == written["ota"]["load"]
    for cell, groups in landed.items():
        for group, value in groups.items():
            if cell != "ota" or group not in size.DECIDED:
                assert written[cell][group] == value, f"{cell} {group} must be kept"
    assert (out / "sizes.toml").read_text().startswith("# widths and lengths in um")

    module = generator(ROOT / "cells" / "schematic.py")
    for cell in module.PINS:
        assert (out / "cells" / cell / f"{cell}.sch").read_text() == module.sheet(cell, written)
        assert (out / "cells" / cell / f"{cell}.sym").read_text() == module.symbol(cell, module.PINS[cell])
    finger = chosen["input"]
    assert f"name=MINA1\nL={finger['l']:g}\nW={finger['w']:g}\n" in (out / "cells" / "ota" / "ota.sch").read_text()


def test_write_in_place(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("sizes.toml", "schematic.py"):
        shutil.copy(ROOT / "cells" / name, cells / name)
    before = (cells / "sizes.toml").read_text()

    with pytest.raises(size.SizeError, match="headroom short"):
        run("headroom_past", tmp_path, write=True, sizes=cells / "sizes.toml")
    assert (cells / "sizes.toml").read_text() == before
    assert not (cells / "ota").exists()

    chosen, _ = run("good", tmp_path, write=True, sizes=cells / "sizes.toml")
    with open(cells / "sizes.toml", "rb") as handle:
        written = tomllib.load(handle)
    assert written["ota"]["input"] == chosen["input"]
    module = generator(cells / "schematic.py")
    assert (cells / "ota" / "ota.sch").read_text() == module.sheet("ota", written)
    assert not (tmp_path / "out").exists()


# the method's own figures for the landed cell against its schematic simulation (doc/ota.rst)

def test_landed_cell_against_simulation():
    targets = size.read_targets(ROOT / "specs" / "bpf.toml")
    corners = spice.corners(size.limits_path(targets))
    sizing = size.Sizing(targets, corners, size.Kit("sky130"),
                         size.Characterisation(CASES / "operating.csv", corners), size.read_sizes(size.SIZES))
    landed = {group: sizing.landed["ota"][group] for group in size.DECIDED}
    by_name = {corner["name"]: corner for corner in corners}

    # input pair VDS in mV at the 8 kHz tail of 36.1 nA
    for name, simulated in (("tt", 196), ("ss_cold", 87), ("ff_cold", 83), ("ff_hot", 154)):
        room = sizing.headroom(by_name[name], 36.1e-9, landed)
        assert room["pair"] * 1e3 == pytest.approx(simulated, abs=12), name

    _, sigma = sizing.offset(landed, 4.51e-9)
    assert sigma * 1e3 == pytest.approx(1.25, rel=0.1)
