import json
from pathlib import Path

import pytest

from ddasizer import check, sim
from ddasizer.cli import main
from ddasizer.tables import Table


@pytest.mark.parametrize(
    "figure, predicted, simulated, good",
    [
        ("gbw_mhz", 119.9, 100.0, True),
        ("gbw_mhz", 120.1, 100.0, False),
        ("gbw_mhz", 80.1, 100.0, True),
        ("gbw_mhz", 79.9, 100.0, False),
        ("pm_deg", 67.9, 60.0, True),
        ("pm_deg", 52.0 - 0.1, 60.0, False),
        ("gain_db", 52.9, 50.0, True),
        ("gain_db", 53.1, 50.0, False),
        ("idd_ua", 110.1, 100.0, False),
        ("idd_ua", 90.1, 100.0, True),
        ("vos_sigma_mv", 1.26, 1.0, False),
        ("vos_sigma_mv", 0.76, 1.0, True),
    ],
)
def test_tolerance_edges(figure, predicted, simulated, good):
    assert check.compare(figure, predicted, simulated)[1] is good


def test_printed_figures_are_read_and_a_missing_one_fails():
    log = "gain_db = 5.74e+01\nnoise\npm_deg =  -1.5\n"
    assert sim.figures(log, ["gain_db", "pm_deg"]) == {"gain_db": 57.4, "pm_deg": -1.5}
    with pytest.raises(sim.SimulationError, match="no value for gbw_mhz"):
        sim.figures(log, ["gbw_mhz"])
    with pytest.raises(sim.SimulationError):
        sim.figures("gain_db = fast\n", ["gain_db"])


def test_mismatch_header_names_the_sample():
    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    text = sim.header(tt, mismatch=True, seed=7)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".option seed=7" in text
    assert "mismatch" not in sim.header(tt)


def test_failing_deck_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        sim.run("broken deck\nx1 a b nokit_device\n.end\n", tmp_path / "run")


def test_current_outside_the_table_fails():
    table = Table("tests/cases/gmid/sg13_lv_nmos_tt.npz")
    size = {"w_um": 1.0, "l_um": 2.0}
    vgs = check.gate_for_current(table, size, table.look("id", 2.0, 0.5, 0.6), 0.6, 0.0)
    assert vgs == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(ValueError, match="outside the table"):
        check.gate_for_current(table, size, 1.0, 0.6, 0.0)


def test_missing_tables_stop_the_check(tmp_path, capsys):
    assert main(["check", "dda", "--tables", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err


def test_prediction_at_tt_with_the_small_tables(tmp_path):
    record = json.loads(Path("designs/dda.json").read_text())
    tt = [corner for corner in sim.corners() if corner.name == "tt"]
    rows = check.run(record, "cells/dda.spice", table_dir="tests/cases/gmid", runs_dir=tmp_path, corners=tt, samples=20)
    assert {row["figure"] for row in rows} == set(check.TOLERANCE)
    assert all(row["pass"] for row in rows), rows
