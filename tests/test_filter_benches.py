import importlib.util

import pytest

from conftest import ROOT, committed_deck, figures, run_ngspice

IREF_2K = 7.22e-9


def generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def typical(name, folder):
    return run_ngspice(committed_deck(name), folder, name)


@pytest.mark.parametrize("name", ["bpf_idd", "bpf_tune"])
def test_committed_deck_matches_generator(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == generator(name).deck(), f"rerun benches/{name}.py"


def hand_supply(code, q_code, iref=IREF_2K):
    # five loop and input units and the damping unit each draw twice their tail, the units'
    # bias four unit currents, the damping bias two damping tails, and the DAC its reference
    tail = iref * code / 32
    damping = tail * (16 + q_code) / 16
    return 5 * 2 * tail + 2 * damping + 4 * tail + 2 * damping + iref


def test_hand_supply_at_code_40():
    assert hand_supply(40, 8) == pytest.approx(187.7e-9, rel=1e-3)


def test_supply_against_hand_sum(tmp_path):
    found = figures(typical("bpf_idd", tmp_path), ["idd_2k_ua", "f0_code_2k", "q_code_2k"])
    hand = hand_supply(found["f0_code_2k"], found["q_code_2k"])
    assert found["idd_2k_ua"] * 1e-6 == pytest.approx(hand, rel=0.05), hand


def test_tuning_ends_searched(tmp_path):
    names = [f"{name}_{tag}" for tag in ("300", "20k")
             for name in ("f0_code", "q_code", "no_f0_code", "no_q_code", "vsd_pmirror_unit")]
    found = figures(typical("bpf_tune", tmp_path), names)
    for tag in ("300", "20k"):
        assert 16 <= found[f"f0_code_{tag}"] <= 63
        assert 0 <= found[f"q_code_{tag}"] <= 15
        assert found[f"no_f0_code_{tag}"] == found[f"no_q_code_{tag}"] == 0
    assert 0 < found["vsd_pmirror_unit_300"] < found["vsd_pmirror_unit_20k"]
