import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from voutrim import layout

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "generate.py"
CASES = sorted((ROOT / "tests" / "cases" / "layout").glob("*.toml"))
TIMEOUT = 900


def generate(arguments, output):
    command = [sys.executable, str(GENERATOR), *arguments, "--output", str(output)]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"layout generator did not finish in {TIMEOUT} s")


def mag_labels(path):
    """Labels of a .mag file in order, each with its port index or None."""
    labels = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "rlabel":
            labels.append([fields[-1], None])
        elif fields and fields[0] == "port" and labels:
            labels[-1][1] = int(fields[1])
    return labels


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_bad_size_table_stops_before_writing(case, tmp_path):
    with open(case, "rb") as handle:
        expect = tomllib.load(handle)
    output = tmp_path / "build"

    result = generate([*expect["run"]["cells"], "--sizes", str(case)], output)

    assert result.returncode != 0
    assert expect["expect"]["says"] in result.stderr
    assert not output.exists(), "the generator wrote output for a table it refused"


def test_size_change_reaches_the_script():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    sizes["ota"]["tail"] = {"w": 6, "l": 5}

    lines = layout.build_cell("ota", sizes["ota"])

    assert any("{w 6 l 5 nf 1" in line for line in lines)
    assert not any("{w 8 l 8 nf 1" in line for line in lines)


def test_build_labels_every_port(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    output = tmp_path / "build"

    cells = ["ota", "bias", "dampbias", "dac6", "dacq4", "bpf"]
    result = generate(cells, output)
    assert result.returncode == 0, result.stdout + result.stderr

    for cell in cells:
        gds = output / "gds" / f"{cell}.gds"
        assert gds.is_file() and gds.stat().st_size > 0
        assert (output / "layout" / f"{cell}.tcl").is_file()

        labels = mag_labels(output / "mag" / f"{cell}.mag")
        ports = sorted((index, name) for name, index in labels if index is not None)
        assert [name for _, name in ports] == layout.PINS[cell]
        assert [index for index, _ in ports] == list(range(1, len(layout.PINS[cell]) + 1))
        inner = {name for name, index in labels if index is None}
        assert set(layout.INNER[cell]) <= inner

    pair = (output / "mag" / "ota.mag").read_text()
    assert re.search(rf"^use {layout.PAIR} ", pair, re.MULTILINE)
    for cell in ("dac6", "dacq4"):
        top = (output / "mag" / f"{cell}.mag").read_text()
        assert re.search(rf"^use {cell}_array ", top, re.MULTILINE)

    # the filter's instances keep the schematic's names, so flat net names follow them
    uses = re.findall(r"^use (\S+)\s+(\S+)", (output / "mag" / "bpf.mag").read_text(), re.MULTILINE)
    assert sorted(uses) == sorted([
        ("ota", "xa"), ("ota", "xd"), ("ota", "xb1"), ("ota", "xb2"),
        ("ota", "xc1"), ("ota", "xc2"), ("ota", "xc3"), ("ota", "xc4"),
        ("bias", "xbias"), ("dampbias", "xdamp"), ("dac6", "xdac"), ("dacq4", "xdacq"),
        ("bpf_capacitors", "xcap"),
    ])


def test_filter_floorplan_places_every_instance():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    placed = [name for names in layout.TOP_COLUMNS.values() for name in names]
    instances = [entry[0] for entry in layout.schematic_module().bpf_instances(sizes["bpf"])]
    assert sorted(placed) == sorted(instances)


def test_filter_floorplan_refuses_a_missing_instance(monkeypatch):
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    columns = {"left": layout.TOP_COLUMNS["left"][1:], "right": layout.TOP_COLUMNS["right"]}
    monkeypatch.setattr(layout, "TOP_COLUMNS", columns)
    with pytest.raises(layout.LayoutError, match="the floorplan places"):
        layout.plan_top(sizes)


def test_filter_ports_are_labelled_at_the_top_edge():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    frames = {cell: layout.plan_cell(cell, sizes[cell])[1] for cell in layout.TOP_CELLS}

    _, lines = layout.plan_top(sizes)

    tops, metal2, labels = [], [], {}
    box = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == ["box", "values"]:
            box = [float(value[:-2]) for value in fields[2:]]
        elif fields[0] == "getcell" and fields[1] in frames:
            tops.append(box[1] + frames[fields[1]].top)
        elif fields == ["paint", "m2"]:
            metal2.append(box)
        elif fields[0] == "label":
            labels[fields[1]] = (box, lines[index + 1:index + 4])
    edge = max(tops)

    kinds = {"VDD": ("inout", "power"), "VSS": ("inout", "ground"), "BP": ("output", "signal"), "LP": ("output", "signal")}
    for number, net in enumerate(layout.PINS["bpf"], 1):
        box, commands = labels[net]
        direction, use = kinds.get(net, ("input", "signal"))
        assert box[3] == pytest.approx(edge, abs=0.001), f"{net} is labelled at y = {box[3]}, the top edge is at {edge}"
        assert any(shape[0] <= box[0] and box[2] <= shape[2] and shape[1] < box[1] and shape[3] >= box[3] - 0.001
                   for shape in metal2), f"no met2 line runs up under the label of {net}"
        assert commands == [f"port make {number}", f"port class {direction}", f"port use {use}"]
    for net in layout.INNER["bpf"]:
        assert labels[net][0][3] < edge - 1.0, f"inner net {net} is labelled at the top edge"
