import json

import pytest

from ddasizer import centroid
from ddasizer.cli import main
from ddasizer.layout import dda, write


@pytest.fixture(scope="module")
def record():
    with open("designs/dda.json") as stream:
        return json.load(stream)


def test_written_quad_shares_one_centroid(record, tmp_path):
    path = tmp_path / "dda.gds"
    write(record, path)
    centroids = centroid.gate_centroids(path)
    for net in ("vpp", "vpn", "vnp", "vnn"):
        assert centroids[net][2] == pytest.approx(48 * 2)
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
