import itertools
import math
from fractions import Fraction

from voutrim.geometry import Block, LayoutError, Pin, Script, snap, token

CELL = "bpf_capacitors"
NODES = {"C1": "BP", "C2": "LP"}
# unit slots (rows, most columns)
ARRAY = (4, 9)

# top-plate contact coverage in percent, near the kit's minimum contact, because Magic's
# extraction counts the met4 over each contact as overlap on the bottom plate
CONTACT_COVERAGE = 2
DUMMY_COVERAGE = 100
DUMMY_WIDTH = 2.0

# kit generator rules (sky130A.tcl, cap_mim_m3_1): sizes it accepts, and where the plates land
# in a unit cell whose origin is the centre of its met3
UNIT_MIN = 2.0
UNIT_MAX = 30.0
PLATE_SURROUND = 0.2
CONTACT_STRIP = 1.46
CAP_SURROUND = 0.2
TOP_SURROUND = 0.005
CONTACT_MIN = 0.32
STRIP_INNER = 0.5
STRIP_OUTER = 0.02

# routing
PLATE_GAP = 1.2
TRACK = 0.6
M4_SPACING = 0.3
TIE = 1.0
# the extraction adds fringe from met4 onto met3 edges within 8 um, so the collectors keep clear
COLLECTOR_GAP = 1.5
# the VSS pin sits clear above the BP collector, so a via3 and met4 rising from it miss the collector
PIN_RISE = 0.8
PIN_INSET = 0.3


# placement

# grid[row][column] is C1, C2 or None (a dummy unit), row 0 at the bottom. Every column holds
# one node, so that its top plates join in one met4 strip, C1 up to a collector above the array
# and C2 down to one below it. Each node takes the fewest columns that hold its units, and the
# columns and dummies are chosen so that each node's mean place is the same exact fraction of a
# pitch, which puts both centroids on one point, so a linear gradient in either direction moves
# both nodes alike.
def capacitor_grid(counts, rows=ARRAY[0], columns=ARRAY[1]):
    check_counts(counts)
    if rows < 1 or columns < 2:
        raise LayoutError(f"capacitor array of {rows} x {columns} has too few slots for two nodes")
    need = {node: -(-counts[node] // rows) for node in NODES}
    total = sum(counts.values())
    if sum(need.values()) > columns:
        raise LayoutError(
            f"{total} capacitor units ({', '.join(f'{node} {counts[node]}' for node in NODES)}) need "
            f"{sum(need.values())} columns of {rows}, more than the {columns} of the array"
        )
    # the array is only as wide as the nodes need, so that no column is left without a unit
    columns = sum(need.values())

    first_count, second_count = counts["C1"], counts["C2"]
    spare = {node: rows * need[node] - counts[node] for node in NODES}
    middle = Fraction(rows - 1, 2)
    best = None
    for first in itertools.combinations(range(columns), need["C1"]):
        second = tuple(column for column in range(columns) if column not in first)
        nodes = ["C1" if column in first else "C2" for column in range(columns)]
        runs = longest_run(nodes)
        for dummies_1 in itertools.combinations_with_replacement(first, spare["C1"]):
            for dummies_2 in itertools.combinations_with_replacement(second, spare["C2"]):
                x_1 = rows * sum(first) - sum(dummies_1)
                x_2 = rows * sum(second) - sum(dummies_2)
                if second_count * x_1 != first_count * x_2:
                    continue
                offset = abs(Fraction(x_1, first_count) - Fraction(columns - 1, 2))
                rank = (runs, offset, first, dummies_1, dummies_2)
                if best is not None and rank >= best[0]:
                    continue
                placed = dummy_rows(dummies_1, dummies_2, counts, need, rows, middle)
                if placed is not None:
                    best = (rank, nodes, placed)
    if best is None:
        raise LayoutError(
            f"C1 of {first_count} and C2 of {second_count} units cannot share one centroid in "
            f"{rows} x {columns} slots with one node a column"
        )

    _, nodes, placed = best
    grid = [list(nodes) for _ in range(rows)]
    for row, column in placed:
        grid[row][column] = None
    check_grid(grid, counts)
    return grid


def dummy_rows(dummies_1, dummies_2, counts, need, rows, middle):
    # rows for the dummies such that the units' rows balance too, the common centroid nearest the
    # middle row first and then the dummies nearest the outer rows; a node has fewer dummies than
    # rows, since it takes only the columns it needs, so no column is left without a unit
    y_full = {node: need[node] * rows * (rows - 1) // 2 for node in NODES}
    best = None
    for rows_1 in itertools.combinations_with_replacement(range(rows), len(dummies_1)):
        for rows_2 in itertools.combinations_with_replacement(range(rows), len(dummies_2)):
            y_1 = y_full["C1"] - sum(rows_1)
            y_2 = y_full["C2"] - sum(rows_2)
            if counts["C2"] * y_1 != counts["C1"] * y_2:
                continue
            depth = sum(min(row, rows - 1 - row) for row in rows_1 + rows_2)
            offset = abs(Fraction(y_1, counts["C1"]) - middle)
            rank = (offset, depth, rows_1, rows_2)
            if best is not None and rank >= best[0]:
                continue
            slots = spread(dummies_1, rows_1) + spread(dummies_2, rows_2)
            if len(set(slots)) == len(slots):
                best = (rank, slots)
    return None if best is None else best[1]


def spread(columns, rows):
    # the rows in turn to the columns, so dummies sharing a column take different rows where they can
    slots = []
    for permutation in sorted(set(itertools.permutations(rows))):
        slots = [(row, column) for row, column in zip(permutation, columns)]
        if len(set(slots)) == len(slots):
            return slots
    return slots


def longest_run(nodes):
    return max(len(list(group)) for _, group in itertools.groupby(nodes))


def grid_centroids(grid):
    sums = {}
    for row, line in enumerate(grid):
        for column, node in enumerate(line):
            if node is None:
                continue
            total = sums.setdefault(node, [0, 0, 0])
            total[0] += column
            total[1] += row
            total[2] += 1
    return {node: (Fraction(x, number), Fraction(y, number)) for node, (x, y, number) in sums.items()}


def column_nodes(grid):
    nodes = []
    for column in range(len(grid[0])):
        found = {line[column] for line in grid} - {None}
        if len(found) != 1:
            raise LayoutError(f"capacitor column {column} holds {', '.join(sorted(found)) or 'no unit'}, not one node")
        nodes.append(found.pop())
    return nodes


def check_counts(counts):
    if not isinstance(counts, dict):
        raise LayoutError(f"capacitor count {counts!r} is not a table of units a node ({', '.join(NODES)})")
    unknown = sorted(str(node) for node in counts if node not in NODES)
    missing = [node for node in NODES if node not in counts]
    if unknown or missing:
        raise LayoutError(
            f"capacitor count names {', '.join(unknown) or 'no unknown node'} and lacks "
            f"{', '.join(missing) or 'no node'}; the nodes are {', '.join(NODES)}"
        )
    for node in NODES:
        count = counts[node]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"capacitor count of {node}: {count!r} is not a positive whole number")


def check_grid(grid, counts):
    stray = {str(node) for line in grid for node in line if node is not None and node not in NODES}
    if stray:
        raise LayoutError(f"capacitor grid holds unknown nodes {', '.join(sorted(stray))}")
    found = {node: sum(line.count(node) for line in grid) for node in NODES}
    if found != dict(counts):
        raise LayoutError(f"capacitor grid holds {found}, not the units {dict(counts)}")
    column_nodes(grid)
    centroids = grid_centroids(grid)
    if centroids["C1"] != centroids["C2"]:
        (x1, y1), (x2, y2) = centroids["C1"], centroids["C2"]
        raise LayoutError(
            f"capacitor centroids differ: C1 at column {float(x1):.3f}, row {float(y1):.3f}, "
            f"C2 at column {float(x2):.3f}, row {float(y2):.3f}"
        )
    return centroids


# sizes

def read_capacitor(sizes):
    entry = sizes.get("capacitor") if isinstance(sizes, dict) else None
    if not isinstance(entry, dict):
        raise LayoutError("bpf.capacitor is missing")
    problems = []
    for key, name in (("w", "width"), ("l", "length")):
        value = entry.get(key)
        if value is None:
            problems.append(f"bpf.capacitor.{key}: {name} is missing")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"bpf.capacitor.{key}: {name} {value!r} is not a number")
        # the kit's generator clamps a size out of range with only a message on stderr
        elif not UNIT_MIN <= value <= UNIT_MAX:
            problems.append(f"bpf.capacitor.{key}: {name} {value:g} um is outside the kit's {UNIT_MIN:g} to {UNIT_MAX:g} um")
        elif abs(value * 100 - round(value * 100)) > 1e-6:
            problems.append(f"bpf.capacitor.{key}: {name} {value:g} um is off the 0.01 um grid")
    counts = entry.get("count")
    if not isinstance(counts, dict):
        problems.append(f"bpf.capacitor.count: {counts!r} is not a table of units a node, such as {{ C1 = 11, C2 = 22 }}")
    else:
        for node in sorted(set(counts) - set(NODES), key=str):
            problems.append(f"bpf.capacitor.count.{node}: unknown node (the nodes are {', '.join(NODES)})")
        for node in NODES:
            count = counts.get(node)
            if count is None:
                problems.append(f"bpf.capacitor.count.{node}: units are missing")
            elif isinstance(count, bool) or not isinstance(count, int) or count < 1:
                problems.append(f"bpf.capacitor.count.{node}: {count!r} is not a positive whole number")
    if problems:
        raise LayoutError("; ".join(problems))
    return float(entry["w"]), float(entry["l"]), dict(counts)


# unit cells

class Plate:
    def __init__(self, w, l, coverage, right=False):
        self.w = snap(w)
        self.l = snap(l)
        self.coverage = coverage
        # a contact at the plate's right-hand end leaves its middle free for a strip passing over
        self.right = right
        self.name = f"{CELL}_w{token(self.w)}_l{token(self.l)}_c{coverage}" + ("r" if right else "")

    @property
    def half_width(self):
        return self.w / 2 + PLATE_SURROUND + CONTACT_STRIP / 2

    @property
    def half_height(self):
        return self.l / 2 + PLATE_SURROUND

    @property
    def cap_x(self):
        return -CONTACT_STRIP / 2

    @property
    def contact_half_width(self):
        return max((self.w - 2 * CAP_SURROUND) * self.coverage / 100, CONTACT_MIN) / 2

    @property
    def contact_x(self):
        if not self.right:
            return self.cap_x
        return self.cap_x + self.w / 2 - CAP_SURROUND - self.contact_half_width

    @property
    def top_half_height(self):
        return self.l / 2 - CAP_SURROUND + TOP_SURROUND

    @property
    def strip_x(self):
        # the bottom plate's own contact column on the right, met3 to met4
        return self.half_width - (STRIP_INNER + STRIP_OUTER) / 2

    def tcl(self):
        kit = "sky130::sky130_fd_pr__cap_mim_m3_1"
        coverage = f"-{self.coverage}" if self.right else f"{self.coverage}"
        options = f"w {self.w:g} l {self.l:g} ccov {coverage}"
        return [f"load {self.name} -silent", f"{kit}_draw [dict merge [{kit}_defaults] {{{options}}}]", f"save {self.name}"]


# array

def capacitor_array(sizes, script):
    w, l, counts = read_capacitor(sizes)
    rows, columns = ARRAY
    grid = capacitor_grid(counts, rows, columns)
    nodes = column_nodes(grid)

    unit = Plate(w, l, CONTACT_COVERAGE)
    passed = Plate(w, l, CONTACT_COVERAGE, right=True)
    side = Plate(DUMMY_WIDTH, l, DUMMY_COVERAGE)
    edge = Plate(w, DUMMY_WIDTH, CONTACT_COVERAGE, right=True)
    corner = Plate(DUMMY_WIDTH, DUMMY_WIDTH, DUMMY_COVERAGE)
    clearance = passed.contact_x - passed.contact_half_width - TOP_SURROUND - passed.cap_x - TRACK / 2
    if clearance < M4_SPACING - 1e-9:
        raise LayoutError(
            f"bpf.capacitor.w: width {w:g} um leaves {clearance:.3f} um between a strip passing over a dummy "
            f"and the dummy's contact, under the {M4_SPACING:g} um met4 spacing"
        )

    # a ring of narrow dummy plates round the unit slots: columns 0 and columns + 1, rows 0 and rows + 1
    widths = [side.half_width] + [unit.half_width] * columns + [side.half_width]
    heights = [edge.half_height] + [unit.half_height] * rows + [edge.half_height]
    xs = offsets(widths)
    ys = offsets(heights)
    left, right = xs[0] - widths[0], xs[-1] + widths[-1]
    bottom, top = ys[0] - heights[0], ys[-1] + heights[-1]

    slots = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            outer_x = column in (0, columns + 1)
            outer_y = row in (0, rows + 1)
            node = None if outer_x or outer_y else grid[row - 1][column - 1]
            if outer_x:
                plate = corner if outer_y else side
            elif outer_y:
                plate = edge
            else:
                plate = unit if node is not None else passed
            slots.append((plate, row, column, node))

    # the BP collector above the array carries the pin, and the LP collector below it rises
    # to the top edge on a spine beside the right-hand dummy column
    collector = {"BP": top + COLLECTOR_GAP + TRACK / 2, "LP": bottom - COLLECTOR_GAP - TRACK / 2}
    spine = (right + COLLECTOR_GAP, right + COLLECTOR_GAP + TRACK)
    pin_y = collector["BP"] + TRACK / 2 + PIN_RISE
    edge_top = pin_y + PIN_INSET
    edge_bottom = collector["LP"] - TRACK / 2
    box = (left, edge_bottom, spine[1], edge_top)
    centre_x, centre_y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    body = Script()

    def paint(layer, x0, y0, x1, y1):
        body.paint(layer, x0 - centre_x, y0 - centre_y, x1 - centre_x, y1 - centre_y)

    units = []
    for plate, row, column, node in slots:
        x, y = xs[column], ys[row]
        body.place(plate.name, x - centre_x, y - centre_y)
        if node is None:
            # a dummy's top plate tied across to its bottom-plate contact, so it is a shorted device
            paint("m4", x + plate.contact_x, y - TIE / 2, x + plate.strip_x, y + TIE / 2)
        else:
            units.append((node, x + plate.cap_x - centre_x, y - centre_y))

    # one met4 strip a column over the top-plate contacts, through the dummies and the edge row
    ends = {}
    for column, node in enumerate(nodes, start=1):
        net = NODES[node]
        x = xs[column] + unit.cap_x
        placed = [ys[row + 1] for row in range(rows) if grid[row][column - 1] is not None]
        if net == "BP":
            start = min(placed) - unit.top_half_height
        else:
            start = max(placed) + unit.top_half_height
        paint("m4", x - TRACK / 2, start, x + TRACK / 2, collector[net])
        ends.setdefault(net, []).append(x)
    for net, y in collector.items():
        reach = max(ends[net]) + TRACK / 2 if net == "BP" else spine[1]
        paint("m4", min(ends[net]) - TRACK / 2, y - TRACK / 2, reach, y + TRACK / 2)
    paint("m4", spine[0], collector["LP"] - TRACK / 2, spine[1], edge_top)
    bp_x = min(ends["BP"])
    paint("m4", bp_x - TRACK / 2, collector["BP"], bp_x + TRACK / 2, edge_top)

    # bottom plates joined on met3 bars in the gaps between columns; nothing under the plates
    # is drawn below met3, because a plate must not straddle diffusion, poly, li1 or met1 (capm.10)
    for column in range(columns + 1):
        paint("m3", xs[column] + widths[column], bottom, xs[column + 1] - widths[column + 1], top)
    middle = columns // 2
    bar_x = (xs[middle] + widths[middle] + xs[middle + 1] - widths[middle + 1]) / 2
    paint("m3", bar_x - PLATE_GAP / 2, top - PLATE_GAP, bar_x + PLATE_GAP / 2, edge_top)

    pins = [
        Pin("BP", bp_x - centre_x, pin_y - centre_y, "n", layer="m4"),
        Pin("VSS", bar_x - centre_x, pin_y - centre_y, "n", layer="m3"),
        Pin("LP", (spine[0] + spine[1]) / 2 - centre_x, pin_y - centre_y, "n", layer="m4"),
    ]

    check_units(units, counts)
    plates = {}
    for plate, _, _, _ in slots:
        plates.setdefault(plate.name, plate)
    for plate in plates.values():
        script.lines += plate.tcl()
    script.lines.append(f"load {CELL} -silent")
    script.lines += body.lines
    script.lines.append(f"save {CELL}")

    block = Block(CELL, snap((box[2] - box[0]) / 2), snap((box[3] - box[1]) / 2), pins)
    block.units = units
    block.grid = grid
    block.pitch = (2 * unit.half_width + PLATE_GAP, 2 * unit.half_height + PLATE_GAP)
    return block


def offsets(halves):
    # centres of plates in a line, PLATE_GAP apart, the first plate's edge at 0
    centres = []
    edge = 0.0
    for half in halves:
        centres.append(edge + half)
        edge += 2 * half + PLATE_GAP
    return centres


def check_units(units, counts):
    sums = {}
    for node, x, y in units:
        total = sums.setdefault(node, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    found = {node: sums.get(node, [0, 0, 0])[2] for node in NODES}
    if found != dict(counts):
        raise LayoutError(f"capacitor array holds {found}, not the units {dict(counts)}")
    (x1, y1, n1), (x2, y2, n2) = sums["C1"], sums["C2"]
    dx, dy = x1 / n1 - x2 / n2, y1 / n1 - y2 / n2
    if math.hypot(dx, dy) > 0.001:
        raise LayoutError(f"capacitor centroids drawn {dx:.3f} um, {dy:.3f} um apart")
    return (x1 / n1, y1 / n1)
