import pytest

from conftest import figures, header, run_ngspice

VCM = 0.70
STEP = 10e-3
UNIT_1K = 4.51e-9

# the tail carries 4.51 nA, so 10 mV gives about 0.6 nA and leakage stays far below this
LEAST = 0.1e-9

NAMES = ["inp_up", "inp_down", "inn_up", "inn_down"]


def deck():
    return "\n".join([
        "ota output current sign",
        header(),
        "vdd VDD 0 1.5",
        "vss VSS 0 0",
        f"vcm CM VSS {VCM}",
        f"idac IDAC VSS {UNIT_1K}",
        "xbias VDD VSS IDAC VBN VCN VCP bias",
        "vstep STEP CM 0",

        # step on INP in one copy, on INN in the other
        "xinp VDD VSS STEP CM OUT_INP VBN VCN VCP ota",
        "xinn VDD VSS CM STEP OUT_INN VBN VCN VCP ota",
        f"vhold_inp OUT_INP VSS {VCM}",
        f"vhold_inn OUT_INN VSS {VCM}",

        ".control",
        f"dc vstep {-STEP} {STEP} {2 * STEP}",
        "let inp_down = i(vhold_inp)[0]",
        "let inp_up = i(vhold_inp)[1]",
        "let inn_down = i(vhold_inn)[0]",
        "let inn_up = i(vhold_inn)[1]",
        "print " + " ".join(NAMES),
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    text = run_ngspice(deck(), tmp_path_factory.mktemp("ota_sign"))
    return figures(text, NAMES)


# ngspice counts a source's current from its + node through the source, so a
# positive i(vhold) is current that leaves OUT and enters the holding source

@pytest.mark.parametrize("name, sign", [
    ("inp_up", 1), ("inp_down", -1),
    ("inn_up", -1), ("inn_down", 1),
])
def test_output_current_sign(currents, name, sign):
    assert sign * currents[name] > LEAST, currents
