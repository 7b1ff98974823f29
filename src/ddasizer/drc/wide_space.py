import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from . import read as read_layout

SEARCH_UM = 1.0
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


class WideSpaceError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    layer: str
    space_um: float
    width_um: float
    run_um: float | None

    def describe(self):
        run = "any run" if self.run_um is None else f"run above {self.run_um:g} um"
        return f"{self.layer} {self.space_um:g} um beside wider than {self.width_um:g} um, {run}"


RULES = (
    Rule("Metal1", 0.22, 0.3, None),
    *(Rule(name, 0.24, 0.39, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *(Rule(name, 0.6, 10.0, 10.0) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")),
    Rule("TopMetal2", 5.0, 5.0, 50.0),
)


@dataclass(frozen=True)
class Space:
    rule: Rule
    space_um: float | None
    run_um: float | None
    x_um: float | None
    y_um: float | None
    passed: bool
    wide_parts: int


def read(path, top=None):
    return read_layout(path, top, WideSpaceError)


def units(value_um, dbu):
    count = round(value_um / dbu)
    if not math.isclose(count * dbu, value_um, abs_tol=1e-9):
        raise WideSpaceError(f"{value_um:g} um is not a whole number of database units of {dbu:g} um")
    return count


def metal(layout, cell, name):
    index = layout.find_layer(*METALS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index)).merged()

    # sizing snaps off-axis edges to the grid, so the wide outline would no longer lie on the drawn edges
    skew = region.edges().with_angle(db.Edges.OrthoEdges, True)
    if not skew.is_empty():
        centre = skew.bbox().center()
        raise WideSpaceError(f"{name} has edges off the 0 and 90 degree axes, near ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um, which this check does not measure")
    return region


def gap(pair):
    """Squared space in dbu, parallel run in dbu (negative where the edges meet only corner to corner) and the middle of the gap."""
    first, second = pair.first, pair.second
    vertical = first.dx() == 0

    def axes(point):
        return (point.y, point.x) if vertical else (point.x, point.y)

    (a1, across_first), (a2, _) = axes(first.p1), axes(first.p2)
    (b1, across_second), (b2, _) = axes(second.p1), axes(second.p2)
    low = max(min(a1, a2), min(b1, b2))
    high = min(max(a1, a2), max(b1, b2))
    run = high - low
    square = (across_first - across_second) ** 2 + min(run, 0) ** 2
    along, across = (low + high) / 2, (across_first + across_second) / 2
    x, y = (across, along) if vertical else (along, across)
    return square, run, x, y


def least_space(region, rule, dbu):
    half = units(rule.width_um / 2, dbu)
    limit = units(rule.space_um, dbu)
    reach = units(rule.space_um + SEARCH_UM, dbu)
    # the projection limit is inclusive, and the run must be above the rule's
    projection = None if rule.run_um is None else units(rule.run_um, dbu) + 1

    # the sizing cuts the wide part off inside the metal, so only its outline along drawn edges is measured from
    wide = region.sized(-half).sized(half)
    edges = region.edges()
    outline = wide.edges() & edges
    pairs = outline.separation_check(edges, reach, metrics=db.Edges.Euclidian, min_projection=projection)

    gaps = [gap(pair) for pair in pairs.each()]
    if not gaps:
        return Space(rule, None, None, None, None, True, wide.count())
    square, run, x, y = min(gaps, key=lambda found: (found[0], found[3], found[2]))
    return Space(rule, math.sqrt(square) * dbu, max(run, 0) * dbu, x * dbu, y * dbu, square >= limit * limit, wide.count())


def wide_spaces(path, top=None):
    """Least space of every rule, in um, between a wide part of the metal and other metal of its layer."""
    layout, cell = read(path, top)
    regions = {}
    spaces = []
    for rule in RULES:
        if rule.layer not in regions:
            regions[rule.layer] = metal(layout, cell, rule.layer)
        spaces.append(least_space(regions[rule.layer], rule, layout.dbu))
    return spaces


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wide_space", description="wide-line metal spacing of SG13G2, Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell (default the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        spaces = wide_spaces(arguments.gds, arguments.top)
    except WideSpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"wide_space: {arguments.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for space in spaces:
        verdict = "pass" if space.passed else "fail"
        if space.space_um is None:
            found = f"none within {space.rule.space_um + SEARCH_UM:g} um"
            if not space.wide_parts:
                found += " (no part wider)"
        else:
            # rounded down, so a corner space just below its limit never prints as the limit
            shown = math.floor(space.space_um * 1000 * (1 + 1e-12)) / 1000
            found = f"least {shown:.3f} um at ({space.x_um:.4f}, {space.y_um:.4f})"
        print(f"wide_space: {space.rule.describe()}: {found}: {verdict}")
    failed = sum(not space.passed for space in spaces)
    if failed:
        print(f"wide_space: fail, {failed} of {len(spaces)} rules below their space")
        return 1
    print(f"wide_space: pass, all {len(spaces)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
