import importlib.util
import math
import re

import pytest

from conftest import ROOT, committed_deck, figures, run_ngspice

# n of the 13.85/1 input finger at the 1 kHz unit tail and its own source-bulk voltage, tt 27 °C,
# printed by bpf_model in the adoption run (Band-pass filter, section Model)
N_1K = 1.356
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def generator():
    spec = importlib.util.spec_from_file_location("bpf_ac", ROOT / "benches" / "bpf_ac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_deck_matches_generator():
    assert (ROOT / "benches" / "bpf_ac.sp").read_text() == generator().deck(), "rerun benches/bpf_ac.py"


def capacitance():
    """C1, which sets f0 = 2 Gu / (2 pi C1) with two B units, four C units and C2 = 2 C1."""
    import tomllib
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        unit = tomllib.load(handle)["bpf"]["capacitor"]
    assert unit["count"]["C2"] == 2 * unit["count"]["C1"]
    # 2 fF/um2 on the drawn size grown by 0.15 um, the kit's nominal MIM
    return unit["count"]["C1"] * 2e-15 * (unit["w"] + 0.15) * (unit["l"] + 0.15)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    deck = committed_deck("bpf_ac")
    return run_ngspice(deck, tmp_path_factory.mktemp("bpf_ac"), "bpf_ac")


def readings(text, name):
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    assert len(values) == 2, f"{name}: expected a loaded and an unloaded reading, found {values}"
    return [float(value) for value in values]


def test_both_readings_found(typical):
    for tag in ("1k", "8k"):
        assert readings(typical, f"no_code_{tag}") == [0, 0]
        for name in (f"f0_{tag}_hz", f"q_{tag}", f"gain_{tag}_db"):
            assert all(math.isfinite(value) for value in readings(typical, name))


def test_load_lowers_f0_by_one_percent(typical):
    # 0.2 pF on C1 (20 pF) and on C2 (40 pF) lowers f0 by about 0.75 %
    for tag in ("1k", "8k"):
        loaded, unloaded = readings(typical, f"f0_{tag}_hz")
        assert 0.005 < 1 - loaded / unloaded < 0.015, (tag, loaded, unloaded)


def test_f0_against_hand_calculation(typical):
    code = figures(typical, ["f0_code_1k"])["f0_code_1k"]
    idac = 3.61e-9 * code / 32
    thermal = BOLTZMANN * 300.15 / CHARGE
    hand = idac / (2 * math.pi * N_1K * thermal * capacitance())
    _, unloaded = readings(typical, "f0_1k_hz")
    assert unloaded == pytest.approx(hand, rel=0.10), (code, hand)


def test_search_keeps_codes_in_the_window(typical):
    found = figures(typical, [f"{name}_{tag}" for tag in ("1k", "8k")
                              for name in ("f0_code", "q_code", "analyses", "no_f0_code", "no_q_code")])
    for tag in ("1k", "8k"):
        assert 16 <= found[f"f0_code_{tag}"] <= 63
        assert 0 <= found[f"q_code_{tag}"] <= 15
        assert found[f"analyses_{tag}"] == 16
        assert found[f"no_f0_code_{tag}"] == found[f"no_q_code_{tag}"] == 0


def test_deck_probes_no_inner_net():
    # a fault runs this deck on the extracted filter, where only the top cell's nets can be read
    deck = (ROOT / "benches" / "bpf_ac.sp").read_text()
    assert re.findall(r"\bv\(\s*\w+\.", deck) == []
    assert re.findall(r"@\w*\.", deck) == []
    assert "vds_pair" not in deck


def test_deck_with_probes_fails():
    with pytest.raises(ValueError, match="bpf_thd"):
        generator().deck(probes=True)
