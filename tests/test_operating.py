import json
from pathlib import Path

import pytest

from ddasizer import check, netlist, operating, sim
from ddasizer.operating import NoOperatingPoint, Point
from ddasizer.tables import Table

NODES = ("tp", "tn", "da", "db", "ibias", "nc", "vcas", "pb", "out")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the tables hold 5 um fingers; with 8 um and 10 um fingers in the bias devices (the record tuned on the
# benches) the currents came out up to 9 % low and vcas, on a 1 um finger of m16, 21 mV off, so the
# tolerances leave that room; da and db sit only tens of mV apart, so their difference has its own
CURRENT_REL = 0.12
NODE_V = 0.025
MIRROR_V = 0.006


def tt():
    return next(corner for corner in sim.corners() if corner.name == "tt")


def tables(folder):
    return {model: Table(Path(folder) / f"{model}_tt.npz") for model in MODELS}


@pytest.fixture(scope="module")
def record():
    return json.loads(Path("designs/dda.json").read_text())


@pytest.fixture(scope="module")
def both(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating")
    cell = folder / "dda.spice"
    cell.write_text(netlist.render(record))
    names = [f"{node}_v" for node in NODES] + [f"{name}_id" for name, _ in check.transistors()]
    simulated = sim.figures(sim.run(check.deck(record, tt(), cell), folder / "op"), names)

    # the full tables must be there; a missing one fails the test
    point = operating.solve(record, tables("build/gmid"), tt().vdd)
    return point, simulated


def test_node_voltages_against_ngspice(both):
    point, simulated = both
    for node in NODES:
        assert point.voltages[node] == pytest.approx(simulated[f"{node}_v"], abs=NODE_V), node
    mirror = point.voltages["db"] - point.voltages["da"]
    assert mirror == pytest.approx(simulated["db_v"] - simulated["da_v"], abs=MIRROR_V)


def test_device_currents_against_ngspice(both):
    point, simulated = both
    for name, _ in check.transistors():
        assert point.currents[name] == pytest.approx(simulated[f"{name}_id"], rel=CURRENT_REL, abs=0), name


def point_of(order):
    # m10 has 0.10 V left over vdsat and m12 0.15 V; m7 has less but is a diode
    devices = {"m10": ((0.3, 0.2, 0.0), 0.10), "m12": ((0.4, 0.5, 0.2), 0.35), "m7": ((0.5, 0.5, 0.0), 0.48)}
    point = Point({}, {})
    for name in order:
        point.terminals[name], point.vdsat[name] = devices[name]
    return point


@pytest.mark.parametrize("order", [("m10", "m12", "m7"), ("m7", "m12", "m10")])
def test_least_headroom_in_both_orders(order):
    headroom = point_of(order).headroom()
    assert sorted(headroom) == ["m10", "m12"]
    assert min(headroom, key=headroom.get) == "m10"
    assert min(headroom.values()) == pytest.approx(0.10)


@pytest.mark.parametrize("ibias_ua", [1e6, 1e-9])
def test_bias_far_outside_the_table_fails(record, ibias_ua):
    small = tables("tests/cases/gmid")
    assert operating.solve(record, small, 1.2).currents["m11"] == pytest.approx(10e-6)

    record = json.loads(json.dumps(record))
    record["bias"]["ibias_ua"] = ibias_ua
    with pytest.raises(NoOperatingPoint, match="outside the table's currents"):
        operating.solve(record, small, 1.2)
