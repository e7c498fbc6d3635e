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


@pytest.mark.parametrize("cell", ["ota", "bias"])
def test_committed_views_match_generator(cell):
    module = generator()
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    builders = {"ota": module.ota_devices, "bias": module.bias_devices}
    devices = builders[cell](sizes[cell])

    schematic = module.schematic(cell, module.PINS[cell], devices, sizes[cell])
    symbol = module.symbol(cell, module.PINS[cell])
    assert (ROOT / "cells" / cell / f"{cell}.sch").read_text() == schematic, "rerun cells/schematic.py"
    assert (ROOT / "cells" / cell / f"{cell}.sym").read_text() == symbol, "rerun cells/schematic.py"
