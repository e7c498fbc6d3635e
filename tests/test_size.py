import importlib.util
import math
import shutil
import tomllib

import pytest

from conftest import ROOT
from voutrim import cli, size, spice
from voutrim.kit import Kit
from voutrim.model import thermal_voltage

CASES = ROOT / "tests" / "cases" / "size"
HAND = CASES / "hand_four_c.sizes.toml"
FORMER = CASES / "hand.sizes.toml"
POINTS = CASES / "points.csv"
FALLING = CASES / "falling.csv"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12

# the stand-in characterisation: n, and VGS at 1 nA per square at ss_cold
INPUT_N, LOAD_N, NMIRROR_N = 1.5, 2.0, 1.6
INPUT_COLD, LOAD_COLD = 0.45, 0.93

# corners of three.limits.toml: temperature, VDD, MIM density (fF/um²), input and load VGS at 1 nA per square
CORNERS = {
    "tt": (27, 1.5, 2.0, 0.33, 0.75),
    "ss_cold": (-40, 1.425, 2.23, 0.45, 0.93),
    "ff_hot": (85, 1.425, 1.78, 0.21, 0.55),
}

# nfet_01v8 bin 27 of the kit (W 1 to 3 um, L 2 to 4 um), which holds every input finger below: value and its
# length, width and area terms
U0 = (0.033253834963507, -4.886976323199988e-9, -3.835932685278684e-9, -3.656282397979482e-16)
UTE = (-2.03279478266222, -2.15290845296312e-7, 2.794027037788099e-7, 2.696841465569178e-12)
TNOM = 30
NFET_TOXE, PFET_TOXE, EPSROX = 4.148e-9, 4.23e-9, 3.9
NFET_MISMATCH = 3.356e-3


def hand_cells(folder):
    # voutrim size writes the sheets with the schematic.py beside its size table, so the hand table
    # goes into a folder of its own beside a copy of the project's
    cells = folder / "hand"
    cells.mkdir(parents=True, exist_ok=True)
    shutil.copy(HAND, cells / "sizes.toml")
    shutil.copy(ROOT / "cells" / "schematic.py", cells / "schematic.py")
    return cells / "sizes.toml"


def run(case, tmp_path, **options):
    lines = []
    options.setdefault("characterisation", POINTS)
    if "sizes" not in options:
        options["sizes"] = hand_cells(tmp_path)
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


def sizing_of(case, characterisation=POINTS):
    targets = size.read_targets(CASES / f"{case}.toml")
    corners = spice.corners(size.limits_path(targets))
    return size.Sizing(targets, corners, Kit("sky130"), size.Characterisation(characterisation, corners),
                       size.read_sizes(HAND))


def table_rows(lines, header):
    start = next(index for index, line in enumerate(lines) if header in line)
    rows = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        rows[line.split()[0]] = line.split()[1:]
    return rows


# hand values from the stand-in's laws, the kit's parameters and the physical constants

def thermal(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def drawn(corner):
    """C1 of 4 x 50/50 um, each side grown by 0.15 um."""
    return 4 * CORNERS[corner][2] * 1e-15 * 50.15 ** 2


def loop(corner, load=0.0):
    """sqrt((C1 + load)(C2 + load) / 2) with C2 = 2 C1, which f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) takes
    in place of C for GmB of two units and GmC of four."""
    return math.sqrt((drawn(corner) + load) * (2 * drawn(corner) + load) / 2)


def hand_tail(f0, capacitance, corner):
    return 2 * math.pi * f0 * capacitance * INPUT_N * thermal(CORNERS[corner][0])


def binned(terms, w, l):
    value, length, width, area = terms
    return value + length / (l * 1e-6) + width / (w * 1e-6) + area / (w * l * 1e-12)


def hand_inversion(tail, width, corner):
    """IC = ID / (2 n mu Cox VT² W/L) of one side of four fingers of width/2 um."""
    temp = CORNERS[corner][0]
    mobility = binned(U0, width, 2) * ((temp + 273.15) / (TNOM + 273.15)) ** binned(UTE, width, 2)
    oxide = EPSROX * EPSILON_0 / NFET_TOXE
    return tail / 2 / (2 * INPUT_N * mobility * oxide * thermal(temp) ** 2 * 4 * width / 2)


def hand_q_code(tail, f0, corner):
    """32 (1/Q + 2 phase) - 16, with the PMOS pole whole and the NMOS pole at half weight."""
    side = tail / 2
    vt = thermal(CORNERS[corner][0])
    phase = 0.0
    for toxe, w, l, n, weight in ((PFET_TOXE, 2.1, 10.5, LOAD_N, 1.0), (NFET_TOXE, 1.875, 7.5, NMIRROR_N, 0.5)):
        gate = 2 * EPSROX * EPSILON_0 / toxe * w * l * 1e-12 * (n - 1) / n
        pole = side / (n * vt) / (2 * math.pi * gate)
        phase += weight * math.atan(f0 / pole)
    return 32 * (1 / 2 + 2 * phase) - 16


def hand_room(level, corner, f0, body):
    """Tail and pair VDS of the 4 x 2/2 finger and the 2.1/10.5 load at the corner's loaded tail."""
    temp, vdd, _, input_start, load_start = CORNERS[corner]
    vt = thermal(temp)
    side = hand_tail(f0, loop(corner, 0.2e-12), corner) / 2
    vgs = input_start + INPUT_N * vt * math.log(side / 4 / 1e-9)
    vsg = load_start + LOAD_N * vt * math.log(side / (2.1 / 10.5) / 1e-9)
    source = level - vgs
    for _ in range(100):
        source = level - vgs - body(source)
    return {"tail": source, "pair": vdd - vsg - source, "need": 4 * vt}


def hand_codes(case):
    """Every f0 code of a target table, unloaded and loaded, at every corner and setting."""
    with open(CASES / f"{case}.toml", "rb") as handle:
        table = tomllib.load(handle)
    scale = {"Hz": 1, "kHz": 1e3}
    codes = {}
    for setting in table["setting"]:
        f0 = setting["f0"]["value"] * scale[setting["f0"]["unit"]]
        for corner in CORNERS:
            for load in (0, 0.2e-12):
                tail = hand_tail(f0, loop(corner, load), corner)
                codes[(corner, setting["name"], load)] = 32 * tail / (setting["iref"]["value"] * 1e-9)
    return codes


def threshold_sigma(w, l):
    """The kit's nfet_01v8 delvto with its mismatch term alone, one sigma."""
    return (NFET_MISMATCH / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
            * (0.001 * 56 / (w * l) + 0.999))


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
    kit = Kit("sky130")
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
    ("garbled", r"garbled\.toml: not TOML"),
    ("code_15_6", r"the 1k setting needs f0 code 15\.6 at ss_cold, outside the DAC window 16 to 63 for IREF 8\.71388"),
    ("code_63_4", r"the 1k setting needs f0 code 63\.4 at ff_hot, outside the DAC window 16 to 63 for IREF 2\.65102"),
    ("vdd_min_past", r"corner ss_cold, ff_hot lies outside the supply range 1\.4255 V to 1\.575 V"),
    ("vdd_max_past", r"corner tt lies outside the supply range 1\.425 V to 1\.4995 V"),
])
def test_bad_input_stops_and_writes_nothing(case, message, tmp_path):
    with pytest.raises(size.SizeError, match=message):
        run(case, tmp_path)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("points, message", [
    ("cold_off", r"cold_off\.csv: corner ss_cold is at -39\.9 °C, not at the limits file's -40 °C"),
    ("garbled", r"garbled\.csv line 46: 9 columns, not 13"),
])
def test_bad_characterisation_stops(points, message, tmp_path):
    with pytest.raises(size.SizeError, match=message):
        run("good", tmp_path, characterisation=CASES / f"{points}.csv")
    assert not (tmp_path / "out").exists()


# limits judged by the command, each a step past and a step inside

def test_window_cases_sit_at_their_codes():
    codes = hand_codes("code_15_6")
    assert min(codes.values()) == pytest.approx(15.6, abs=1e-4)
    assert codes[("ss_cold", "1k", 0)] == min(codes.values())
    codes = hand_codes("code_63_4")
    assert max(codes.values()) == pytest.approx(63.4, abs=1e-4)
    assert codes[("ff_hot", "1k", 0.2e-12)] == max(codes.values())


@pytest.mark.parametrize("case", ["good", "reversed", "code_16_4", "code_62_6"])
def test_codes_inside_the_window_pass_with_the_hand_span(case, tmp_path):
    _, lines = run(case, tmp_path)
    codes = hand_codes(case).values()
    assert f"codes {min(codes):.1f} to {max(codes):.1f}, inside the window" in lines


@pytest.mark.parametrize("case", ["vdd_min_inside", "vdd_max_inside"])
def test_supply_range_just_inside_passes(case, tmp_path):
    chosen, _ = run(case, tmp_path)
    assert chosen["input"] == {"w": 2.0, "l": 2, "fingers": 4}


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
    sizing = size.Sizing(targets, corners, Kit("sky130"), size.Characterisation(POINTS, corners),
                         size.read_sizes(HAND))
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
    body = Kit("sky130").device("nfet", finger["w"], finger["l"]).body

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


@pytest.mark.parametrize("case, device", [
    ("pair_short", "pair"), ("pair_short_reversed", "pair"), ("tail_short", "tail"), ("tail_short_reversed", "tail"),
])
def test_headroom_names_the_largest_shortfall(case, device, tmp_path):
    body = Kit("sky130").device("nfet", 2.0, 2).body
    shortfalls = {}
    for corner in CORNERS:
        for name, f0 in (("1k", 1e3), ("2k", 2e3), ("8k", 8e3)):
            room = hand_room(vcm(case), corner, f0, body)
            if room[device] < room["need"]:
                shortfalls[(corner, name)] = room["need"] - room[device], room[device]

    # several binding settings fall short by unequal amounts, and ss_cold at 8k by the most
    assert len(shortfalls) >= 3
    worst = max(shortfalls, key=lambda key: shortfalls[key][0])
    assert worst == ("ss_cold", "8k")
    assert sorted(value for value, _ in shortfalls.values())[-2] < shortfalls[worst][0] - 0.01

    kept = {"pair": "the input pair", "tail": "the tail"}[device]
    with pytest.raises(size.SizeError, match=rf"ss_cold, 8k setting: {kept} keeps "
                                             rf"{shortfalls[worst][1] * 1e3:.1f} mV of VDS"):
        run(case, tmp_path)


# input finger against the inversion and offset limits

@pytest.mark.parametrize("case", ["good", "reversed"])
def test_input_inversion_against_hand_value(case, tmp_path):
    chosen, lines = run(case, tmp_path)
    finger = chosen["input"]
    assert finger == {"w": 2.0, "l": 2, "fingers": 4}
    sizing = sizing_of(case)

    for f0 in (1e3, 20e3):
        tail = hand_tail(f0, 20e-12, "tt")
        assert sizing.inversion(sizing.tt, tail, finger, INPUT_N) == pytest.approx(
            hand_inversion(tail, 2.0, "tt"), rel=1e-3)
    tt = hand_inversion(hand_tail(20e3, 20e-12, "tt"), 2.0, "tt")
    assert tt == pytest.approx(0.025, rel=0.01)

    corners = {corner: hand_inversion(hand_tail(20e3, loop(corner, 0.2e-12), corner), 2.0, corner)
               for corner in CORNERS}
    highest = max(corners.values())
    assert highest == corners["ss_cold"] > corners["tt"] * 1.02
    assert sizing.highest_inversion(finger) == pytest.approx(highest, rel=1e-3)

    row = table_rows(lines, "highest IC over corners")["20k"]
    assert row[1:] == [f"{tt:.3g}", f"{highest:.3g}"]


def test_good_case_sits_at_the_offset_limit():
    sizing = sizing_of("good")
    budget = 10e-3 / 3 / (1 + 2 / math.sqrt(2 * (40 - 1)))
    pair = {width: math.sqrt(2) * threshold_sigma(width, 2) / math.sqrt(4) for width in (1.5, 2.0)}
    assert pair[2.0] <= budget / 2 < pair[1.5]
    for width, sigma in pair.items():
        assert sizing.input_sigma({"w": width, "l": 2, "fingers": 4}) == pytest.approx(sigma, rel=1e-3)

    # one grid step narrower still keeps IC well under the limit, so the offset is what binds here
    narrower = max(hand_inversion(hand_tail(20e3, loop(corner, 0.2e-12), corner), 1.5, corner)
                   for corner in CORNERS)
    assert narrower < size.INVERSION_LIMIT / 2


@pytest.mark.parametrize("case", ["inversion_limit", "inversion_limit_reversed"])
def test_inversion_limit_sets_the_finger(case, tmp_path):
    inversion = {(corner, width): hand_inversion(hand_tail(77.8e3, loop(corner, 0.2e-12), corner), width, corner)
                 for corner in CORNERS for width in (2.0, 2.5)}

    # 2/2 is over the limit at ss_cold alone, 2.5/2 under it everywhere, and the offset passes both
    assert inversion[("ss_cold", 2.0)] >= size.INVERSION_LIMIT
    assert max(inversion[(corner, 2.0)] for corner in ("tt", "ff_hot")) < size.INVERSION_LIMIT
    assert max(inversion[(corner, 2.5)] for corner in CORNERS) < size.INVERSION_LIMIT
    assert math.sqrt(2) * threshold_sigma(2.0, 2) / 2 <= 10e-3 / 3 / (1 + 2 / math.sqrt(2 * (40 - 1))) / 2

    chosen, lines = run(case, tmp_path)
    assert chosen["input"] == {"w": 2.5, "l": 2, "fingers": 4}
    assert any("under 0.1 at the 77.8k setting at every corner" in line for line in lines)

    sizing = sizing_of(case)
    for width in (2.0, 2.5):
        finger = {"w": width, "l": 2, "fingers": 4}
        assert sizing.highest_inversion(finger) == pytest.approx(
            max(inversion[(corner, width)] for corner in CORNERS), rel=1e-3)


# mirrors from the offset budget

@pytest.mark.parametrize("case", ["good", "reversed"])
def test_mirrors_take_the_worst_binding_setting(case, tmp_path):
    chosen, _ = run(case, tmp_path, characterisation=FALLING)
    sizing = sizing_of(case, FALLING)
    by_name = {setting["name"]: setting for setting in sizing.targets["settings"]}

    # gm/ID of the mirrors falls with current in falling.csv while the input's holds, so 1k is the worst
    alone = {}
    for name in ("1k", "8k"):
        sizing.binding = [by_name[name]]
        alone[name] = sizing.search()
    assert chosen == alone["1k"]
    for group in ("load", "nmirror"):
        assert alone["8k"][group]["l"] < alone["1k"][group]["l"]


# report figures against hand values

def test_q_code_against_hand_value(tmp_path):
    chosen, lines = run("good", tmp_path)
    assert chosen["load"] == {"w": 2.1, "l": 10.5}
    assert chosen["nmirror"] == {"w": 1.875, "l": 7.5}
    sizing = sizing_of("good")

    rows = table_rows(lines, "excess phase")
    for name, f0 in (("1k", 1e3), ("8k", 8e3)):
        tail = hand_tail(f0, 20e-12, "tt")
        hand = hand_q_code(tail, f0, "tt")
        assert hand == pytest.approx(1.835, abs=0.01)
        assert sizing.excess(sizing.tt, tail, f0, chosen)[3] == pytest.approx(hand, rel=1e-3)
        assert rows[name][-1] == f"{hand:.1f}"


def test_supply_current_against_hand_value(tmp_path):
    _, lines = run("good", tmp_path)
    sizing = sizing_of("good")
    iref = 7.22e-9

    rows = table_rows(lines, "IDD (nA)")
    for corner in CORNERS:
        code = round(32 * hand_tail(2e3, loop(corner, 0.2e-12), corner) / iref)
        tail = iref * code / 32
        q = min(max(round(hand_q_code(tail, 2e3, corner)), 0), 15)

        # seven units at twice their tail, the units' bias at four, OTA D and dampbias at two damping tails each
        hand = 7 * 2 * tail + 4 * tail + 4 * tail * (16 + q) / 16 + iref
        assert sizing.supply(tail, q, iref) == pytest.approx(hand, rel=1e-3)
        assert rows[corner][:2] == [str(code), str(q)]
        assert float(rows[corner][2]) * 1e-9 == pytest.approx(hand, rel=1e-3)
    assert rows["tt"] == ["44", "2", "230.6"]


def test_hd3_against_hand_value(tmp_path):
    _, lines = run("good", tmp_path)
    sizing = sizing_of("good")
    corners = {corner["name"]: corner for corner in sizing.corners}
    rows = table_rows(lines, "1k (%)")
    for corner, (temp, *_) in CORNERS.items():
        x = 15e-3 / (2 * INPUT_N * thermal(temp))
        hand = x ** 2 / 12 * 100
        assert sizing.third_harmonic(corners[corner], INPUT_N) * 100 == pytest.approx(hand, rel=1e-3)

        # the report gives three decimals of a percent, so the hold is half of its last digit
        for value in rows[corner]:
            assert float(value) == pytest.approx(hand, abs=5e-4)
    assert rows["ss_cold"][0] == "0.516"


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
    with open(HAND, "rb") as handle:
        landed = tomllib.load(handle)

    for group in size.DECIDED:
        assert written["ota"][group] == chosen[group]
    assert written["ota"]["pmirror"] == written["ota"]["load"]
    for cell, groups in landed.items():
        for group, value in groups.items():
            if cell != "ota" or group not in size.DECIDED:
                assert written[cell][group] == value, f"{cell} {group} must be kept"
    heading = HAND.read_text().splitlines()[:3]
    assert heading[1].startswith("# widths and lengths in um")
    assert (out / "sizes.toml").read_text().splitlines()[:3] == heading

    module = generator(ROOT / "cells" / "schematic.py")
    for cell in module.PINS:
        assert (out / "cells" / cell / f"{cell}.sch").read_text() == module.sheet(cell, written)
        assert (out / "cells" / cell / f"{cell}.sym").read_text() == module.symbol(cell, module.PINS[cell])
    finger = chosen["input"]
    assert f"name=MINA1\nL={finger['l']:g}\nW={finger['w']:g}\n" in (out / "cells" / "ota" / "ota.sch").read_text()


def test_write_in_place(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(HAND, cells / "sizes.toml")
    shutil.copy(ROOT / "cells" / "schematic.py", cells / "schematic.py")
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


# the method's own figures for the hand-sized cell against its schematic simulation (OTA and bias cells, Results)

def test_landed_cell_against_simulation():
    targets = size.read_targets(ROOT / "specs" / "bpf.toml")
    corners = spice.corners(size.limits_path(targets))
    sizing = size.Sizing(targets, corners, Kit("sky130"),
                         size.Characterisation(CASES / "operating.csv", corners), size.read_sizes(HAND))
    landed = {group: sizing.landed["ota"][group] for group in size.DECIDED}
    by_name = {corner["name"]: corner for corner in corners}

    # input pair VDS in mV at the 8 kHz tail of 36.1 nA
    for name, simulated in (("tt", 196), ("ss_cold", 87), ("ff_cold", 83), ("ff_hot", 154)):
        room = sizing.headroom(by_name[name], 36.1e-9, landed)
        assert room["pair"] * 1e3 == pytest.approx(simulated, abs=12), name

    _, sigma = sizing.offset(landed, 4.51e-9)
    assert sigma * 1e3 == pytest.approx(1.25, rel=0.1)


def test_former_table_with_one_count_fails():
    with pytest.raises(size.SizeError, match=r"count of whole units for C1 and C2"):
        size.read_sizes(FORMER)


@pytest.mark.parametrize("count", ["{ C1 = 4 }", "{ C1 = 4, C2 = 0 }", "{ C1 = 4, C2 = 8.5 }", "{ C1 = 4, C2 = 8, C3 = 1 }"])
def test_garbled_capacitor_count_fails(count, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(HAND.read_text().replace("count = { C1 = 4, C2 = 8 }", f"count = {count}"))
    with pytest.raises(size.SizeError, match=r"count of whole units for C1 and C2"):
        size.read_sizes(path)
