import json

import pytest

from ddasizer import passives, sim
from ddasizer.passives import PassiveError

# shapes that neither fit used
CMIM_W, CMIM_L = 17.0, 23.0
RPPD_W, RPPD_L = 1.0, 13.0


def tt():
    return next(corner for corner in sim.corners() if corner.name == "tt")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    fitted = passives.measure(tt(), folder / "fit")
    deck = "\n".join(
        [
            "passives of odd sizes",
            sim.header(tt()).rstrip(),
            "vc c 0 dc 0 ac 1",
            f"xc c 0 cap_cmim w={CMIM_W:g}u l={CMIM_L:g}u",
            "vr r 0 dc 0.1",
            f"xr r 0 0 rppd w={RPPD_W:g}u l={RPPD_L:g}u b=0",
            "vb b 0 dc 0 ac 1",
            f"xb b b 0 rppd w={RPPD_W:g}u l={RPPD_L:g}u b=0",
            ".control",
            "op",
            "let r_ohm = 0.1/abs(i(vr))",
            "print r_ohm",
            "ac lin 1 1e6 1e6",
            "let c_f = abs(imag(i(vc)))/(2*pi*1e6)",
            "let b_f = abs(imag(i(vb)))/(2*pi*1e6)",
            "print c_f b_f",
            ".endc",
            ".end",
            "",
        ]
    )
    simulated = sim.figures(sim.run(deck, folder / "odd"), ["r_ohm", "c_f", "b_f"])
    return fitted, simulated


def test_fit_predicts_mim_and_resistance_of_other_sizes(runs):
    fitted, simulated = runs
    assert passives.capacitance(fitted, CMIM_W, CMIM_L) == pytest.approx(simulated["c_f"], rel=0.01, abs=0)
    assert passives.resistance(fitted, RPPD_W, RPPD_L)[0] == pytest.approx(simulated["r_ohm"], rel=0.01, abs=0)


def test_fit_predicts_resistor_body_of_other_sizes(runs):
    fitted, simulated = runs
    assert passives.resistance(fitted, RPPD_W, RPPD_L)[1] == pytest.approx(simulated["b_f"], rel=0.01, abs=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(PassiveError, match=r"passives_tt\.json: no such table of passives"):
        passives.load(tmp_path, "tt")


def test_garbled_table_fails(tmp_path):
    passives.path(tmp_path, "tt").write_text('{"cmim_f_um2": 1.5e-15,')
    with pytest.raises(PassiveError, match=r"passives_tt\.json: not a table of passives"):
        passives.load(tmp_path, "tt")


@pytest.mark.parametrize("field", passives.FIELDS)
def test_table_without_a_field_fails(tmp_path, field):
    values = dict.fromkeys(passives.FIELDS, 1e-15)
    passives.path(tmp_path, "tt").write_text(json.dumps(values))
    assert passives.load(tmp_path, "tt") == values

    del values[field]
    passives.path(tmp_path, "tt").write_text(json.dumps(values))
    with pytest.raises(PassiveError, match=rf"passives_tt\.json: not a table of passives \(needs .*{field}"):
        passives.load(tmp_path, "tt")
