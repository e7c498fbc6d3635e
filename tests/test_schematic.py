import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("schematic", ROOT / "cells" / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["ota", "bias", "dampbias", "dac6", "dacq4", "bpf"])
def test_committed_views_match_generator(cell):
    module = generator()
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)

    schematic = module.sheet(cell, sizes)
    symbol = module.symbol(cell, module.PINS[cell])
    assert (ROOT / "cells" / cell / f"{cell}.sch").read_text() == schematic, "rerun cells/schematic.py"
    assert (ROOT / "cells" / cell / f"{cell}.sym").read_text() == symbol, "rerun cells/schematic.py"
