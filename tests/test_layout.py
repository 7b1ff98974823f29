import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from ddasizer.cli import main
from ddasizer.layout import LayoutError, render, write
from ddasizer.layout.placer import centroid, quad_pattern
from ddasizer.layout.primitives import LAYERS, Canvas, ring

DESIGN = "designs/dda.json"


@pytest.fixture(scope="module")
def record():
    with open(DESIGN) as stream:
        return json.load(stream)


@pytest.fixture(scope="module")
def gds(record, tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "dda.gds"
    write(record, path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def closed_around(ring_region, points):
    """True when one polygon of ring_region has a hole holding every point."""
    for polygon in ring_region.merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if all(inner.inside(db.Point(x, y)) for x, y in points):
                return True
    return False


@pytest.mark.parametrize("units", [1, 2, 3, 4])
def test_quad_shares_one_centroid(units):
    pattern = quad_pattern(units)
    centre = centroid(pattern, "m1")
    for device in ("m2", "m3", "m4"):
        assert centroid(pattern, device) == centre


def test_broken_quad_detected():
    pattern = quad_pattern(2)
    pattern[0] = ["m1", "m1", "m2", "m2"]
    pattern[3] = ["m1", "m1", "m2", "m2"]
    assert centroid(pattern, "m1") != centroid(pattern, "m2")
    assert centroid(pattern, "m3") == centroid(pattern, "m4")


def test_centroid_of_absent_device_fails():
    with pytest.raises(LayoutError, match="m9 is not in the pattern"):
        centroid(quad_pattern(2), "m9")


def test_drawn_fingers_follow_the_pattern(record):
    _, drawing = render(record)
    rows = {}
    for finger in drawing.fingers:
        if finger.row is not None and finger.device != "dummy":
            rows.setdefault(finger.row, []).append((finger.x, finger.device))
    drawn = [[name for _, name in sorted(rows[row])][::2] for row in sorted(rows)]
    assert drawn == quad_pattern(record["devices"]["m1"]["ng"] // 4)


def test_guard_ring_closed_around_quad(record, gds):
    _, layout = gds
    _, drawing = render(record)
    ptap = region(layout, "activ") & region(layout, "psd")
    inputs = [(finger.x, finger.y) for finger in drawing.fingers if finger.device in ("m1", "m2", "m3", "m4")]
    assert len(inputs) == 32
    assert closed_around(ptap, inputs)


def test_well_ring_closed_around_mirror(record, gds):
    _, layout = gds
    _, drawing = render(record)
    ntap = (region(layout, "activ") & region(layout, "nwell")) - region(layout, "psd")
    mirror = [(finger.x, finger.y) for finger in drawing.fingers if finger.device in ("m7", "m8")]
    assert len(mirror) == record["devices"]["m7"]["ng"] + record["devices"]["m8"]["ng"]
    assert closed_around(ntap, mirror)


def test_open_ring_detected():
    canvas = Canvas()
    ring(canvas, (0, 0, 10000, 10000), "p")
    whole = db.Region([db.Box(*box) for box in canvas.boxes["activ"]])
    assert closed_around(whole, [(5000, 5000)])
    broken = db.Region([db.Box(*box) for box in canvas.boxes["activ"][:3]])
    assert not closed_around(broken, [(5000, 5000)])
    assert not closed_around(whole, [(5000, 5000), (20000, 5000)])


def test_same_record_same_bytes(record, gds, tmp_path):
    first, _ = gds
    again = tmp_path / "again.gds"
    write(record, again)
    assert again.read_bytes() == first.read_bytes()


def test_ports_labelled_inside_metal(gds):
    _, layout = gds
    top = layout.top_cell()
    texts = {shape.text_string: shape for shape in top.shapes(layout.layer(*LAYERS["metal2.label"])).each() if shape.is_text()}
    assert sorted(texts) == sorted("vpp vpn vnp vnn out ibias vdd vss".split())
    metal = region(layout, "metal2")
    pins = region(layout, "metal2.pin")
    assert (pins - metal).is_empty()
    for shape in texts.values():
        point = shape.text.trans.disp
        assert not (pins & db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def test_quad_needs_fingers_in_fours(record, record_file, tmp_path, capsys):
    changed = json.loads(json.dumps(record))
    for name in ("m1", "m2", "m3", "m4"):
        changed["devices"][name]["ng"] = 6
    path = record_file(changed)
    out = tmp_path / "dda.gds"
    assert main(["layout", "dda", "--record", str(path), "--out", str(out)]) == 2
    assert "multiple of 4" in capsys.readouterr().err
    assert not out.exists()



@pytest.mark.parametrize("length, good", [(0.375, False), (0.38, True)])
def test_gate_length_keeps_the_finger_centre_on_grid(length, good):
    from ddasizer.layout.placer import gate_length

    if good:
        assert gate_length({"l_um": length}, "m7") == 380
    else:
        with pytest.raises(LayoutError, match="not a multiple of 10 nm"):
            gate_length({"l_um": length}, "m7")

def row_of(width_nm, nets):
    from ddasizer.layout.primitives import Row, Segment, mos_row

    gates = nets[1::2]
    strips = [nets[0]] + [nets[0]] * len(gates)
    return mos_row(Row([Segment(500, width_nm, gates, strips, ["m"] * len(gates))], "n"), {}).tracks


def test_tracks_spread_over_a_tall_row():
    # five 200 nm tracks in a 6 um row: 6000 - 2 x 100 - 5 x 200 = 4800 nm of room, gaps of 1200 nm
    tracks = row_of(6000, ["s", "a", "s", "b", "s", "c", "s", "d"])
    ys = sorted(track.y for track in tracks.values())
    assert len(ys) == 5
    assert [high - low for low, high in zip(ys, ys[1:])] == [1400] * 4
    assert ys[0] == 200 and ys[-1] == 5800


def test_tracks_of_a_short_row_keep_the_wire_space():
    from ddasizer.layout import rules

    tracks = row_of(1000, ["s", "a", "s", "b", "s", "c", "s", "d"])
    ys = sorted(track.y for track in tracks.values())
    assert [high - low for low, high in zip(ys, ys[1:])] == [rules.WIRE + rules.WIRE_SPACE] * 4


@pytest.mark.parametrize("count, rows", [(32, [11, 11, 10]), (11, [11]), (12, [6, 6]), (1, [1])])
def test_sink_rows_hold_at_most_their_fingers(count, rows):
    from ddasizer.layout.dda import shares

    assert shares(count, 11) == rows


def kit_decks():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    return "\n".join(path.read_text(errors="replace") for path in sorted(root.rglob("*.drc"))), json.loads((root / "sg13g2_tech_default.json").read_text())


def test_rule_names_are_the_kits():
    # each name the generator reads is a rule of the kit's DRC deck, with the value that the deck checks
    from ddasizer.layout import rules

    text, deck = kit_decks()
    values = deck.get("drc_rules", deck)
    loaded = rules.load()
    for name, rule in rules.KIT_RULES.items():
        # the deck names the Metaln rules once for each layer, from M2 up
        dotted = rule.replace("_", ".", 1)
        named = {dotted, dotted.replace("Mn.", "M2.").replace("Vn.", "V2.")}
        assert any(f"Rule {each}" in text or f'"{each}"' in text for each in named), dotted
        power = 2 if name == "METAL_MIN_AREA" else 1
        assert loaded[name] == round(float(values[rule]) * 1000**power), rule


def test_contact_space_clears_the_array_rule():
    from ddasizer.layout import rules

    params = rules.techparams()
    assert rules.CONT_SPACE > params["Cnt_b1"] * 1000 > params["Cnt_b"] * 1000


@pytest.mark.parametrize("change, message", [(None, "no rule Cnt_f"), ("nokit", "no ihp-sg13g2 kit")])
def test_rules_without_the_kit_fail(monkeypatch, tmp_path, change, message):
    from ddasizer.layout import KitError, rules

    if change is None:
        params = rules.techparams()
        del params["Cnt_f"]
        monkeypatch.setattr(rules, "techparams", lambda: params)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / change))
    with pytest.raises(KitError, match=message):
        rules.load()


def test_nwell_encloses_every_pmos_active(gds):
    from ddasizer.layout import rules

    _, layout = gds
    enclosure = round(rules.techparams()["NW_c"] * 1000)
    pmos = (region(layout, "activ") & region(layout, "psd")).interacting(region(layout, "gatpoly"))
    assert pmos.count() == 4
    assert (pmos.sized(enclosure) - region(layout, "nwell")).is_empty()


def test_neighbouring_spines_keep_the_wire_space(gds):
    from ddasizer.layout import rules

    _, layout = gds
    spines = region(layout, "metal2").interacting(region(layout, "via2")).not_interacting(region(layout, "via1"))
    boxes = sorted((polygon.bbox() for polygon in spines.each()), key=lambda box: box.left)
    gaps = sorted(right.left - left.right for left, right in zip(boxes, boxes[1:]))
    # every gap but the one across the right column
    assert len(boxes) > 10
    assert gaps[:-1] == [rules.WIRE_SPACE] * (len(boxes) - 2)
    assert gaps[-1] > 10 * rules.WIRE_SPACE
    assert rules.WIRE_SPACE >= rules.METAL_SPACE


def test_contacts_of_a_strip_are_centred_and_enclosed():
    from ddasizer.layout import rules
    from ddasizer.layout.primitives import Row, Segment, mos_row, strip_width

    canvas = mos_row(Row([Segment(500, 2000, ["g"], ["s", "d"], ["m"])], "n"), {}).canvas
    centre = strip_width(500) // 2
    contacts = sorted(box for box in canvas.boxes["cont"] if box[0] + box[2] == 2 * centre)
    low, high = contacts[0][1], contacts[-1][3]
    assert len(contacts) == 5
    assert high - low == 5 * rules.CONT + 4 * rules.CONT_SPACE
    assert low + high == 2000
    assert low >= rules.CONT_ACTIV_ENCLOSURE and 2000 - high >= rules.CONT_ACTIV_ENCLOSURE
    assert canvas.boxes["activ"] == [(0, 0, 2 * strip_width(500) + 500, 2000)]
    metal = [box for box in canvas.boxes["metal1"] if box[0] < centre < box[2] and box[1] < 1000 < box[3]]
    assert metal == [(centre - rules.STRIP_METAL // 2, low - rules.M1_ENDCAP, centre + rules.STRIP_METAL // 2, high + rules.M1_ENDCAP)]
