import re

import pytest

from conftest import ROOT, committed_deck, figures, models, netlist, run_ngspice
from voutrim import refine
from voutrim.filterbench import filter_lines

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VT_27 = BOLTZMANN * 300.15 / CHARGE

# OTA D's largest tail, all four bits of dacq4 on
Q_CODE = 15

# refine's headroom figure and the device of OTA D whose own VDS it is; ngspice gives a PMOS its VSD there
DEVICES = {
    "pair_vds": ("xmina1", "nfet"),
    "tail_vds": ("xmtail", "nfet"),
    "pmirror_a_vsd": ("xmpmira", "pfet"),
    "pmirror_b_vsd": ("xmpmirb", "pfet"),
    "nmirror_vds": ("xmnmiro", "nfet"),
}


@pytest.fixture(scope="module")
def setup():
    return refine.setup_for(ROOT / "specs" / "bpf.toml", ROOT / "cells" / "sizes.toml")


@pytest.fixture(scope="module")
def refined(setup, tmp_path_factory):
    """Refine's own figures of the adopted unit at tt, from its deck on the built filter netlist."""
    corner = next(corner for corner in setup.corners if corner["name"] == "tt")
    assert (corner["vdd"], corner["temp"]) == (1.5, 27), "the second simulations run at 1.5 V and 27 °C"
    landed = setup.landed["ota"]
    groups = {group: {key: float(landed[group][key]) for key in ("w", "l")} for group in refine.GROUPS}
    return refine.simulate(setup, groups, corner, netlist("bpf"), tmp_path_factory.mktemp("refine"))


# open-loop gain against the ota_ac bench

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    ota = f".include {netlist('ota')}"
    deck = committed_deck("ota_ac", "ota").replace(ota, f"{ota}\n.include {netlist('bias')}", 1)
    output = run_ngspice(deck, tmp_path_factory.mktemp("ota_ac"), "ota_ac")
    return figures(output, ["gain_1k_db", "gain_8k_db"])


@pytest.mark.parametrize("tag", ["1k", "8k"])
def test_gain_against_the_ota_bench(setup, refined, bench, tag):
    text = (ROOT / "benches" / "ota_ac.sp").read_text()
    tail = re.search(rf"(?m)^\.param iunit_{tag}=(\S+)n\s*$", text)
    assert tail, f"benches/ota_ac.sp sets no iunit_{tag} in nA"
    assert float(tail.group(1)) * 1e-9 == pytest.approx(refine.unit_tail(setup, tag), rel=2e-3)

    assert refined[f"gain_{tag}_db"] == pytest.approx(bench[f"gain_{tag}_db"], abs=0.5)


# OTA D's headroom against the 20 kHz filter at Q code 15

def filter_deck(setup):
    lines = [
        "ota d of the 20 khz filter at its largest tail",
        f".lib {models()} tt",
        f".include {netlist('bpf')}",
        ".option gmin=1e-15",
        "",
        ".param vdd=1.5",
        f".param vcm={setup.targets['vcm']:g}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vcm VCM VSS {vcm}",
        "vin VIN VCM dc 0 ac 1",
        "",
        *filter_lines("20k", f"{setup.iref('20k'):.6g}", "VIN", refine.F0_CODE, Q_CODE),
        "",
        ".control",
        "op",
    ]
    for name, (instance, kind) in DEVICES.items():
        lines.append(f"let {name} = @m.x20k.xd.{instance}.msky130_fd_pr__{kind}_01v8[vds]")
    lines += ["print " + " ".join(DEVICES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def filtered(setup, tmp_path_factory):
    output = run_ngspice(filter_deck(setup), tmp_path_factory.mktemp("filter_20k"), "filter_20k")
    return figures(output, list(DEVICES))


def test_pair_vds_against_the_filter(refined, filtered):
    assert refined["pair_vds_vt"] * VT_27 == pytest.approx(filtered["pair_vds"], abs=2e-3)


# a tail of one unit moves these figures by 17 mV or more, and an ideal tail of 31/16 by 1.2 mV to 2.8 mV
@pytest.mark.parametrize("name", list(DEVICES))
def test_headroom_against_the_filter(refined, filtered, name):
    assert refined[f"{name}_vt"] * VT_27 == pytest.approx(filtered[name], abs=1e-3)
