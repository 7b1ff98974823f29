import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
PSD_ENCLOSURE_UM = 0.1
BOX = (0.0, 0.0, 10.0, 5.0)


def single(gap, side):
    """N+ box with one tie gap um off its left or right side, worst at the far side 10 + gap um away."""
    left, bottom, right, top = BOX
    if side == "left":
        tie = (left - gap - 2.0, bottom, left - gap, top)
    else:
        tie = (right + gap, bottom, right + gap + 2.0, top)
    return {"nplus": [BOX], "ties": [tie]}


def pair(first, second):
    """Two N+ boxes 100 um apart in y, each with its own tie to the left, the first drawn at y = 0."""
    drawing = {"nplus": [], "ties": []}
    for row, gap in enumerate((first, second)):
        shift = 100.0 * row
        drawing["nplus"].append((0.0, shift, 10.0, shift + 5.0))
        drawing["ties"].append((-gap - 2.0, shift, -gap, shift + 5.0))
    return drawing


def two_ties(left_gap, right_gap):
    """A 30 um N+ strip between two ties, worst on the line where both are equally far."""
    return {"nplus": [(0.0, 0.0, 30.0, 5.0)], "ties": [(-left_gap - 2.0, 0.0, -left_gap, 5.0), (30.0 + right_gap, 0.0, 32.0 + right_gap, 5.0)]}


def ring(inner, width):
    left, bottom, right, top = inner
    return [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]


CASES = {
    "left_19.99": single(9.99, "left"),
    "left_20.01": single(10.01, "left"),
    "right_19.99": single(9.99, "right"),
    "right_20.01": single(10.01, "right"),
    "pair_pass_first": pair(9.99, 10.01),
    "pair_fail_first": pair(10.01, 9.99),
    "pair_low_first": pair(5.0, 9.99),
    "pair_high_first": pair(9.99, 5.0),
    "ties_19.99_near_left": two_ties(2.0, 7.98),
    "ties_19.99_near_right": two_ties(7.98, 2.0),
    "ties_20.01_near_left": two_ties(2.0, 8.02),
    "ties_20.01_near_right": two_ties(8.02, 2.0),
    "in_nwell": {"nplus": [BOX, (100.0, 0.0, 110.0, 5.0)], "ties": [(-4.0, 0.0, -2.0, 5.0)], "wells": [(95.0, -5.0, 115.0, 10.0)]},
    "pwell_block": {"nplus": [BOX, (100.0, 0.0, 110.0, 5.0)], "ties": [(-4.0, 0.0, -2.0, 5.0)], "blocks": [(95.0, -5.0, 115.0, 10.0)]},
    "nwell_only": {"nplus": [(100.0, 0.0, 110.0, 5.0)], "wells": [(95.0, -5.0, 115.0, 10.0)]},
    "no_tie": {"nplus": [BOX]},
    "l_shape": {"nplus": [[(0.0, 0.0), (14.0, 0.0), (14.0, 4.0), (4.0, 4.0), (4.0, 10.0), (0.0, 10.0)]], "ties": [(-3.0, -3.0, -1.0, -1.0)]},
    "two_corners": {"nplus": [(0.0, 0.0, 30.0, 5.0)], "ties": [(-3.0, -3.0, -1.0, -1.0), (31.0, -3.0, 33.0, -1.0)]},
    "three_ties": {"nplus": [(0.0, 0.0, 22.0, 22.0)], "ties": [(-3.0, -3.0, -1.0, -1.0), (23.0, -3.0, 25.0, -1.0), (10.0, 23.0, 12.0, 25.0)]},
    "guard_ring": {"nplus": [(0.0, 0.0, 30.0, 30.0)], "ties": ring((-1.0, -1.0, 31.0, 31.0), 2.0)},
    "exactly_20": {"nplus": [(3.0, 4.0, 12.0, 16.0)], "ties": [(-2.0, -2.0, 0.0, 0.0)]},
    "two_tops": dict(single(5.0, "left"), spare=True),
}


def shape(outline):
    # boxes are tuples of four coordinates, other outlines lists of points
    if isinstance(outline, tuple):
        return db.DPolygon(db.DBox(*outline))
    return db.DPolygon([db.DPoint(x, y) for x, y in outline])


def write(path, drawing):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("lu_b")
    activ, psd, nwell, block = (layout.layer(*layer) for layer in (ACTIV, PSD, NWELL, PWELL_BLOCK))
    for outline in drawing.get("nplus", []):
        top.shapes(activ).insert(shape(outline))
    for outline in drawing.get("ties", []):
        top.shapes(activ).insert(shape(outline))
        top.shapes(psd).insert(shape(outline).sized(PSD_ENCLOSURE_UM))
    for outline in drawing.get("wells", []):
        top.shapes(nwell).insert(shape(outline))
    for outline in drawing.get("blocks", []):
        top.shapes(block).insert(shape(outline))
    if drawing.get("spare"):
        layout.create_cell("spare").shapes(activ).insert(db.DBox(200.0, 0.0, 201.0, 1.0))
    layout.write(str(path))


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, drawing in CASES.items():
        paths[name] = folder / f"{name}.gds"
        write(paths[name], drawing)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lu_b_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
