import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from . import read as read_layout

LIMIT_UM = 20.0
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
SIDES = 1024
RESOLUTION_UM = 0.0002

# the search runs on a grid ten times finer than the layout's, so snapping the grown shapes costs well under 1 nm
SCALE = 10

# float rounding must not fail a drawn 20.000 um
SLACK_UM = 1e-6


class LatchupError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    distance_um: float
    x_um: float
    y_um: float


def read(path, top=None):
    return read_layout(path, top, LatchupError)


def derive(layout, cell):
    """N+ active and substrate ties outside the N-well, flat and magnified by SCALE."""

    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(db.ICplxTrans(SCALE))

    # as in the kit, nSD.block keeps Activ from being N+ and PWell.block takes the area out of the PWell
    activ = flat(ACTIV)
    outside = flat(NWELL) + flat(PWELL_BLOCK)
    nplus = (activ - flat(PSD) - flat(NSD_BLOCK) - outside).merged()
    ties = ((activ & flat(PSD)) - outside).merged()
    return nplus, ties


def vertices(region):
    points = []
    for polygon in region.each():
        points.extend((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend((point.x, point.y) for point in polygon.each_point_hole(hole))
    return np.array(points, dtype=float)


def distances(points, starts, ends):
    spans = ends - starts
    lengths = (spans**2).sum(axis=1)
    result = np.empty(len(points))
    block = max(1, 1_000_000 // len(starts))
    for first in range(0, len(points), block):
        chunk = points[first : first + block, None, :]
        along = np.clip(((chunk - starts) * spans).sum(axis=2) / lengths, 0.0, 1.0)
        gaps = chunk - starts - along[..., None] * spans
        result[first : first + block] = np.sqrt((gaps**2).sum(axis=2).min(axis=1))
    return result


@dataclass(frozen=True)
class Outline:
    """Edges of the ties, and their convex corners with the arc of outward directions at each."""

    starts: np.ndarray
    ends: np.ndarray
    corners: np.ndarray


def outline(ties):
    starts, ends, corners = [], [], []
    for polygon in ties.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            # klayout keeps the inside on the right of every contour
            count = len(points)
            for i in range(count):
                before, here, after = points[i - 1], points[i], points[(i + 1) % count]
                starts.append((here.x, here.y))
                ends.append((after.x, after.y))
                incoming = (here.x - before.x, here.y - before.y)
                outgoing = (after.x - here.x, after.y - here.y)
                if incoming[0] * outgoing[1] - incoming[1] * outgoing[0] < 0:
                    first = math.atan2(outgoing[0], -outgoing[1])
                    last = math.atan2(incoming[0], -incoming[1])
                    corners.append((here.x, here.y, first, (last - first) % (2 * math.pi)))
    return Outline(np.array(starts, dtype=float), np.array(ends, dtype=float), np.array(corners, dtype=float).reshape(-1, 4))


def uncovered(area, ties, shape, radius):
    """What is left of area outside the ties grown by radius with a circumscribed polygon of SIDES sides.

    The grow holds every point within radius of a tie and none beyond radius / cos(pi / SIDES) plus two grid units.
    It is made of the ties sized with bevelled corners and a fan of the polygon at each convex corner. Klayout's own
    Minkowski sum is quadratic in the sides, and a merge of every fan at a large radius takes minutes, so only the fans
    near what the sizing leaves are used.
    """
    # one unit above the grow, so the snapped points still enclose the disc
    width = radius + 1
    outer = width / math.cos(math.pi / SIDES)
    reach = math.ceil(outer) + 2

    # ties clipped to the reach of the area, since the sizing does not merge and overlaps pile up at a large radius
    window = area.bbox().enlarged(reach, reach)
    left = area - (ties & db.Region(window)).sized(math.ceil(width), 0)
    if left.is_empty():
        return left

    # corner fans near the rest
    box = left.bbox().enlarged(reach, reach)
    corners = shape.corners
    near = corners[(corners[:, 0] >= box.left) & (corners[:, 0] <= box.right) & (corners[:, 1] >= box.bottom) & (corners[:, 1] <= box.top)]
    pitch = 2 * math.pi / SIDES
    ring = [db.Point(round(outer * math.cos(k * pitch)), round(outer * math.sin(k * pitch))) for k in range(SIDES)]
    fans = db.Region()
    fans.merged_semantics = False
    kinds = {}
    for x, y, start, span in near.tolist():
        low = math.floor(start / pitch) - 1
        high = math.ceil((start + span) / pitch) + 1
        if (low, high) not in kinds:
            kinds[low, high] = db.Polygon([db.Point(0, 0)] + [ring[k % SIDES] for k in range(low, high + 1)])
        fans.insert(kinds[low, high].moved(int(x), int(y)))
    return left - fans.interacting(left)


def worst_distance(path, top=None):
    """Largest distance in um from any point of N+ active outside the N-well to the nearest substrate tie, and where.

    Returns None without N+ active, and an infinite distance at a point of the N+ area without any tie.
    """
    layout, cell = read(path, top)
    unit = layout.dbu / SCALE
    nplus, ties = derive(layout, cell)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        corner = vertices(nplus)[0]
        return Worst(math.inf, float(corner[0] * unit), float(corner[1] * unit))
    shape = outline(ties)

    # worst corner of the area as the first lower bound
    corners = vertices(nplus)
    reach = distances(corners, shape.starts, shape.ends)
    best = int(np.argmax(reach))
    low, place = reach[best], corners[best]
    step = RESOLUTION_UM / unit
    residue = uncovered(nplus, ties, shape, low + step)
    if residue.is_empty():
        return Worst(float(low * unit), float(place[0] * unit), float(place[1] * unit))

    # doubling, then bisection on what is left uncovered
    low += step
    high = 2 * low
    while not (left := uncovered(residue, ties, shape, high)).is_empty():
        low, high, residue = high, 2 * high, left
    while high - low > step:
        middle = (low + high) / 2
        left = uncovered(residue, ties, shape, middle)
        if left.is_empty():
            high = middle
        else:
            low, residue = middle, left

    points = vertices(residue)
    reach = distances(points, shape.starts, shape.ends)
    best = int(np.argmax(reach))
    return Worst(float(max(reach[best], low) * unit), float(points[best][0] * unit), float(points[best][1] * unit))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lu_b", description="latch-up rule LU.b of SG13G2: N+ active outside the N-well within 20 um of a substrate tie")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell (default the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        worst = worst_distance(arguments.gds, arguments.top)
    except LatchupError as error:
        print(f"lu_b: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"lu_b: {arguments.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    limit = f"limit {LIMIT_UM:g} um"
    if worst is None:
        print(f"lu_b: no N+ active outside an N-well, {limit}: pass")
        return 0
    where = f"({worst.x_um:.3f}, {worst.y_um:.3f})"
    if math.isinf(worst.distance_um):
        print(f"lu_b: N+ active at {where} but no substrate tie at all, {limit}: fail")
        return 1
    passed = worst.distance_um <= LIMIT_UM + SLACK_UM
    print(f"lu_b: worst {worst.distance_um:.3f} um at {where}, {limit}: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
