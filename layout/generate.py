#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from voutrim import layout  # noqa: E402

if __name__ == "__main__":
    sys.exit(layout.main())
