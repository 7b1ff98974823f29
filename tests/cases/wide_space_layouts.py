import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
SIDES = ("left", "right", "below", "above")

# layer, wide line, narrow line, run, space just inside and just outside
FAMILIES = {
    "metal1": ("Metal1", 0.31, 0.2, 2.0, (0.221, 0.219)),
    "metal2": ("Metal2", 0.4, 0.2, 1.01, (0.241, 0.239)),
    "plate": ("Metal5", 10.01, 0.5, 10.01, (0.601, 0.599)),
    "topmetal2": ("TopMetal2", 5.01, 2.0, 50.01, (5.01, 4.99)),
}


def pair(layer, wide, narrow, run, space, side="left"):
    """A wide line and a narrow one at the given space, the wide line on the named side of the gap."""
    length = run + 1.0
    if side in ("left", "below"):
        boxes = [(0.0, 0.0, wide, length), (wide + space, 0.5, wide + space + narrow, 0.5 + run)]
    else:
        boxes = [(0.0, 0.5, narrow, 0.5 + run), (narrow + space, 0.0, narrow + space + wide, length)]
    if side in ("below", "above"):
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return [(layer, box) for box in boxes]


def shifted(shapes, dx, dy=0.0):
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in shapes]


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


# worked by hand in the tests
HAND = [
    ("Metal2", (0.0, 0.0, 0.6, 5.0)),
    ("Metal2", (0.9, 0.0, 1.1, 3.0)),
    ("Metal2", (-1.0, 5.26, 1.5, 5.46)),
    ("Metal2", (-0.45, 3.5, -0.25, 4.4)),
    ("Metal2", (-0.47, 0.2, -0.27, 2.2)),
    ("Metal1", (0.0, 0.0, 0.4, 2.0)),
    ("Metal1", (0.6, 2.15, 0.8, 2.35)),
    ("Metal1", (0.66, 0.5, 0.86, 0.7)),
]


def flat_cases():
    cases = {}
    for family, (layer, wide, narrow, run, spaces) in FAMILIES.items():
        for side in SIDES:
            for space in spaces:
                cases[f"{family}_{side}_{space:g}"] = pair(layer, wide, narrow, run, space, side)

    # edges of each limit
    cases["metal1_limit"] = pair("Metal1", 0.31, 0.2, 2.0, 0.22)
    cases["metal1_width_0.29"] = pair("Metal1", 0.29, 0.2, 2.0, 0.19)
    cases["metal1_width_0.3"] = pair("Metal1", 0.3, 0.2, 2.0, 0.19)
    cases["metal2_limit"] = pair("Metal2", 0.4, 0.2, 1.01, 0.24)
    cases["metal2_run_0.99"] = pair("Metal2", 0.4, 0.2, 0.99, 0.239)
    cases["metal2_run_1"] = pair("Metal2", 0.4, 0.2, 1.0, 0.239)
    cases["metal3_width_0.38"] = pair("Metal3", 0.38, 0.2, 2.0, 0.22)
    cases["metal3_width_0.39"] = pair("Metal3", 0.39, 0.2, 2.0, 0.22)
    cases["plate_limit"] = pair("Metal5", 10.01, 0.5, 10.01, 0.6)
    cases["plate_run_9.99"] = pair("Metal5", 10.01, 0.5, 9.99, 0.599)
    cases["plate_width_10"] = pair("Metal5", 10.0, 0.5, 10.01, 0.599)
    cases["topmetal2_limit"] = pair("TopMetal2", 5.01, 2.0, 50.01, 5.0)
    cases["topmetal2_run_49.99"] = pair("TopMetal2", 5.01, 2.0, 49.99, 4.99)
    cases["topmetal2_width_5"] = pair("TopMetal2", 5.0, 2.0, 50.01, 4.99)

    # notch of one shape: wide arm, narrow arm, and the bar joining them
    cases["metal2_notch"] = [("Metal2", (0.0, 0.0, 0.5, 3.0)), ("Metal2", (0.0, 0.0, 0.93, 0.3)), ("Metal2", (0.73, 0.0, 0.93, 3.0))]

    # corner to corner, 0.109 um across and 0.191 um up from the wide line's corner
    cases["metal1_corner"] = [("Metal1", (0.0, 0.0, 0.31, 2.0)), ("Metal1", (0.419, 2.191, 0.619, 2.391))]

    # short narrow stub off a wide Metal1 line, with a narrower square in front of its end
    cases["metal1_stub"] = [("Metal1", (0.0, 0.0, 0.31, 2.0)), ("Metal1", (0.31, 0.85, 0.47, 1.15)), ("Metal1", (0.65, 0.92, 0.85, 1.08))]

    # every layer failing its 0.6 um rule, and TopMetal2 its 5 um rule
    every = []
    for index, layer in enumerate(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")):
        every += shifted(pair(layer, 10.01, 0.5, 10.01, 0.599), 20.0 * index)
    every += shifted(pair("TopMetal2", 5.01, 2.0, 50.01, 4.99), 100.0)
    cases["every_layer"] = every

    cases["hand"] = HAND
    cases["hand_mirrored"] = mirrored(HAND)
    return cases


def insert(layout, cell, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(folder):
    """Write every case as NAME.gds into folder and return the paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layouts = {}
    for name, shapes in flat_cases().items():
        layout = new_layout()
        insert(layout, layout.create_cell("case"), shapes)
        layouts[name] = layout

    # narrow line in a rotated child cell, 0.239 um right of the wide line once flattened
    layout = new_layout()
    top = layout.create_cell("case")
    strap = layout.create_cell("strap")
    insert(layout, top, [("Metal2", (0.0, 0.0, 0.4, 2.01))])
    insert(layout, strap, [("Metal2", (0.0, 0.0, 1.01, 0.2))])
    top.insert(db.DCellInstArray(strap.cell_index(), db.DCplxTrans(1.0, 90.0, False, 0.839, 0.5)))
    layouts["hierarchy"] = layout

    # 45 degree chamfer on a wide Metal2 line
    layout = new_layout()
    insert(layout, layout.create_cell("case"), pair("Metal2", 0.4, 0.2, 1.01, 0.3))
    chamfer = db.DPolygon([db.DPoint(0.0, 2.01), db.DPoint(0.4, 2.01), db.DPoint(0.4, 2.41), db.DPoint(0.0, 2.81)])
    layout.top_cell().shapes(layout.layer(*LAYERS["Metal2"])).insert(chamfer)
    layouts["chamfer"] = layout

    layout = new_layout()
    for name in ("first", "second"):
        insert(layout, layout.create_cell(name), pair("Metal2", 0.4, 0.2, 1.01, 0.239))
    layouts["two_tops"] = layout

    layouts["no_cells"] = new_layout()

    paths = {}
    for name, layout in layouts.items():
        paths[name] = folder / f"{name}.gds"
        layout.write(str(paths[name]))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wide_space_layouts.py FOLDER")
    for path in write(sys.argv[1]).values():
        print(path)
