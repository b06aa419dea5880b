import math
import sys
from pathlib import Path

import klayout.db as db


# LAYERS
# GDS numbers as the kit's DRC reads them (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc,
# the same as sg13g2.lyp, and sg13g2.map for the metals). Drawing datatypes only, as in the kit's deck.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
IND = (27, 0)
NWELL = (31, 0)
PSD = (14, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LIMITS
TIE_REACH_UM = 20.0  # LU.b

# rule, layer, line wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.{letter}", f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


# READING
def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == Path(path).stem]
    if len(named) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells and none named {Path(path).stem}")
    return named[0]


def read(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {str(error).splitlines()[0]}") from None
    top = top_cell(layout, path)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    return layout.dbu, top.name, region


# LU.B
def disk(radius):
    # Vertices on the circle, so the grown region lies inside the exact one and a distance can only
    # read long, by at most radius * (1 - cos(pi / points)), under 1 nm at 20 um.
    points = max(8, min(512, radius // 2))
    return [(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
            for k in range(points)]


def counterclockwise(points):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def convex_sum(piece, circle):
    # Minkowski sum of two convex polygons by merging their edges in angle order. KLayout's own
    # minkowski_sum took seconds on a guard ring, so the ties are cut into convex pieces first.
    a, b = counterclockwise(piece), circle
    i = j = 0
    points = []
    while i < len(a) or j < len(b):
        points.append(db.Point(a[i % len(a)][0] + b[j % len(b)][0], a[i % len(a)][1] + b[j % len(b)][1]))
        ax, ay = a[(i + 1) % len(a)][0] - a[i % len(a)][0], a[(i + 1) % len(a)][1] - a[i % len(a)][1]
        bx, by = b[(j + 1) % len(b)][0] - b[j % len(b)][0], b[(j + 1) % len(b)][1] - b[j % len(b)][1]
        turn = ax * by - ay * bx
        if j >= len(b) or (i < len(a) and turn > 0):
            i += 1
        elif i >= len(a) or turn < 0:
            j += 1
        else:
            i += 1
            j += 1
    return db.Polygon(points)


def beyond(area, ties, radius):
    near = ties.interacting(db.Region(area.bbox().enlarged(radius + 1, radius + 1)))
    if radius == 0 or near.is_empty():
        return area - near
    circle = counterclockwise(disk(radius))
    grown = db.Region([convex_sum([(point.x, point.y) for point in piece.each_point_hull()], circle)
                       for piece in near.decompose_convex_to_region().each()])
    return area - grown


def farthest(area, ties):
    # bisection on the reach, in database units
    reach = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(reach.width(), reach.height())) + 1
    left = area
    while high - low > 1:
        middle = (low + high) // 2
        outside = beyond(area, ties, middle)
        if outside.is_empty():
            high = middle
        else:
            low, left = middle, outside
    return high, left.bbox()


def substrate(region):
    # Derived as in the kit's deck (drc/ihp-sg13g2.drc): pwell is all but NWell and PWell.block, N+ is
    # Activ without pSD or nSD.block, and LU.b (rule_decks/feol/7_2_latchup.drc) judges N+ in pwell
    # (nact_fet) against pSD Activ in pwell (ptap).
    activ = region(ACTIV)
    pwell = db.Region(activ.bbox()) - region(PWELL_BLOCK) - region(NWELL)
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) & pwell
    pplus = (activ & region(PSD)) & pwell

    # A ptap counts as a tie only with a contact on it, because without one it ties nothing. The
    # kit's deck takes every ptap.
    ties = pplus.interacting(region(CONT) & pplus)
    return activ, nplus, ties


def latchup(dbu, cell, region):
    activ, nplus, ties = substrate(region)
    if activ.is_empty():
        raise RuleError(f"{cell}: no Activ {ACTIV[0]}/{ACTIV[1]}, LU.b cannot be judged")
    if nplus.is_empty():
        raise RuleError(f"{cell}: no N+ area outside a well (Activ without pSD, outside NWell), "
                        "LU.b has nothing to judge")

    reach = round(TIE_REACH_UM / dbu)
    areas = [db.Region(polygon) for polygon in nplus.each()]
    lines = []
    if ties.is_empty():
        for area in areas:
            lines.append(f"LU.b {cell}: N+ area {where(area.bbox(), dbu)} has no substrate tie in the cell")
        return len(areas), math.inf, len(areas), 0, lines

    # The kit's LU.b flags only an N+ area with no part within reach of a tie, so an area that
    # starts near a tie and runs on past 20 um passes there. Here every part is judged.
    for area in areas:
        if beyond(area, ties, reach).is_empty():
            continue
        distance, point = farthest(area, ties)
        lines.append(f"LU.b {cell}: N+ area {where(area.bbox(), dbu)} reaches {distance * dbu:.3f} um "
                     f"from the nearest substrate tie near {centre(point, dbu)}, limit {TIE_REACH_UM:g} um")
    worst, _ = farthest(nplus, ties)
    return len(lines), worst * dbu, len(areas), ties.count(), lines


# WIDE-LINE SPACE
def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length
    along = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy for point in (second.p1, second.p2))
    return max(0.0, min(length, along[1]) - max(0.0, along[0]))


def wide_space(dbu, cell, region):
    metals = {name: region(layer) for name, layer in METALS.items()}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise RuleError(f"{cell}: no shapes on Metal1 to Metal5 or TopMetal2, wide-line space cannot be judged")

    count, lines = 0, []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        body = metal - region(IND) if name == "TopMetal2" else metal
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Unshielded, because a shielded check skips the space between two wide lines when both are
        # in either input. Each such space then comes twice, once from each side, and is counted once.
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False, min_projection=round(run / dbu) + 1)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                               for edge in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            count += 1
            lines.append(f"{rule} {cell}: space {pair.distance() * dbu:.3f} um over a {run_length(pair) * dbu:.3f} um "
                         f"run beside a {name} line wider than {width:g} um at {where(pair.bbox(), dbu)}, "
                         f"limit {space:g} um")
    return count, lines


# REPORT
def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def centre(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def check(path):
    dbu, cell, region = read(path)
    try:
        lub, worst, areas, ties, lub_lines = latchup(dbu, cell, region)
        wide, wide_lines = wide_space(dbu, cell, region)
    except RuntimeError as error:
        raise RuleError(f"{path}: a rule could not be evaluated: {str(error).splitlines()[0]}") from None
    summary = (f"{cell} ({path}): {areas} N+ areas, {ties} substrate ties, farthest N+ {worst:.3f} um from a tie, "
               f"{lub} LU.b and {wide} wide-line space violations")
    return lub, worst, wide, [summary, *lub_lines, *wide_lines]


def main(paths):
    if not paths:
        print("usage: python3 -m layout.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    lub, worst, wide, lines = 0, 0.0, 0, []
    try:
        for path in paths:
            file_lub, file_worst, file_wide, file_lines = check(path)
            lub, worst, wide = lub + file_lub, max(worst, file_worst), wide + file_wide
            lines += file_lines
    except RuleError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    print(f"lub_violations = {lub}")
    print(f"lub_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
