import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, netlist

PORTS = {
    "ota": "VDD VSS INP INN OUT VBN VCN VCP",
    "bias": "VDD VSS IDAC VBN VCN VCP",
    "dampbias": "VDD VSS IDAC VBN",
    "dac6": "VSS IREF IDAC F0 F1 F2 F3 F4 F5",
    "dacq4": "VSS VBN IDAC Q0 Q1 Q2 Q3",
}

# name: (type, size group, drain, gate, source)
DEVICES = {
    "ota": {
        "XMLOADA": ("pfet", "load", "DA", "DA", "VDD"),
        "XMPMIRA": ("pfet", "pmirror", "PC", "DA", "VDD"),
        "XMPMIRB": ("pfet", "pmirror", "PB", "DB", "VDD"),
        "XMLOADB": ("pfet", "load", "DB", "DB", "VDD"),
        "XMPCAS": ("pfet", "pcascode", "OUT", "VCP", "PC"),
        "XMPCASB": ("pfet", "pcascode", "NM", "VCP", "PB"),
        "XMNCAS": ("nfet", "ncascode", "OUT", "VCN", "NC"),
        "XMNMIRO": ("nfet", "nmirror", "NC", "NM", "VSS"),
        "XMNMIRD": ("nfet", "nmirror", "NM", "NM", "VSS"),
        "XMTAIL": ("nfet", "tail", "TAIL", "VBN", "VSS"),
        **{f"XMINA{index}": ("nfet", "input", "DA", "INP", "TAIL") for index in range(1, 5)},
        **{f"XMINB{index}": ("nfet", "input", "DB", "INN", "TAIL") for index in range(1, 5)},
    },
    "bias": {
        "XMTURN": ("pfet", "turnaround", "IDAC", "IDAC", "VDD"),
        "XMPMIRN": ("pfet", "pmirror", "VBN", "IDAC", "VDD"),
        "XMPMIRC": ("pfet", "pmirror", "VCN", "IDAC", "VDD"),
        "XMVCP": ("pfet", "vcp", "VCP", "VCP", "VDD"),
        "XMVCNC": ("nfet", "vcn_cascode", "VCN", "VCN", "NX"),
        "XMVBN": ("nfet", "vbn", "VBN", "VBN", "VSS"),
        "XMVCNM": ("nfet", "vcn_mirror", "NX", "NX", "VSS"),
        "XMVCPS": ("nfet", "vcp_sink", "VCP", "VBN", "VSS"),
    },
    "dampbias": {
        "XMTURN": ("pfet", "turnaround", "IDAC", "IDAC", "VDD"),
        "XMPMIR": ("pfet", "pmirror", "VBN", "IDAC", "VDD"),
        "XMVBN": ("nfet", "vbn", "VBN", "VBN", "VSS"),
    },
    "dac6": {
        **{f"XMREF{index}": ("nfet", "unit", "IREF", "IREF", "VSS") for index in range(1, 33)},
        **{f"XMU{bit}_{index}": ("nfet", "unit", f"D{bit}", "IREF", "VSS") for bit in range(6) for index in range(1, 2 ** bit + 1)},
        **{f"XMSW{bit}": ("nfet", "switch", "IDAC", f"F{bit}", f"D{bit}") for bit in range(6)},
    },
    "dacq4": {
        "XMFIX": ("nfet", "fixed", "IDAC", "VBN", "VSS"),
        **{f"XMTOP{bit}_{index}": ("nfet", "sixteenth", f"S{bit}", "VBN", f"M{bit}") for bit in range(4) for index in range(1, 2 ** bit + 1)},
        **{f"XMBOT{bit}_{index}": ("nfet", "sixteenth", f"M{bit}", "VBN", "VSS") for bit in range(4) for index in range(1, 2 ** bit + 1)},
        **{f"XMSW{bit}": ("nfet", "switch", "IDAC", f"Q{bit}", f"S{bit}") for bit in range(4)},
    },
}

# instance: (cell, nets in port order)
FILTER = {
    "xa": ("ota", "VDD VSS VIN VCM BP VBN VCN VCP"),
    "xd": ("ota", "VDD VSS VCM BP BP VBND VCN VCP"),
    "xb1": ("ota", "VDD VSS BP VCM LP VBN VCN VCP"),
    "xb2": ("ota", "VDD VSS BP VCM LP VBN VCN VCP"),
    "xc1": ("ota", "VDD VSS VCM LP BP VBN VCN VCP"),
    "xc2": ("ota", "VDD VSS VCM LP BP VBN VCN VCP"),
    "xc3": ("ota", "VDD VSS VCM LP BP VBN VCN VCP"),
    "xc4": ("ota", "VDD VSS VCM LP BP VBN VCN VCP"),
    "xbias": ("bias", "VDD VSS IDAC VBN VCN VCP"),
    "xdamp": ("dampbias", "VDD VSS IDAMP VBND"),
    "xdac": ("dac6", "VSS IREF IDAC F0 F1 F2 F3 F4 F5"),
    "xdacq": ("dacq4", "VSS VBN IDAMP Q0 Q1 Q2 Q3"),
}
FILTER_PORTS = "VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3"


def sizes():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


def cards(cell):
    text = netlist(cell).read_text().replace("\n+", " ")
    return [line.strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def subckt(cell):
    lines = cards(cell)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    assert len(starts) == 1, f"{cell}: expected one .subckt, found {len(starts)}"
    end = lines.index(".ends")
    return lines[starts[0]], lines[starts[0] + 1:end], lines[:starts[0]] + lines[end + 1:]


def parameters(card):
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card))


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(cell):
    line, _, _ = subckt(cell)
    assert line.split()[1:] == [cell, *PORTS[cell].split()]


@pytest.mark.parametrize("cell", PORTS)
def test_kit_devices_only(cell):
    _, body, outside = subckt(cell)
    assert outside == [], f"{cell}: cards outside the subcircuit: {outside}"
    for card in body:
        words = card.split()
        assert words[0][0].upper() == "X", f"{cell}: not a kit device: {card}"
        assert words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"), card


@pytest.mark.parametrize("cell", PORTS)
def test_devices_and_sizes(cell):
    _, body, _ = subckt(cell)
    table = sizes()[cell]
    found = {}
    for card in body:
        words = card.split()
        found[words[0]] = card
    assert sorted(found) == sorted(DEVICES[cell]), f"{cell}: devices differ"

    for name, (kind, group, drain, gate, source) in DEVICES[cell].items():
        words = found[name].split()
        bulk = "VDD" if kind == "pfet" else "VSS"
        assert words[1:6] == [drain, gate, source, bulk, f"sky130_fd_pr__{kind}_01v8"], found[name]

        values = parameters(found[name])
        assert float(values["W"]) == pytest.approx(table[group]["w"]), name
        assert float(values["L"]) == pytest.approx(table[group]["l"]), name
        assert values["nf"] == "1" and values["mult"] == "1" and values["m"] == "1", name

    if cell == "ota":
        assert sum(name.startswith("XMINA") for name in found) == table["input"]["fingers"]


def test_filter_instances_and_capacitors():
    lines = cards("bpf")
    start = lines.index(".subckt bpf " + FILTER_PORTS)
    end = lines.index(".ends", start)
    body = lines[start + 1:end]

    instances = {line.split()[0]: line.split() for line in body if line.startswith("x")}
    assert sorted(instances) == sorted(FILTER)
    for name, (cell, nets) in FILTER.items():
        assert instances[name][1:] == [*nets.split(), cell], name
        assert "m=" not in " ".join(instances[name]), f"{name}: m= on an own subcircuit"

    # C1 of 20 pF on BP and C2 of 40 pF on LP, top plate on the node and bottom plate on VSS
    table = sizes()["bpf"]["capacitor"]
    counts = table["count"]
    capacitors = [line.split() for line in body if line.startswith("XC")]
    assert len(capacitors) == counts["C1"] + counts["C2"]
    assert sorted(words[1] for words in capacitors) == ["BP"] * counts["C1"] + ["LP"] * counts["C2"]
    for words in capacitors:
        assert words[2:4] == ["VSS", "sky130_fd_pr__cap_mim_m3_1"], words
        values = parameters(" ".join(words))
        assert float(values["W"]) == table["w"] and float(values["L"]) == table["l"] and values["m"] == "1"
    unit = 2e-15 * (table["w"] + 0.15) * (table["l"] + 0.15)
    assert counts["C1"] * unit == pytest.approx(20e-12, rel=0.01)
    assert counts["C2"] * unit == pytest.approx(40e-12, rel=0.01)

    assert len(body) == len(FILTER) + counts["C1"] + counts["C2"], "cards other than the instances and capacitors"


def export(tmp_path, *cells, environment=None):
    output = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "voutrim.netlist", *cells, "--output", str(output)],
        capture_output=True, text=True, timeout=180, cwd=ROOT,
        env=environment if environment is not None else dict(os.environ),
    )
    written = sorted(output.rglob("*")) if output.exists() else []
    return result, written


@pytest.mark.parametrize("cells", [["missing_cell"], ["ota", "missing_cell"]])
def test_unknown_cell(tmp_path, cells):
    result, written = export(tmp_path, *cells)
    assert result.returncode != 0
    assert "missing_cell" in result.stderr
    assert written == []


def test_missing_pdk_root(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result, written = export(tmp_path, "ota", "bias", environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert written == []


def test_missing_xschemrc(tmp_path):
    empty = tmp_path / "pdk"
    (empty / "sky130A").mkdir(parents=True)
    result, written = export(tmp_path, "ota", "bias", environment=dict(os.environ, PDK_ROOT=str(empty)))
    assert result.returncode != 0
    assert "xschemrc" in result.stderr
    assert written == []
