import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "via1": (19, 0),
    "recog.diode": (99, 31),
}

# drawn areas in um2 behind the hand ratios of the tests
GATE_AREA = 0.2 * 0.5
STRAP_AREA = 0.3 * 1.0
LINE_WIDTH = 0.5

# Metal2 line lengths in um; the ratio is (STRAP_AREA + LINE_WIDTH * length) / GATE_AREA
LINES = {
    "antenna_long": 200.0,
    "antenna_short": 2.0,
    "antenna_diode": 200.0,
    "antenna_inside": 39.3,
    "antenna_outside": 39.5,
}


def ratio(length):
    """Cumulative Metal1 and Metal2 area over gate area of a case, worked out from the drawn boxes."""
    return (STRAP_AREA + LINE_WIDTH * length) / GATE_AREA


def draw(name, length, diode=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    # nmos, W 0.5 um, L 0.2 um, its source and drain on their own stubs
    box("activ", 0, 0, 1200, 500)
    box("gatpoly", 500, -180, 700, 900)
    for x in (170, 870):
        box("cont", x, 170, x + 160, 330)
        box("metal1", x - 50, -400, x + 210, 380)

    # gate contact up to Metal2
    box("gatpoly", 420, 900, 780, 1260)
    box("cont", 520, 1000, 680, 1160)
    box("metal1", 450, 950, 750, 1950)
    box("via1", 505, 1705, 695, 1895)
    box("metal2", 350, 1550, 350 + round(length * 1000), 2050)

    # n+ diode under the line, 0.5 um by 0.5 um
    if diode:
        box("activ", 3000, 1550, 3500, 2050)
        box("recog.diode", 3000, 1550, 3500, 2050)
        box("cont", 3170, 1720, 3330, 1880)
        box("metal1", 3100, 1620, 3900, 1980)
        box("via1", 3600, 1705, 3790, 1895)
    return layout


def write(folder):
    """Every case as NAME.gds in folder; returns the paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    paths = {}
    for name, length in LINES.items():
        paths[name] = folder / f"{name}.gds"
        draw(name, length, diode=name == "antenna_diode").write(str(paths[name]), options)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: antenna_layouts.py FOLDER")
    for name, path in write(sys.argv[1]).items():
        print(f"{path}  Metal2 line {LINES[name]:g} um, ratio {ratio(LINES[name]):.1f}{', with diode' if name == 'antenna_diode' else ''}")
