import pytest

from ddasizer import sim, tables


@pytest.mark.parametrize(
    "device, bulk, drains, sweep",
    [
        # an nmos sees VGS and VDS positive and its bulk below the grounded source
        ("sg13_lv_nmos", "vb b 0 -0.4", "foreach vds 0 0.6", "dc vg 0 0.02 0.01"),
        # a pmos has every terminal voltage negated, so its bulk sits above the source
        ("sg13_lv_pmos", "vb b 0 0.4", "foreach vds 0 -0.6", "dc vg 0 -0.02 -0.01"),
    ],
)
def test_bias_sources_take_the_sign_of_the_device(device, bulk, drains, sweep):
    corner = sim.Corner("tt", "tt", 1.2, 27)
    job = tables.Job(device, corner, 1.0, 0.4, vds=(0, 0.6), vgs_points=3)
    lines = [line.strip() for line in tables.deck(job).splitlines()]
    assert bulk in lines
    assert drains in lines
    assert sweep in lines
    assert f"xm1 d g 0 b {device} w=5u l=1u ng=1" in lines
