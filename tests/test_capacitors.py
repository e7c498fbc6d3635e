import copy
import pathlib
import re
import tomllib

import pytest

from voutrim import capacitors, layout
from voutrim.layout import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table():
    with open(ROOT / "cells" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)["bpf"]


@pytest.fixture(scope="module")
def block(table):
    return capacitors.capacitor_array(table, layout.Script())


def with_capacitor(table, **changes):
    changed = copy.deepcopy(table)
    changed["capacitor"].update(changes)
    return changed


def centroids(units):
    sums = {}
    for node, x, y in units:
        total = sums.setdefault(node, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {node: (x / count, y / count, count) for node, (x, y, count) in sums.items()}


# placement

def test_design_counts_share_one_centroid(table):
    counts = table["capacitor"]["count"]
    grid = capacitors.capacitor_grid(counts)

    assert sum(line.count("C1") for line in grid) == counts["C1"] == 11
    assert sum(line.count("C2") for line in grid) == counts["C2"] == 22
    found = capacitors.grid_centroids(grid)
    # exact fractions of a pitch, so equal means the same point
    assert found["C1"] == found["C2"]


@pytest.mark.parametrize("first", range(1, 14))
@pytest.mark.parametrize("ratio", [1, 2])
def test_every_count_is_balanced_or_refused(first, ratio):
    counts = {"C1": first, "C2": ratio * first}
    try:
        grid = capacitors.capacitor_grid(counts)
    except LayoutError as error:
        assert re.search(r"more than the 9 of the array|cannot share one centroid", str(error))
        return
    found = capacitors.grid_centroids(grid)
    assert found["C1"] == found["C2"]
    assert [sum(line.count(node) for line in grid) for node in ("C1", "C2")] == [first, ratio * first]


def test_each_column_holds_one_node(table):
    grid = capacitors.capacitor_grid(table["capacitor"]["count"])
    nodes = capacitors.column_nodes(grid)

    assert len(grid) == 4
    assert sorted(nodes) == ["C1"] * 3 + ["C2"] * 6
    for column, node in enumerate(nodes):
        assert {line[column] for line in grid} <= {node, None}


def test_array_is_as_wide_as_the_nodes_need():
    # 3 and 6 units take one column and two of four rows
    grid = capacitors.capacitor_grid({"C1": 3, "C2": 6})
    assert [len(line) for line in grid] == [3] * 4
    assert sum(line.count(None) for line in grid) == 3


def test_largest_counts_that_fit_are_accepted():
    # 12 and 24 fill the 36 slots of 4 x 9, and the design's 11 and 22 leave three dummies
    grid = capacitors.capacitor_grid({"C1": 12, "C2": 24}, 4, 9)
    assert sum(line.count(None) for line in grid) == 0
    grid = capacitors.capacitor_grid({"C1": 11, "C2": 22}, 4, 9)
    assert sum(line.count(None) for line in grid) == 3


@pytest.mark.parametrize("counts", [{"C1": 13, "C2": 24}, {"C1": 12, "C2": 25}])
def test_one_column_past_the_array_is_refused(counts):
    total = counts["C1"] + counts["C2"]
    with pytest.raises(LayoutError, match=rf"{total} capacitor units .* need 10 columns of 4, more than the 9 of the array"):
        capacitors.capacitor_grid(counts, 4, 9)


def test_columns_past_the_array_are_refused_with_slots_to_spare():
    # 34 units fit 36 slots, but 13 and 21 need 4 and 6 columns of 4
    with pytest.raises(LayoutError, match=r"34 capacitor units \(C1 13, C2 21\) need 10 columns of 4"):
        capacitors.capacitor_grid({"C1": 13, "C2": 21}, 4, 9)


def test_full_array_cannot_balance_by_columns():
    # 12 a node fills 4 x 6, and no three of columns 0 to 5 add up to half of 15
    with pytest.raises(LayoutError, match="C1 of 12 and C2 of 12 units cannot share one centroid in 4 x 6"):
        capacitors.capacitor_grid({"C1": 12, "C2": 12}, 4, 9)


def test_smallest_counts_that_balance_are_accepted_and_one_less_refused():
    grid = capacitors.capacitor_grid({"C1": 3, "C2": 6}, 4, 9)
    assert sum(line.count(None) for line in grid) == 3
    with pytest.raises(LayoutError, match="C1 of 2 and C2 of 4 units cannot share one centroid"):
        capacitors.capacitor_grid({"C1": 2, "C2": 4}, 4, 9)


@pytest.mark.parametrize("count", [0, -1, True, 11.0, "11", None])
@pytest.mark.parametrize("node", ["C1", "C2"])
def test_garbled_count_is_refused(count, node):
    counts = {"C1": 11, "C2": 22, node: count}
    with pytest.raises(LayoutError, match=f"capacitor count of {node}: .* is not a positive whole number"):
        capacitors.capacitor_grid(counts)


@pytest.mark.parametrize("counts", [11, [11, 22], "11", None])
def test_count_not_a_table_is_refused(counts):
    with pytest.raises(LayoutError, match="is not a table of units a node"):
        capacitors.capacitor_grid(counts)


def test_unknown_or_missing_node_is_refused():
    with pytest.raises(LayoutError, match="capacitor count names C3 and lacks no node"):
        capacitors.capacitor_grid({"C1": 11, "C2": 22, "C3": 1})
    with pytest.raises(LayoutError, match="capacitor count names no unknown node and lacks C2"):
        capacitors.capacitor_grid({"C1": 11})


def test_unknown_node_in_the_grid_is_refused(table):
    counts = table["capacitor"]["count"]
    grid = capacitors.capacitor_grid(counts)
    row, column = next((row, column) for row, line in enumerate(grid) for column, node in enumerate(line) if node is None)
    grid[row][column] = "C3"

    with pytest.raises(LayoutError, match="capacitor grid holds unknown nodes C3"):
        capacitors.check_grid(grid, counts)


@pytest.mark.parametrize("node", ["C1", "C2"])
def test_moved_unit_is_refused(table, node):
    # a unit taken to its own column's dummy slot, from the far end of the column
    counts = table["capacitor"]["count"]
    grid = capacitors.capacitor_grid(counts)
    nodes = capacitors.column_nodes(grid)
    column = next(column for column, name in enumerate(nodes) if name == node and any(line[column] is None for line in grid))
    free = next(row for row, line in enumerate(grid) if line[column] is None)
    mover = max((row for row, line in enumerate(grid) if line[column] == node), key=lambda row: abs(row - free))
    grid[free][column], grid[mover][column] = node, None

    with pytest.raises(LayoutError, match="capacitor centroids differ"):
        capacitors.check_grid(grid, counts)


def test_mixed_column_is_refused(table):
    counts = table["capacitor"]["count"]
    grid = capacitors.capacitor_grid(counts)
    nodes = capacitors.column_nodes(grid)
    first, second = nodes.index("C1"), nodes.index("C2")
    row = next(row for row, line in enumerate(grid) if line[first] and line[second])
    grid[row][first], grid[row][second] = grid[row][second], grid[row][first]

    with pytest.raises(LayoutError, match="holds C1, C2, not one node"):
        capacitors.check_grid(grid, counts)


@pytest.mark.parametrize("node", ["C1", "C2"])
def test_unit_count_short_is_refused(table, node):
    counts = table["capacitor"]["count"]
    grid = capacitors.capacitor_grid(counts)
    row, column = next((row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == node)
    grid[row][column] = None

    with pytest.raises(LayoutError, match=r"capacitor grid holds .*, not the units \{'C1': 11, 'C2': 22\}"):
        capacitors.check_grid(grid, counts)


def test_swapped_counts_are_refused(table):
    # the design's grid read with the nodes' counts the other way round
    grid = capacitors.capacitor_grid(table["capacitor"]["count"])
    with pytest.raises(LayoutError, match="not the units"):
        capacitors.check_grid(grid, {"C1": 22, "C2": 11})


# sizes

@pytest.mark.parametrize("key", ["w", "l"])
def test_widest_unit_is_accepted_and_wider_refused(table, key):
    capacitors.capacitor_array(with_capacitor(table, **{key: 30}), layout.Script())
    with pytest.raises(LayoutError, match=rf"bpf\.capacitor\.{key}: \w+ 30\.01 um is outside the kit's 2 to 30 um"):
        capacitors.capacitor_array(with_capacitor(table, **{key: 30.01}), layout.Script())


def test_shortest_unit_is_accepted_and_shorter_refused(table):
    capacitors.capacitor_array(with_capacitor(table, l=2), layout.Script())
    with pytest.raises(LayoutError, match=r"bpf\.capacitor\.l: length 1\.99 um is outside the kit's 2 to 30 um"):
        capacitors.capacitor_array(with_capacitor(table, l=1.99), layout.Script())


def test_narrowest_unit_is_accepted_and_narrower_refused(table):
    # a strip 0.6 um wide over a dummy of 2.25 um keeps 0.3 um from the dummy's 0.33 um contact
    capacitors.capacitor_array(with_capacitor(table, w=2.25), layout.Script())
    with pytest.raises(LayoutError, match=r"bpf\.capacitor\.w: width 2\.24 um leaves 0\.295 um between a strip"):
        capacitors.capacitor_array(with_capacitor(table, w=2.24), layout.Script())
    with pytest.raises(LayoutError, match=r"bpf\.capacitor\.w: width 1\.99 um is outside the kit's 2 to 30 um"):
        capacitors.capacitor_array(with_capacitor(table, w=1.99), layout.Script())


def test_size_off_the_grid_is_refused(table):
    with pytest.raises(LayoutError, match=r"bpf\.capacitor\.w: width 29\.995 um is off the 0\.01 um grid"):
        capacitors.capacitor_array(with_capacitor(table, w=29.995), layout.Script())


@pytest.mark.parametrize(
    "changes, says",
    [
        ({"w": "30"}, r"bpf\.capacitor\.w: width '30' is not a number"),
        ({"l": float("nan")}, r"bpf\.capacitor\.l: length nan is not a number"),
        ({"w": True}, r"bpf\.capacitor\.w: width True is not a number"),
        ({"count": 11}, r"bpf\.capacitor\.count: 11 is not a table of units a node"),
        ({"count": {"C1": 11.0, "C2": 22}}, r"bpf\.capacitor\.count\.C1: 11\.0 is not a positive whole number"),
        ({"count": {"C1": 11, "C2": 0}}, r"bpf\.capacitor\.count\.C2: 0 is not a positive whole number"),
        ({"count": {"C1": 11, "C2": "22"}}, r"bpf\.capacitor\.count\.C2: '22' is not a positive whole number"),
        ({"count": {"C1": 11}}, r"bpf\.capacitor\.count\.C2: units are missing"),
        ({"count": {"C1": 11, "C2": 22, "C3": 1}}, r"bpf\.capacitor\.count\.C3: unknown node"),
    ],
)
def test_garbled_size_is_refused(table, changes, says):
    with pytest.raises(LayoutError, match=says):
        capacitors.capacitor_array(with_capacitor(table, **changes), layout.Script())


def test_missing_size_is_refused(table):
    changed = copy.deepcopy(table)
    del changed["capacitor"]["l"]
    with pytest.raises(LayoutError, match=r"bpf\.capacitor\.l: length is missing"):
        capacitors.capacitor_array(changed, layout.Script())
    with pytest.raises(LayoutError, match=r"bpf\.capacitor is missing"):
        capacitors.capacitor_array({}, layout.Script())
    with pytest.raises(LayoutError, match=r"bpf\.capacitor is missing"):
        capacitors.capacitor_array({"capacitor": "30 x 30"}, layout.Script())


def test_refused_count_stops_the_drawing(table):
    script = layout.Script()
    with pytest.raises(LayoutError, match="more than the 9 of the array"):
        capacitors.capacitor_array(with_capacitor(table, count={"C1": 13, "C2": 26}), script)
    assert script.lines == []


def test_size_change_reaches_the_script(table):
    script = layout.Script()
    capacitors.capacitor_array(with_capacitor(table, w=20, l=25.5), script)

    assert any("{w 20 l 25.5 ccov 2}" in line for line in script.lines)
    assert not any("w 30 l 30" in line for line in script.lines)


# drawn array

def test_drawn_units_share_one_centroid(block, table):
    counts = table["capacitor"]["count"]
    found = centroids(block.units)

    assert (found["C1"][2], found["C2"][2]) == (counts["C1"], counts["C2"])
    assert found["C1"][0] == pytest.approx(found["C2"][0], abs=0.001)
    assert found["C1"][1] == pytest.approx(found["C2"][1], abs=0.001)
    assert len({(round(x, 3), round(y, 3)) for _, x, y in block.units}) == counts["C1"] + counts["C2"]


def test_pins_sit_on_the_top_edge(block):
    pins = {pin.net: pin for pin in block.pins}

    assert sorted(pins) == ["BP", "LP", "VSS"]
    assert (pins["BP"].layer, pins["LP"].layer, pins["VSS"].layer) == ("m4", "m4", "m3")
    for pin in pins.values():
        assert pin.side == "n"
        assert pin.y == pytest.approx(block.half_height - capacitors.PIN_INSET, abs=0.005)
        assert abs(pin.x) < block.half_width
    assert pins["BP"].x < pins["VSS"].x < pins["LP"].x


@pytest.mark.parametrize("direction", [(1, 0), (-1, 0), (0, 1), (0, -1), (0.6, 0.8), (-0.6, -0.8)])
@pytest.mark.parametrize("apart, refused", [(0.00099, False), (0.00101, True)])
def test_drawn_centroid_limit_is_one_nanometre(direction, apart, refused):
    # one C1 unit moved by twice the distance moves the C1 centroid of two units by it,
    # against four C2 units round the same point
    dx, dy = (2 * apart * component for component in direction)
    units = [("C1", -10.0 + dx, dy), ("C1", 10.0, 0.0)] + [("C2", x, y) for x, y in ((0, -5), (0, 5), (-7, 0), (7, 0))]
    counts = {"C1": 2, "C2": 4}
    if refused:
        with pytest.raises(LayoutError, match=r"capacitor centroids drawn -?0\.00\d um, -?0\.00\d um apart"):
            capacitors.check_units(units, counts)
    else:
        assert capacitors.check_units(units, counts) == pytest.approx((dx / 2, dy / 2), abs=1e-12)


@pytest.mark.parametrize("counts", [{"C1": 2, "C2": 3}, {"C1": 3, "C2": 4}])
def test_drawn_unit_count_off_is_refused(counts):
    units = [("C1", -10.0, 0.0), ("C1", 10.0, 0.0)] + [("C2", x, y) for x, y in ((0, -5), (0, 5), (-7, 0), (7, 0))]
    with pytest.raises(LayoutError, match=r"capacitor array holds \{'C1': 2, 'C2': 4\}, not the units"):
        capacitors.check_units(units, counts)
