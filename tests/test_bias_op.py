import re

import pytest

from conftest import OutputError, figures, header, netlist, run_ngspice

UNIT_1K = 4.51e-9
UNIT_8K = 36.1e-9
CURRENTS = {
    "1k_low": UNIT_1K / 32,
    "1k_high": UNIT_1K * 63 / 32,
    "8k_low": UNIT_8K / 32,
    "8k_high": UNIT_8K * 63 / 32,
}
OUTPUTS = ("vbn", "vcn", "vcp")
NAMES = [f"{output}_{copy}" for copy in CURRENTS for output in OUTPUTS]
TOLERANCE = 1e-3
VDD = 1.5


def inner_nets():
    text = netlist("bias").read_text()
    ports = re.search(r"(?im)^\.subckt\s+bias\s+(.*)$", text)[1].split()
    nets = set()
    for line in re.findall(r"(?im)^x\S+\s+(.*)$", text):
        nets.update(line.split()[:4])
    return sorted(nets - set(ports))


def deck(start):
    lines = ["bias operating point from one start", header(), f"vdd VDD 0 {VDD}", "vss VSS 0 0"]
    nodes = []
    for copy, current in CURRENTS.items():
        lines.append(f"idac_{copy} IDAC_{copy} VSS {current:.6g}")
        lines.append(f"xbias_{copy} VDD VSS IDAC_{copy} VBN_{copy} VCN_{copy} VCP_{copy} bias")
        nodes += [f"{port}_{copy}" for port in ("IDAC", "VBN", "VCN", "VCP")]
        nodes += [f"xbias_{copy}.{net}" for net in inner_nets()]

    lines.append(".nodeset " + " ".join(f"v({node})={start}" for node in nodes))
    lines += [".control", "op"]
    for copy in CURRENTS:
        for output in OUTPUTS:
            lines.append(f"let {output}_{copy} = v({output}_{copy})")
    lines += ["print " + " ".join(NAMES), ".endc", ".end", ""]
    return "\n".join(lines)


def disagreements(first, second, names=NAMES, tolerance=TOLERANCE):
    """Names whose values in two ngspice logs differ by more than the tolerance, with the difference."""
    one = figures(first, names)
    other = figures(second, names)
    return {name: other[name] - one[name] for name in names if abs(other[name] - one[name]) > tolerance}


@pytest.fixture(scope="module")
def starts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_op")
    low = run_ngspice(deck(0), folder / "low")
    high = run_ngspice(deck(VDD), folder / "high")
    return low, high


def test_one_operating_point(starts):
    low, high = starts
    assert disagreements(low, high) == {}


def test_bias_follows_current(starts):
    order = sorted(CURRENTS, key=CURRENTS.get)
    for text in starts:
        values = figures(text, NAMES)
        vbn = [values[f"vbn_{copy}"] for copy in order]
        assert vbn == sorted(vbn) and vbn[0] < vbn[-1], vbn


# the comparison itself

def log(values):
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\n"


BASE = {name: 0.5 + 0.01 * index for index, name in enumerate(NAMES)}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("step, agree", [(1.1e-3, False), (-1.1e-3, False), (0.9e-3, True), (-0.9e-3, True)])
def test_comparison_tolerance(step, agree, swap):
    moved = dict(BASE, vcn_8k_high=BASE["vcn_8k_high"] + step)
    first, second = (log(moved), log(BASE)) if swap else (log(BASE), log(moved))
    found = disagreements(first, second)
    if agree:
        assert found == {}
    else:
        assert list(found) == ["vcn_8k_high"]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "empty"])
def test_comparison_refuses_bad_output(damage, swap):
    text = log(BASE)
    bad = {
        "missing": text.replace("vcp_1k_low", "vcp_1k_lo"),
        "garbled": text.replace("vbn_8k_low = 5", "vbn_8k_low = 5x", 1),
        "nan": re.sub(r"(?m)^(vcn_1k_high = ).*$", r"\1nan", text),
        "empty": "",
    }[damage]
    assert bad != text
    first, second = (bad, text) if swap else (text, bad)
    with pytest.raises(OutputError):
        disagreements(first, second)
