import pathlib

import pytest

from voutrim import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CASES = ROOT / "tests" / "cases" / "char"


def test_corners_of_the_limits_file():
    found = spice.corners(LIMITS)
    assert [corner["name"] for corner in found] == [
        "tt", "ss_cold", "ff_hot", "ss_cold_fast_passives", "ff_hot_slow_passives",
        "tt_cold", "tt_hot", "ss_hot", "ff_cold",
    ]
    by_name = {corner["name"]: corner for corner in found}
    assert by_name["tt"] == {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 27.0, "kit": "sky130",
                             "res": "nom", "cap": "nom"}
    assert by_name["ss_cold"]["temp"] == -40.0
    assert (by_name["ff_hot"]["res"], by_name["ff_hot"]["cap"]) == ("low", "low")
    assert (by_name["ff_hot_slow_passives"]["res"], by_name["ff_hot_slow_passives"]["cap"]) == ("high", "high")
    assert by_name["ff_hot"]["process"] == "ff"
    assert {corner["temp"] for corner in found} == {27.0, -40.0, 85.0}


def test_chosen_corners_keep_their_order():
    assert [corner["name"] for corner in spice.corners(LIMITS, ["tt_hot", "tt"])] == ["tt_hot", "tt"]


def test_unknown_corner():
    with pytest.raises(spice.SpiceError, match="no corner foo"):
        spice.corners(LIMITS, ["tt", "foo"])


def test_corner_without_temp():
    with pytest.raises(spice.SpiceError, match="corner ss_cold has no temp"):
        spice.corners(CASES / "no_temp.limits.toml")


def test_file_that_is_not_toml():
    with pytest.raises(spice.SpiceError, match="not TOML"):
        spice.corners(CASES / "not_toml.toml")


def test_missing_limits_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="no limits file"):
        spice.corners(tmp_path / "absent.limits.toml")


def test_kit_nokit(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit 'nokit' is not one of sky130"):
        spice.kit_root("nokit")
    with pytest.raises(spice.SpiceError, match="kit 'nokit'"):
        spice.model_library("nokit")

    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(spice.SpiceError, match="kit 'nokit'"):
        spice.corners(limits)


def test_model_library_of_the_kit():
    assert spice.model_library("sky130").name == "sky130.lib.spice"


def test_printed_values():
    output = "Circuit: probe\ngain_db = 8.123400e+01\n  vds_in = 1.500000e-01\n"
    assert spice.printed(output, ["gain_db", "vds_in"]) == {"gain_db": 81.234, "vds_in": 0.15}


def test_printed_name_in_upper_case():
    assert spice.printed("gain_db = 8.1e+01\n", ["GAIN_DB"]) == {"GAIN_DB": 81.0}


def test_printed_missing_name():
    with pytest.raises(spice.SpiceError, match="printed no vds_in"):
        spice.printed("gain_db = 8.1e+01\n", ["gain_db", "vds_in"])


def test_printed_twice():
    with pytest.raises(spice.SpiceError, match="gain_db printed twice"):
        spice.printed("gain_db = 8.1e+01\ngain_db = 8.2e+01\n", ["gain_db"])


@pytest.mark.parametrize("value", ["8.1e+0l", "1.2.3", "nan", "1e999"])
def test_printed_garbled_number(value):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.printed(f"gain_db = {value}\n", ["gain_db"])


def test_run_with_a_deck_that_ngspice_rejects(tmp_path):
    deck = "deck with a device of no model\nvd d 0 1\nvg g 0 1\nm1 d g 0 0 nomodel w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="rejected.sp"):
        spice.run(deck, tmp_path / "run", "rejected", timeout=60)
    output = (tmp_path / "run" / "rejected.out").read_text()
    assert "nomodel" in output
