import pathlib
import tomllib

import pytest

from voutrim import layout

ROOT = pathlib.Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "unit_array" / "hand.sizes.toml"


@pytest.fixture(scope="module")
def sizes():
    with open(HAND, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def dac6(sizes):
    return layout.dac6_array("dac6", sizes["dac6"], {}, layout.Script())


def moved(units, index, x, y):
    group = units[index][0]
    return units[:index] + [(group, x, y)] + units[index + 1:]


def dacq4_pairs():
    return [list(line) for line in layout.common_centroid(layout.DACQ4_PAIRS, *layout.DACQ4_ARRAY)]


def dacq4_placed(sizes, monkeypatch, pairs):
    monkeypatch.setattr(layout, "common_centroid", lambda counts, rows, columns: pairs)
    return layout.dacq4_array("dacq4", sizes["dacq4"], {}, layout.Script())


# placement as drawn

def test_dac6_branches_and_reference_sit_at_the_centre(dac6):
    offsets = layout.check_placement(dac6.units, layout.DAC6_UNITS, dac6.centre, dac6.pitch)

    assert set(offsets) == {"REF", "D0", "D1", "D2", "D3", "D4", "D5"}
    for group, (dx, dy) in offsets.items():
        assert abs(dx) < dac6.pitch[0] and abs(dy) < dac6.pitch[1], group
        # point symmetry puts every centroid on the centre, to the 5 nm grid
        assert abs(dx) < 0.005 and abs(dy) < 0.005, group


def test_dac6_array_holds_every_unit_once(dac6):
    counts = {}
    for group, _, _ in dac6.units:
        counts[group] = counts.get(group, 0) + 1
    assert counts == layout.DAC6_UNITS
    assert len({(x, y) for _, x, y in dac6.units}) == 95


def test_dac6_lsb_takes_the_centre_slot(dac6):
    (lsb,) = [(x, y) for group, x, y in dac6.units if group == "D0"]
    assert lsb == pytest.approx(dac6.centre, abs=0.005)


def test_moved_msb_unit_is_refused(dac6):
    # the D5 unit at the lower left corner taken to the right-hand dummy column in the top
    # row, 85.4 um and 63.2 um away, moves the branch centroid by 85.4 / 32 = 2.67 um and
    # 63.2 / 32 = 1.98 um, inside one pitch (17.08 x 3.38 um), so the symmetry check refuses it
    index = next(number for number, unit in enumerate(dac6.units) if unit[0] == "D5")
    assert dac6.units[index][1:] == pytest.approx((-34.16, -31.62), abs=0.005)
    free = (max(x for _, x, _ in dac6.units) + dac6.pitch[0], max(y for _, _, y in dac6.units))
    units = moved(dac6.units, index, *free)

    offsets = layout.check_centroids(units, dac6.centre, dac6.pitch)
    assert offsets["D5"] == pytest.approx((85.4 / 32, 63.24 / 32), abs=0.01)
    with pytest.raises(layout.LayoutError, match="group D5: the unit at .* has no unit at its mirror place"):
        layout.check_placement(units, layout.DAC6_UNITS, dac6.centre, dac6.pitch)


def test_swapped_msb_and_lsb_is_refused(dac6):
    msb = next(number for number, unit in enumerate(dac6.units) if unit[0] == "D5")
    lsb = next(number for number, unit in enumerate(dac6.units) if unit[0] == "D0")
    units = list(dac6.units)
    units[msb], units[lsb] = ("D0",) + units[msb][1:], ("D5",) + units[lsb][1:]

    with pytest.raises(layout.LayoutError, match="group D0: centroid"):
        layout.check_placement(units, layout.DAC6_UNITS, dac6.centre, dac6.pitch)


def test_dacq4_bits_sit_at_the_centre(sizes):
    block = layout.dacq4_array("dacq4", sizes["dacq4"], {}, layout.Script())
    branches = [(group, x, y) for (_, group), x, y in block.units]

    offsets = layout.check_centroids(branches, block.centre, block.pitch)

    assert set(offsets) == {"S0", "S1", "S2", "S3"}
    for group, (dx, dy) in offsets.items():
        assert abs(dx) < 0.005 and abs(dy) < 0.005, group
    assert len(branches) == 30


def test_dacq4_pair_off_its_mirror_is_refused(sizes, monkeypatch):
    # an S3 pair and the S2 pair beside it in the bottom row change places: S2's centroid moves
    # a quarter of a pitch and S3's an eighth, both inside one pitch, and the counts hold
    pairs = dacq4_pairs()
    assert pairs[0][:2] == ["S3", "S2"]
    pairs[0][0], pairs[0][1] = "S2", "S3"

    with pytest.raises(layout.LayoutError, match="at its mirror place"):
        dacq4_placed(sizes, monkeypatch, pairs)


def test_dacq4_wrong_unit_count_is_refused(sizes, monkeypatch):
    # an S3 pair and its mirror both given to S2, so every centroid and every mirror still holds
    pairs = dacq4_pairs()
    assert pairs[0][0] == pairs[-1][-1] == "S3"
    pairs[0][0] = pairs[-1][-1] = "S2"

    with pytest.raises(layout.LayoutError, match=r"placement holds .*'S2': 12, 'S3': 12.*, not the units"):
        dacq4_placed(sizes, monkeypatch, pairs)


# the centroid limit

@pytest.mark.parametrize("offset, refused", [(0.99, False), (1.0, True), (1.01, True)])
def test_centroid_limit_is_one_pitch(offset, refused):
    pitch = (10.0, 2.0)
    for axis in (0, 1):
        place = [0.0, 0.0]
        place[axis] = offset * pitch[axis]
        units = [("A", *place)]
        if refused:
            with pytest.raises(layout.LayoutError, match="group A: centroid"):
                layout.check_centroids(units, (0.0, 0.0), pitch)
        else:
            layout.check_centroids(units, (0.0, 0.0), pitch)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("fraction, refused", [(0.99, False), (1.01, True)])
def test_centroid_off_in_y_only_is_judged_by_the_y_pitch(dac6, order, fraction, refused):
    # B sits half an x pitch out, 8.54 um, further than A but a smaller share of its own pitch
    assert dac6.pitch == pytest.approx((17.08, 3.38))
    x, y = dac6.centre
    units = [("A", x, y + fraction * 3.38), ("B", x + 8.54, y)][::order]

    if refused:
        with pytest.raises(layout.LayoutError, match="group A: centroid 0.000 um, 3.414 um off the centre"):
            layout.check_centroids(units, dac6.centre, dac6.pitch)
    else:
        offsets = layout.check_centroids(units, dac6.centre, dac6.pitch)
        assert offsets["A"] == pytest.approx((0.0, 0.99 * 3.38))


@pytest.mark.parametrize("far, near", [("A", "B"), ("B", "A")])
def test_centroid_message_names_the_worst_group(far, near):
    units = [(far, 30.0, 0.0), (near, 20.0, 0.0)]
    with pytest.raises(layout.LayoutError, match=f"group {far}: centroid 30.000 um"):
        layout.check_centroids(units, (0.0, 0.0), (10.0, 2.0))


def test_symmetry_passes_a_mirrored_pair_and_a_centre_unit():
    units = [("A", -5.0, 1.0), ("A", 5.0, -1.0), ("B", 0.0, 0.0)]
    layout.check_symmetry(units, (0.0, 0.0))


def test_symmetry_names_the_wrong_group_at_the_mirror():
    units = [("A", -5.0, 1.0), ("B", 5.0, -1.0), ("B", -5.0, -1.0), ("A", 5.0, 1.0)]
    with pytest.raises(layout.LayoutError, match="has a unit of B at its mirror place"):
        layout.check_symmetry(units, (0.0, 0.0))


# refused inputs

def test_lost_unit_is_refused(dac6):
    with pytest.raises(layout.LayoutError, match="not the units"):
        layout.check_placement(dac6.units[1:], layout.DAC6_UNITS, dac6.centre, dac6.pitch)


def test_empty_placement_is_refused():
    with pytest.raises(layout.LayoutError, match="no units"):
        layout.check_centroids([], (0.0, 0.0), (1.0, 1.0))


def test_two_units_in_one_place_are_refused():
    with pytest.raises(layout.LayoutError, match="share one place"):
        layout.check_symmetry([("A", 1.0, 0.0), ("B", 1.0, 0.0)], (0.0, 0.0))


def test_second_odd_unit_count_is_refused():
    with pytest.raises(layout.LayoutError, match="odd unit count in D0, D1"):
        layout.common_centroid({"D0": 1, "D1": 3, "D2": 4}, 5, 5)


def test_branch_that_does_not_fit_is_refused():
    with pytest.raises(layout.LayoutError, match="97 units do not fit an array of 19 x 5 = 95 slots"):
        layout.common_centroid({**layout.DAC6_UNITS, "REF": 34}, 19, 5)


@pytest.mark.parametrize("rows, columns", [(18, 5), (19, 4)])
def test_grid_without_a_centre_slot_is_refused(rows, columns):
    with pytest.raises(layout.LayoutError, match="no centre slot"):
        layout.common_centroid(layout.DAC6_UNITS, rows, columns)


@pytest.mark.parametrize("count", [0, -2, 2.0, True, "4"])
def test_garbled_unit_count_is_refused(count):
    with pytest.raises(layout.LayoutError, match="is not a positive whole number"):
        layout.common_centroid({"D0": 1, "D1": count}, 5, 5)


def test_spare_slots_become_dummies_in_mirrored_pairs():
    counts = {**layout.DAC6_UNITS, "D5": 16}
    grid = layout.common_centroid(counts, 19, 5)

    spare = [(row, column) for row in range(19) for column in range(5) if grid[row][column] is None]
    assert len(spare) == 16
    for row, column in spare:
        assert grid[18 - row][4 - column] is None
