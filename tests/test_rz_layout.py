import json

import klayout.db as db

from ddasizer.layout import kit, render
from ddasizer.layout.primitives import LAYERS


def test_rz_stands_in_its_box_on_its_pads_beside_its_landing():
    with open("designs/dda.json") as stream:
        record = json.load(stream)
    _, drawing = render(record)
    (rz,) = [instance for instance in drawing.instances if instance.name == "rppd"]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = kit.pcell(layout, "rppd", rz.params)
    box = cell.bbox().moved(rz.x, rz.y)
    ends = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["metal1"]))).merged().moved(rz.x, rz.y)

    # the placed PCell fills exactly the box that the floorplan keeps for it
    assert (box.left, box.bottom, box.right, box.top) in drawing.extents

    # one Via1 on each end: da at the bottom, z at the top
    vias = db.Region([db.Box(*each) for each in drawing.canvas.boxes["via1"]])
    assert ends.count() == 2
    pads = sorted(vias.interacting(ends).each(), key=lambda via: via.bbox().center().y)
    assert len(pads) == 2
    z_pad = pads[1].bbox().center()

    # the TopVia1 landing of the capacitor's strap stands left of rz, at the height of its z pad
    (landing,) = [db.Box(*each).center() for each in drawing.canvas.boxes["topvia1"]]
    assert landing.y == z_pad.y
    assert 0 < box.left - landing.x <= 1500
