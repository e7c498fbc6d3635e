#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

from gds import Failure, read_layout

DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)

# conductors from li up, each with the cut below it and the layers that carry its labels
STACK = [
    ("li", (67, 20), (66, 44), [(67, 5), (67, 16), (67, 20)]),
    ("met1", (68, 20), (67, 44), [(68, 5), (68, 16), (68, 20)]),
    ("met2", (69, 20), (68, 44), [(69, 5), (69, 16), (69, 20)]),
    ("met3", (70, 20), (69, 44), [(70, 5), (70, 16), (70, 20)]),
    ("met4", (71, 20), (70, 44), [(71, 5), (71, 16), (71, 20)]),
    ("met5", (72, 20), (71, 44), [(72, 5), (72, 16), (72, 20)]),
]
TAP_LABELS = [(65, 5), (65, 44)]

# taps further than this from the pair are not taken as a broken ring
RING_SEARCH_UM = 5.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(layout, cell, index))


def find_pair_diffusion(layout, top, pair_name):
    pair = layout.cell(pair_name)
    if pair is None or pair.cell_index() not in top.called_cells():
        raise Failure(f"cell {pair_name} is not placed in {top.name}")

    # device cells can be shared with devices outside the pair, so walk the placements of the pair itself
    own = region(layout, pair, DIFF)
    diffusion = db.Region()
    placements = db.RecursiveInstanceIterator(layout, top)
    placements.targets = [pair.cell_index()]
    for placement in placements.each():
        diffusion += own.transformed(placement.trans() * placement.inst_trans())
    if diffusion.is_empty():
        raise Failure(f"{pair_name} has no diffusion on 65/20")
    return diffusion.merged()


def find_closed_rings(ptap, diffusion, pair_name, dbu):
    rings = []
    partial = False
    # tap rows across a large array split the ring's opening, so the holes are taken together
    for polygon in ptap.each():
        holes = db.Region()
        for hole_index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole_index))))
        if holes.is_empty():
            continue
        if (diffusion - holes).is_empty():
            rings.append(polygon)
        elif not (diffusion & holes).is_empty():
            partial = True
    if rings:
        return rings

    # a broken ring still spans the pair, a stray body tap does not
    search = round(RING_SEARCH_UM / dbu)
    extent = diffusion.bbox()
    nearby = ptap & db.Region(extent.enlarged(search, search))
    if partial or (not nearby.is_empty() and extent.enlarged(1, 1).inside(nearby.bbox())):
        raise Failure(f"p-tap guard ring around {pair_name} is open: no closed loop encloses all of its diffusion")
    raise Failure(f"no p-tap guard ring around {pair_name}")


def vss_label_points(layout, top):
    points = []
    for conductor, _, _, labels in [("ptap", None, None, TAP_LABELS)] + STACK:
        for layer in labels:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == "VSS":
                    points.append((conductor, shape.text_pos))
    return points


def ring_net_is_vss(layout, top, rings, vss_points):
    layout.flatten(top.cell_index(), -1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {"ptap": netlist.make_layer(layout.layer(*TAP), "tap") & netlist.make_layer(layout.layer(*PSDM), "psdm")}
    netlist.register(conductors["ptap"], "ptap")
    netlist.connect(conductors["ptap"])
    below = conductors["ptap"]
    for name, layer, cut, _ in STACK:
        conductor = netlist.make_layer(layout.layer(*layer), name)
        via = netlist.make_layer(layout.layer(*cut), name + "_cut")
        netlist.connect(conductor)
        netlist.connect(via)
        netlist.connect(below, via)
        netlist.connect(via, conductor)
        conductors[name] = conductor
        below = conductor
    netlist.extract_netlist()

    vss_nets = set()
    for conductor, point in vss_points:
        net = netlist.probe_net(conductors[conductor], point)
        if net is not None:
            vss_nets.add(net.cluster_id)

    for ring in rings:
        piece = ring.decompose_trapezoids()[0]
        points = list(piece.each_point())
        inside = db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
        net = netlist.probe_net(conductors["ptap"], inside * layout.dbu)
        if net is not None and net.cluster_id in vss_nets:
            return True
    return False


def check(path, top_name, pair_name):
    layout = read_layout(path)
    if layout.cells() == 0:
        raise Failure(f"{path}: GDS file cannot be read (no cells)")
    top = layout.cell(top_name)
    if top is None:
        raise Failure(f"{path}: top cell {top_name} not found")
    diffusion = find_pair_diffusion(layout, top, pair_name)

    ptap = (region(layout, top, TAP) & region(layout, top, PSDM)).merged()
    rings = find_closed_rings(ptap, diffusion, pair_name, layout.dbu)

    vss_points = vss_label_points(layout, top)
    if not vss_points:
        raise Failure(f"no VSS label in top cell {top_name}")
    if not ring_net_is_vss(layout, top, rings, vss_points):
        raise Failure(f"p-tap guard ring around {pair_name} is not connected to VSS")


def main():
    parser = argparse.ArgumentParser(description="Check the substrate guard ring around a block of a cell.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="ota")
    parser.add_argument("--pair", default="ota_input_pair")
    args = parser.parse_args()
    try:
        check(args.gds, args.top, args.pair)
    except Failure as failure:
        print(f"guard ring check failed: {failure}")
        return 1
    print(f"guard ring check passed: {args.pair} is enclosed by a closed p-tap ring on VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
