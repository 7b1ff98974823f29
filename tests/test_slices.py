import pytest

from ddasizer.slices import Slice
from ddasizer.tables import OutsideGrid, Table

CASES = "tests/cases/gmid"


@pytest.fixture(scope="module", params=["sg13_lv_nmos", "sg13_lv_pmos"])
def table(request):
    return Table(f"{CASES}/{request.param}_tt.npz")


# on the grid, between grid points, and between the axis lengths 0.5 and 2 um
@pytest.mark.parametrize("length", [2.0, 0.35, 10.0, 1.0])
@pytest.mark.parametrize("vgs, vds, vsb", [(0.6, 0.5, 0.0), (0.613, 0.47, 0.25), (0.3, 0.05, 0.6), (1.32, 1.32, 0.6)])
def test_slice_agrees_with_the_table(table, length, vgs, vds, vsb):
    cut = Slice(table, length)
    for name in ("id", "gm", "gds", "vdsat", "cgg"):
        assert cut.look(name, vgs, vds, vsb) == pytest.approx(table.look(name, length, vgs, vds, vsb), rel=1e-9, abs=0)


@pytest.mark.parametrize("vgs, vsb", [(0.5, 0.0), (0.555, 0.0), (0.555, 0.3), (0.8, 0.6)])
def test_gate_inverts_the_current(table, vgs, vsb):
    cut = Slice(table, 1.0)
    assert cut.gate(cut.look("id", vgs, 0.4, vsb), 0.4, vsb) == pytest.approx(vgs, abs=1e-9)


@pytest.mark.parametrize("vgs, vsb", [(0.5, 0.0), (0.555, 0.0), (0.555, 0.3), (0.8, 0.6)])
def test_diode_holds_vgs_at_vds(table, vgs, vsb):
    # the diagonal is linear between grid gates, where the lookup is bilinear, so off the grid they differ by a few uV
    cut = Slice(table, 1.0)
    assert cut.diode(cut.look("id", vgs, vgs, vsb), vsb) == pytest.approx(vgs, abs=2e-5)


def test_current_outside_the_table_fails(table):
    cut = Slice(table, 1.0)
    top = cut.look("id", 1.32, 0.4)
    assert cut.gate(top, 0.4) == pytest.approx(1.32, abs=1e-9)
    for density in (1.01 * top, -1e-9):
        with pytest.raises(OutsideGrid, match="outside the table's currents"):
            cut.gate(density, 0.4)
    with pytest.raises(OutsideGrid, match="for a diode"):
        cut.diode(1.01 * cut.look("id", 1.32, 1.32))


@pytest.mark.parametrize("inside, outside", [(0.35, 0.34), (10.0, 10.1)])
def test_length_edges(table, inside, outside):
    assert Slice(table, inside).length == inside
    with pytest.raises(OutsideGrid, match="1/L"):
        Slice(table, outside)


@pytest.mark.parametrize(
    "inside, outside, label",
    [
        ({"vgs": 0.0}, {"vgs": -0.005}, "VGS"),
        ({"vgs": 1.32}, {"vgs": 1.325}, "VGS"),
        ({"vds": 0.0}, {"vds": -0.005}, "VDS"),
        ({"vds": 1.32}, {"vds": 1.33}, "VDS"),
        ({"vsb": 0.0}, {"vsb": -0.01}, "VSB"),
        ({"vsb": 0.6}, {"vsb": 0.61}, "VSB"),
    ],
)
def test_voltage_edges(table, inside, outside, label):
    cut = Slice(table, 2.0)
    point = {"vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    assert cut.look("id", **dict(point, **inside)) >= 0
    with pytest.raises(OutsideGrid, match=label):
        cut.look("id", **dict(point, **outside))


def test_several_quantities_at_once_equal_each_looked_up_alone():
    from ddasizer.slices import Slice
    from ddasizer.tables import Table

    table = Table("tests/cases/gmid/sg13_lv_nmos_tt.npz")
    cut = Slice(table, 1.0)
    names = ("gm", "gds", "id", "cgg")
    together = cut.look_many(names, 0.55, 0.37, 0.13)
    assert together == [cut.look(name, 0.55, 0.37, 0.13) for name in names]
    # each in its own place, as the four-dimensional lookup of the table gives it
    for name, value in zip(names, together):
        assert value == pytest.approx(table.look(name, 1.0, 0.55, 0.37, 0.13), rel=1e-9, abs=0)
