import json

import klayout.db as db
import pytest

from ddasizer import centroid
from ddasizer.cli import main
from ddasizer.layout import dda, write
from ddasizer.layout.primitives import LAYERS


@pytest.fixture(scope="module")
def record():
    with open("designs/dda.json") as stream:
        return json.load(stream)


def test_written_quad_shares_one_centroid(record, tmp_path):
    path = tmp_path / "dda.gds"
    write(record, path)
    centroids = centroid.gate_centroids(path)
    gate = record["devices"]["m1"]["w_um"] * record["devices"]["m1"]["l_um"]
    for net in ("vpp", "vpn", "vnp", "vnn"):
        assert centroids[net][2] == pytest.approx(gate)
    assert all(row["pass"] for row in centroid.compare(centroids))
    assert main(["centroid", "dda", "--gds", str(path)]) == 0


def test_broken_order_on_the_gds_is_caught(record, tmp_path, monkeypatch, capsys):
    # rows 1 and 4 both in the order m1 m1 m2 m2, so the pair's centroids part along x
    def broken(units):
        return [["m1", "m1", "m2", "m2"], ["m3", "m4", "m4", "m3"], ["m4", "m3", "m3", "m4"], ["m1", "m1", "m2", "m2"]]

    monkeypatch.setattr(dda, "quad_pattern", broken)
    path = tmp_path / "broken.gds"
    write(record, path)
    rows = centroid.compare(centroid.gate_centroids(path))
    assert [row["pass"] for row in rows] == [False, True, False]
    assert main(["centroid", "dda", "--gds", str(path)]) == 1
    assert "do not share a centroid" in capsys.readouterr().err


@pytest.mark.parametrize("offset, good", [(0.049, True), (0.051, False)])
def test_tolerance_in_both_orders(offset, good):
    near = {"vpp": (1.0, 2.0, 1.0), "vpn": (1.0 + offset, 2.0, 1.0), "vnp": (1.0, 2.0, 1.0), "vnn": (1.0, 2.0, 1.0)}
    swapped = dict(near, vpp=near["vpn"], vpn=near["vpp"])
    for centroids in (near, swapped):
        assert centroid.compare(centroids)[0]["pass"] is good
        assert centroid.compare(centroids)[1]["pass"] is True


def test_missing_net_fails():
    with pytest.raises(centroid.CentroidError, match="no gate traces to vnn"):
        centroid.compare({"vpp": (0, 0, 1), "vpn": (0, 0, 1), "vnp": (0, 0, 1)})


def test_missing_or_garbled_layout_fails(tmp_path, capsys):
    with pytest.raises(centroid.CentroidError, match="no such layout"):
        centroid.gate_centroids(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(centroid.CentroidError, match="unreadable"):
        centroid.gate_centroids(garbled)
    assert main(["centroid", "dda", "--gds", str(garbled)]) == 1


ALL_PAIRS = centroid.PAIRS + centroid.DEVICE_PAIRS


@pytest.fixture(scope="module")
def written(record, tmp_path_factory):
    path = tmp_path_factory.mktemp("written") / "dda.gds"
    write(record, path)
    return path


def relabel(source, target, changes):
    # port texts renamed, or dropped where the new name is None
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.top_cells()[0].shapes(layout.layer(*LAYERS["metal2.label"]))
    texts = [shape.text for shape in shapes.each()]
    shapes.clear()
    for text in texts:
        name = changes.get(text.string, text.string)
        if name is not None:
            shapes.insert(db.Text(name, text.trans))
    layout.write(str(target))
    return target


def test_written_mirror_and_tails_share_centroids(record, written, capsys):
    centroids = centroid.gate_centroids(written)
    for device in ("m5", "m6", "m7", "m8"):
        size = record["devices"][device]
        assert centroids[device][2] == pytest.approx(size["w_um"] * size["l_um"])
    rows = centroid.compare(centroids, ALL_PAIRS)
    assert [row["pair"] for row in rows] == ["vpp/vpn", "vnp/vnn", "vpp/vnp", "m7/m8", "m5/m6"]
    assert all(row["pass"] for row in rows)
    assert main(["centroid", "dda", "--gds", str(written)]) == 0
    printed = capsys.readouterr().out
    assert "m7/m8" in printed and "m5/m6" in printed


def test_broken_mirror_order_on_the_gds_is_caught(record, tmp_path, monkeypatch, capsys):
    # every m7 unit left of every m8 unit in both rows, so the two devices part along x
    placed = dda.two_rows

    def broken(pair, ng):
        first, _ = placed(pair, ng)
        return [sorted(first), sorted(first)]

    monkeypatch.setattr(dda, "two_rows", broken)
    path = tmp_path / "mirror.gds"
    write(record, path)
    rows = centroid.compare(centroid.gate_centroids(path), ALL_PAIRS)
    assert [row["pass"] for row in rows] == [True, True, True, False, True]
    assert main(["centroid", "dda", "--gds", str(path)]) == 1
    assert "do not share a centroid" in capsys.readouterr().err


@pytest.mark.parametrize("pair", centroid.DEVICE_PAIRS)
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("offset, good", [(0.049, True), (0.051, False)])
def test_device_pair_tolerance_in_both_orders(pair, axis, offset, good):
    first, second = pair
    centred = {name: (1.0, 2.0, 1.0) for name in centroid.GROUPS}
    moved = list(centred[first])
    moved[axis] += offset
    near = dict(centred, **{first: tuple(moved)})
    swapped = dict(near, **{first: near[second], second: near[first]})
    for centroids in (near, swapped):
        verdicts = {row["pair"]: row["pass"] for row in centroid.compare(centroids, ALL_PAIRS)}
        assert verdicts.pop(f"{first}/{second}") is good
        assert all(verdicts.values())


def test_missing_tail_on_the_gds_fails(record, tmp_path, monkeypatch, capsys):
    # every tail unit drawn as m5, so no ibias gate reaches tn
    placed = dda.units_of

    def without_m6(pair, ng):
        units = placed(pair, ng)
        return ["m5"] * len(units) if pair == ("m5", "m6") else units

    monkeypatch.setattr(dda, "units_of", without_m6)
    path = tmp_path / "no_m6.gds"
    write(record, path)
    with pytest.raises(centroid.CentroidError, match="m6: no gate on ibias beside tn") as caught:
        centroid.gate_centroids(path)
    assert str(path) in str(caught.value)
    assert main(["centroid", "dda", "--gds", str(path)]) == 1
    assert f"{path}: m6" in capsys.readouterr().err


def test_missing_bias_text_fails(written, tmp_path):
    path = relabel(written, tmp_path / "no_ibias.gds", {"ibias": None})
    with pytest.raises(centroid.CentroidError, match="m5, m6: no gate on ibias") as caught:
        centroid.gate_centroids(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"vnp": "vnn", "vnn": "vnp"}, "m3: the vnp gates do not drain onto db"),
        ({"vpp": "vpn", "vpn": "vpp"}, "m3: the vnp gates do not drain onto db"),
        ({"vnp": "vpn"}, "m2: 2 separate nets carry the text vpn"),
        ({"vnn": None}, "m4: no gate on vnn"),
    ],
)
def test_garbled_port_texts_fail(written, tmp_path, changes, message):
    path = relabel(written, tmp_path / "garbled.gds", changes)
    with pytest.raises(centroid.CentroidError, match=message):
        centroid.gate_centroids(path)


# a small netlist of fingers: net ids with their port texts, then (device, gate, left, right)
NAMES = {1: "vpp", 2: "vpn", 3: "vnp", 4: "vnn", 5: "ibias", 6: "vdd", 7: "vss", 10: "", 11: "", 12: "", 13: ""}
TP, TN, DA, DB = 10, 11, 12, 13
FINGERS = [
    ("m1", 1, DA, TP), ("m1", 1, TP, DA), ("m2", 2, DB, TP), ("m2", 2, TP, DB),
    ("m3", 3, DB, TN), ("m3", 3, TN, DB), ("m4", 4, DA, TN), ("m4", 4, TN, DA),
    ("m5", 5, TP, 7), ("m5", 5, 7, TP), ("m6", 5, TN, 7), ("m6", 5, 7, TN),
    ("m7", DB, DB, 6), ("m7", DB, 6, DB), ("m8", DB, 6, DA), ("m8", DB, DA, 6),
    ("m11", 5, 5, 7), ("m10", 5, 7, 20),
    ("dummy", 7, 7, 7), ("dummy", 6, 6, 6), ("dummy", TP, TP, TP), ("dummy", DB, DB, DB),
]


def fingers(rows):
    return [centroid.Finger(gate, (left, right), float(index), 0.0, 1.0) for index, (_, gate, left, right) in enumerate(rows)]


def test_fingers_sorted_by_their_connections():
    groups = centroid.classify(fingers(FINGERS), NAMES, "cell.gds")
    expected = {"vpp": "m1", "vpn": "m2", "vnp": "m3", "vnn": "m4", "m5": "m5", "m6": "m6", "m7": "m7", "m8": "m8"}
    for group, device in expected.items():
        places = [index for index, row in enumerate(FINGERS) if row[0] == device]
        assert [finger.x for finger in groups[group]] == places


@pytest.mark.parametrize(
    "extra, message",
    [
        (("m5", 5, TP, TN), "m5, m6: the ibias gate at .* touches both tp and tn"),
        (("m5", 5, TN, TP), "m5, m6: the ibias gate at .* touches both tp and tn"),
        (("m7", DB, DB, DA), "m7, m8: the db gate at .* touches both da and db"),
        (("m7", DB, DA, DB), "m7, m8: the db gate at .* touches both da and db"),
        (("m7", DB, 6, 7), "m7, m8: the db gate at .* touches neither da nor db"),
        (("m1", 1, TP, TP), "m1: the vpp gate at .* has 2 sides on tp"),
        (("m1", 1, TP, None), "m1: the vpp gate at .* has no diffusion on one side"),
        (("m1", 1, None, TP), "m1: the vpp gate at .* has no diffusion on one side"),
        (("m2", 2, TP, 6), "m2: the vpn gates drain onto 2 nets"),
        (("m1", 1, TN, DA), "m1: the vpp gate at .* has 0 sides on tp"),
        (("m2", 2, DA, TP), "m1, m2: the vpp and vpn gates share 2 diffusion nets"),
    ],
)
def test_inconsistent_fingers_fail(extra, message):
    with pytest.raises(centroid.CentroidError, match=f"cell.gds: {message}"):
        centroid.classify(fingers(FINGERS + [extra]), NAMES, "cell.gds")


@pytest.mark.parametrize(
    "dropped, message",
    [
        ("m5", "m5: no gate on ibias beside tp"),
        ("m6", "m6: no gate on ibias beside tn"),
        ("m7", "m7: no gate on db beside db"),
        ("m8", "m8: no gate on db beside da"),
        ("m3", "m3: no gate on vnp"),
    ],
)
def test_missing_group_fails(dropped, message):
    rows = [row for row in FINGERS if row[0] != dropped]
    with pytest.raises(centroid.CentroidError, match=f"cell.gds: {message}"):
        centroid.classify(fingers(rows), NAMES, "cell.gds")


def test_vnp_draining_onto_da_fails():
    rows = [row for row in FINGERS if row[0] not in ("m3", "m4")]
    rows += [("m3", 3, DA, TN), ("m4", 4, DB, TN)]
    with pytest.raises(centroid.CentroidError, match="cell.gds: m3: the vnp gates do not drain onto db"):
        centroid.classify(fingers(rows), NAMES, "cell.gds")


def test_missing_input_text_names_the_layout(written, tmp_path, capsys):
    path = relabel(written, tmp_path / "no_vpp.gds", {"vpp": None})
    assert main(["centroid", "dda", "--gds", str(path)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert "vpp" in error
