#!/usr/bin/env python3
import sys
import tomllib

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
}


def build(case, gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in case["cell"]}

    for name, contents in case["cell"].items():
        cell = cells[name]
        for key, items in contents.items():
            if key == "instances":
                for item in items:
                    trans = db.DCplxTrans(1.0, item.get("rotation", 0), False, item["x"], item["y"])
                    cell.insert(db.DCellInstArray(cells[item["cell"]].cell_index(), trans))
            elif key == "labels":
                for item in items:
                    layer = layout.layer(*LAYERS[item["layer"]])
                    cell.shapes(layer).insert(db.DText(item["text"], item["x"], item["y"]))
            else:
                layer = layout.layer(*LAYERS[key])
                for left, bottom, right, top in items:
                    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))

    layout.write(gds_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: build_gds.py CASE.toml OUT.gds")
    with open(sys.argv[1], "rb") as handle:
        build(tomllib.load(handle), sys.argv[2])
