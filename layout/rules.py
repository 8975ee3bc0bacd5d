import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# layers as in the kit's DRC layer definitions. n+ is the default implant, so
# N+ is Activ outside pSD and nSD:block and nSD:drawing (7/0) is not read. a
# substrate tie is Activ under pSD outside NWell and PWell:block.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_TOLERANCE_UM = 0.005
DISTANCE_CHUNK = 1_000_000

# wide-metal space classes
# (name, label, layers, width above, run above, space, search window), lengths in um
WIDE_CLASSES = [
    ("m1_wide", "Metal1", [METAL1], 0.3, 1.0, 0.22, 2.0),
    ("m2m5_wide", "Metal2 to Metal5", [METAL2, METAL3, METAL4, METAL5], 0.39, 1.0, 0.24, 2.0),
    ("m1m5_10um", "Metal1 to Metal5", [METAL1, METAL2, METAL3, METAL4, METAL5], 10.0, 10.0, 0.6, 5.0),
    ("tm2_wide", "TopMetal2", [TOPMETAL2], 5.0, 50.0, 5.0, 20.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: contains no cells")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(layout.cell(index).name for index in layout.each_top_cell()))
        raise RuleError(f"{path}: no cell {cell_name} (top cells: {names})")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# latch-up spacing (LU.b)

def tie_edges(ties):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(rows, dtype=float)


def trapezoids(region):
    cells = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            points = [(point.x, point.y) for point in piece.each_point()]
            bottom = min(y for _, y in points)
            top = max(y for _, y in points)
            bottom_x = [x for x, y in points if y == bottom]
            top_x = [x for x, y in points if y == top]
            cells.append((bottom, top, min(bottom_x), max(bottom_x), min(top_x), max(top_x)))
    return np.array(cells, dtype=float)


def segment_distances(points, edges):
    x1, y1, x2, y2 = (edges[:, column] for column in range(4))
    dx = x2 - x1
    dy = y2 - y1
    px = points[:, 0:1]
    py = points[:, 1:2]
    t = np.clip(((px - x1) * dx + (py - y1) * dy) / (dx * dx + dy * dy), 0.0, 1.0)
    return np.hypot(px - x1 - t * dx, py - y1 - t * dy)


def corners(cells):
    bottom, top, bottom_left, bottom_right, top_left, top_right = cells.T
    xs = np.stack([bottom_left, bottom_right, top_right, top_left], axis=1)
    ys = np.stack([bottom, bottom, top, top], axis=1)
    return np.stack([xs, ys], axis=2)


def bisect(cells):
    bottom, top, bottom_left, bottom_right, top_left, top_right = cells.T
    width = np.maximum(bottom_right - bottom_left, top_right - top_left)
    across = width > top - bottom

    middle = (bottom + top) / 2
    middle_left = (bottom_left + top_left) / 2
    middle_right = (bottom_right + top_right) / 2
    lower = np.stack([bottom, middle, bottom_left, bottom_right, middle_left, middle_right], axis=1)
    upper = np.stack([middle, top, middle_left, middle_right, top_left, top_right], axis=1)

    bottom_mid = (bottom_left + bottom_right) / 2
    top_mid = (top_left + top_right) / 2
    left = np.stack([bottom, top, bottom_left, bottom_mid, top_left, top_mid], axis=1)
    right = np.stack([bottom, top, bottom_mid, bottom_right, top_mid, top_right], axis=1)

    first = np.where(across[:, None], left, lower)
    second = np.where(across[:, None], right, upper)
    return np.concatenate([first, second])


def bounds(cells, edges):
    """Corners, corner distances and an upper bound of the distance over each cell."""
    vertices = corners(cells)
    per_edge = segment_distances(vertices.reshape(-1, 2), edges).reshape(len(cells), 4, -1)

    # the distance to one tie edge is convex, so over a cell it peaks at a
    # corner and the least of those peaks bounds the distance to the ties
    return vertices, per_edge.min(axis=2), per_edge.max(axis=1).min(axis=1)


def batches(cells, edges):
    size = max(1, DISTANCE_CHUNK // (4 * len(edges)))
    for start in range(0, len(cells), size):
        yield cells[start:start + size]


def refine(cells, edges, best, tolerance):
    best_point = None
    while len(cells):
        keep = []
        for part in batches(cells, edges):
            vertices, values, upper = bounds(part, edges)
            top = np.unravel_index(values.argmax(), values.shape)
            if values[top] > best:
                best = float(values[top])
                best_point = vertices[top]
            keep.append(part[upper > best + tolerance])
        cells = bisect(np.concatenate(keep))
    return best, best_point


def farthest_point(areas, ties, tolerance):
    """Largest distance from any point of areas to ties within tolerance, in database units."""
    edges = tie_edges(ties)
    pieces = trapezoids(areas)
    upper = np.concatenate([bounds(part, edges)[2] for part in batches(pieces, edges)])
    vertices = corners(pieces)
    low = vertices.min(axis=1)
    high = vertices.max(axis=1)
    edge_low = np.minimum(edges[:, 0:2], edges[:, 2:4])
    edge_high = np.maximum(edges[:, 0:2], edges[:, 2:4])

    # the nearest tie edge of any point in a piece lies within the bound of
    # the piece, so each piece is refined against the edges near it only
    best = -1.0
    best_point = None
    for index in np.argsort(-upper):
        if upper[index] <= best + tolerance:
            break
        gap = np.maximum(np.maximum(edge_low - high[index], low[index] - edge_high), 0.0)
        near = edges[np.hypot(gap[:, 0], gap[:, 1]) <= upper[index]]
        value, point = refine(pieces[index:index + 1], near, best, tolerance)
        if point is not None:
            best, best_point = value, point
    return best, best_point


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    well = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    extent = db.Region(cell.bbox())
    pwell = extent - well
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        raise RuleError("no N+ active area outside NWell")
    if ties.is_empty():
        raise RuleError("no substrate tie (pSD active outside NWell)")
    distance, point = farthest_point(nplus, ties, LUB_TOLERANCE_UM / layout.dbu)
    x, y = point * layout.dbu
    print(f"lub: farthest N+ point at ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    return distance * layout.dbu


# wide-metal spacing

def wide_spacing(layout, cell, label, layers, width, run, space, window):
    """Smallest space beside a wide line (None if none is found) and the violation count."""
    dbu = layout.dbu
    half_width = round(width / 2 / dbu)
    min_run = round(run / dbu) + 1
    smallest = None
    found_wide = False
    markers = db.Region()
    for layer in layers:
        metal = shapes(layout, cell, layer)

        # inductor turns are left out of the wide lines, as in the kit's TM2.bR
        source = metal - shapes(layout, cell, INDUCTOR) if layer == TOPMETAL2 else metal
        wide = source.sized(-half_width).sized(half_width)
        if wide.is_empty():
            continue
        found_wide = True

        # shielding off: with it, the coincident edges of a line and its own
        # wide part hide the space between two wide lines
        for distance, collect in ((window, False), (space, True)):
            pairs = metal.separation_check(
                wide, round(distance / dbu), False, db.Region.Euclidian, None, min_run, None, False)
            for pair in pairs.each():
                if collect:
                    markers.insert(pair.polygon(1))
                elif smallest is None or pair.distance() < smallest:
                    smallest = pair.distance()
    if not found_wide:
        print(f"{label}: no line wider than {width:g} um", file=sys.stderr)
    elif smallest is None:
        print(f"{label}: no neighbour within {window:g} um of a line wider than {width:g} um "
              f"over a run above {run:g} um", file=sys.stderr)
    markers.merge()
    return (None if smallest is None else smallest * dbu), markers.count()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules")
    parser.add_argument("gds", nargs="?", default="build/gds/brc_core.gds")
    parser.add_argument("--cell", default="brc_core")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        figures = [("lub_um", latchup(layout, cell), 3)]
        total = 0
        for name, label, layers, width, run, space, window in WIDE_CLASSES:
            smallest, violations = wide_spacing(layout, cell, label, layers, width, run, space, window)
            if smallest is not None:
                figures.append((f"{name}_space_um", smallest, 3))
            figures.append((f"{name}_violations", violations, 0))
            total += violations
        figures.append(("wide_space_violations", total, 0))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
