import json
import re
import sys
from pathlib import Path

import pytest

from ddasizer import check, sim
from ddasizer.cli import main
from ddasizer.tables import Table


@pytest.mark.parametrize(
    "figure, predicted, simulated, good",
    [
        ("gbw_vnp_mhz", 119.9, 100.0, True),
        ("gbw_vnp_mhz", 120.1, 100.0, False),
        ("gbw_vnp_mhz", 80.1, 100.0, True),
        ("gbw_vnp_mhz", 79.9, 100.0, False),
        ("gbw_vpn_mhz", 120.1, 100.0, False),
        ("gbw_vpn_mhz", 80.1, 100.0, True),
        ("pm_vnp_deg", 67.9, 60.0, True),
        ("pm_vnp_deg", 52.0 - 0.1, 60.0, False),
        ("pm_vpn_deg", 68.1, 60.0, False),
        ("pm_vpn_deg", 52.1, 60.0, True),
        ("gain_vnp_db", 52.9, 50.0, True),
        ("gain_vnp_db", 53.1, 50.0, False),
        ("gain_vpn_db", 46.9, 50.0, False),
        ("gain_vpn_db", 47.1, 50.0, True),
        ("idd_ua", 110.1, 100.0, False),
        ("idd_ua", 90.1, 100.0, True),
        ("vos_sigma_mv", 1.26, 1.0, False),
        ("vos_sigma_mv", 0.76, 1.0, True),
        ("cmrr_c_db", 82.9, 80.0, True),
        ("cmrr_c_db", 83.1, 80.0, False),
        ("cmrr_c_db", 77.1, 80.0, True),
        ("cmrr_c_db", 76.9, 80.0, False),
        ("cmrr_p_db", 62.9, 60.0, True),
        ("cmrr_p_db", 56.9, 60.0, False),
        ("cmrr_n_db", 57.1, 60.0, True),
        ("cmrr_n_db", 63.1, 60.0, False),
        ("cmrr_d_db", 69.9, 67.0, True),
        ("cmrr_d_db", 63.9, 67.0, False),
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


@pytest.mark.parametrize("bench, corner, names", [("offset", "tt", ["vos_mv"]), ("cmrr", "ss_hot", ["cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"])])
def test_samples_in_one_run_equal_one_run_a_sample(tmp_path, bench, corner, names):
    point = next(found for found in sim.corners() if found.name == corner)
    path = Path("benches") / f"{bench}.sp"
    alone = [sim.figures(sim.run(sim.bench_deck(path, point, "cells/dda.spice", mismatch=True, seed=seed), tmp_path / str(seed)), names) for seed in (1, 2, 3)]
    together = sim.sample_figures(sim.run(sim.bench_deck(path, point, "cells/dda.spice", mismatch=True, seeds=(1, 2, 3)), tmp_path / "all"), (1, 2, 3), names)
    assert together == alone
    assert alone[0] != alone[1]


def test_samples_are_read_in_order_and_a_missing_one_fails():
    log = f"header\n{sim.MARK} 4\nvos_mv = 1.5\n{sim.MARK} 5\nvos_mv = -0.5\n"
    assert sim.sample_figures(log, (4, 5), ["vos_mv"]) == [{"vos_mv": 1.5}, {"vos_mv": -0.5}]
    with pytest.raises(sim.SimulationError, match="samples \\[4, 5\\], where \\[4, 5, 6\\]"):
        sim.sample_figures(log, (4, 5, 6), ["vos_mv"])
    with pytest.raises(sim.SimulationError, match="samples \\[4, 5\\], where \\[5, 4\\]"):
        sim.sample_figures(log, (5, 4), ["vos_mv"])
    with pytest.raises(sim.SimulationError, match="no value for vos_mv"):
        sim.sample_figures(f"{sim.MARK} 1\nvos_mv = fast\n", (1,), ["vos_mv"])
    assert sim.chunks(range(1, 24)) == [tuple(range(1, 11)), tuple(range(11, 21)), (21, 22, 23)]
    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    for options in ({"mismatch": True, "seed": 3}, {"mismatch": False}):
        with pytest.raises(sim.SimulationError, match="several mismatch samples"):
            sim.bench_deck("benches/offset.sp", tt, "cells/dda.spice", seeds=(1, 2), **options)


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
    loops = {f"{figure}_{loop}_{unit}" for loop in ("vnp", "vpn") for figure, unit in (("gain", "db"), ("gbw", "mhz"), ("pm", "deg"))}
    modes = {f"cmrr_{mode}_db" for mode in "pncd"}
    figures = [row for row in rows if row["figure"] in check.TOLERANCE]
    assert [row["figure"] for row in figures] == list(check.TOLERANCE)
    assert set(check.TOLERANCE) == loops | modes | {"idd_ua", "vos_sigma_mv"}
    assert all(row["pass"] for row in figures), figures

    # the small tables lack the 4 um and 6 um lengths of the record, so the headroom is only read here, not judged
    assert [row["figure"] for row in rows[len(figures) :]] == list(check.HEADROOM_FIGURES)


def rows_of(errors):
    return [{"corner": corner, "figure": "pm_vnp_deg", "predicted": 60 + error, "simulated": 60.0, "error": abs(error), "tolerance": ("deg", 8.0), "pass": True} for corner, error in errors]


@pytest.mark.parametrize("errors", [[("tt", -1.0), ("ff_cold", -2.0)], [("ff_cold", -2.0), ("tt", -1.0)]])
def test_largest_error_in_both_orders(errors):
    row = check.worst(rows_of(errors))["pm_vnp_deg"]
    assert (row["corner"], row["error"]) == ("ff_cold", 2.0)


def test_summary_names_the_corner_and_the_side(capsys):
    check.report(rows_of([("tt", 1.5), ("ss_hot", -2.5)]), sys.stdout)
    assert re.search(r"^pm_vnp_deg\s+2\.50 deg\s+ss_hot\s+low$", capsys.readouterr().out, re.M)


def bench(tmp_path, text, name="bench.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_bench_deck_takes_the_corner_netlist_and_lines():
    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    text = sim.bench_deck("benches/op.sp", tt, "cells/dda.spice", ["print vdd_v"], elements=["vx x 0 0"])
    lines = text.splitlines()
    assert lines[0] == Path("benches/op.sp").read_text().splitlines()[0]
    header = sim.header(tt).splitlines()
    assert lines[1 : len(header) + 2] == header + [f".include {Path('cells/dda.spice').resolve()}"]
    control = lines.index(".control")
    assert lines[control - 1] == "vx x 0 0"
    assert lines[control + 1] == "set num_threads=1"
    assert lines[lines.index(".endc") - 1] == "print vdd_v"
    assert text.count("xdut ") == 1


@pytest.mark.parametrize(
    "text, message",
    [
        ("* no title\nvdd vdd 0 1\n.control\nop\n.endc\n.end\n", "title"),
        ("no control block\nvdd vdd 0 1\n.end\n", "one .control block"),
        ("two control blocks\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "one .control block"),
        ("reversed\n.endc\n.control\n.end\n", "one .control block"),
    ],
)
def test_garbled_bench_fails(tmp_path, text, message):
    tt = sim.corners()[0]
    with pytest.raises(sim.SimulationError, match=message):
        sim.bench_deck(bench(tmp_path, text), tt, "cells/dda.spice")


def test_missing_bench_or_netlist_fails(tmp_path):
    tt = sim.corners()[0]
    with pytest.raises(sim.SimulationError, match="no such bench"):
        sim.bench_deck(tmp_path / "absent.sp", tt, "cells/dda.spice")
    with pytest.raises(sim.SimulationError, match="no such netlist"):
        sim.bench_deck("benches/op.sp", tt, tmp_path / "absent.spice")
    with pytest.raises(sim.SimulationError, match="no such bench"):
        check.loop_loads(tmp_path / "absent.sp")


@pytest.mark.parametrize("text, number", [("0.5p", 0.5e-12), ("10u", 10e-6), ("2meg", 2e6), ("1e-12", 1e-12), ("3.3pF", 3.3e-12), ("-1.5k", -1500.0)])
def test_spice_values(text, number):
    assert sim.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["big", "{cl}", "1..2p", ""])
def test_garbled_spice_value_fails(text):
    with pytest.raises(sim.SimulationError, match="not a number"):
        sim.value(text)


def test_loads_of_the_ac_bench_are_read():
    assert check.loop_loads("benches/ac.sp") == pytest.approx({"vnp": 0.5e-12, "vpn": 0.5e-12}, rel=1e-9, abs=0)


AC = Path("benches/ac.sp").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        (AC.replace("xp vref fbp vref vref outp", "xp vref vref vref vref outp"), "no single input is fed back"),
        (AC.replace("xp vref fbp vref vref outp", "xp vref vref fbp vref outp"), "two followers through vnp"),
        ("\n".join(line for line in AC.splitlines() if not line.startswith("xp ")), "followers through vnp, where"),
        (AC.replace(".param ibias=10u cload=0.5p", ".param ibias=10u cload=half"), "not a number"),
        (AC.replace("xn vref vref fbn vref outn ibiasn vdd 0 dda", "xn vref vref fbn vref outn ibiasn vdd dda"), "7 nets for the 8 ports"),
    ],
)
def test_garbled_ac_bench_fails(tmp_path, text, message):
    with pytest.raises(sim.SimulationError, match=message):
        check.loop_loads(bench(tmp_path, text))


PARAMETERS = """deck with a load parameter
.param ibias=10u cload=0.5p
.param cload = 2p
+ ccomp=1p
cl out 0 {cload}
cx 0 out {ccomp}
cy out x 7p
.control
.param cload=9p
.endc
.end
"""


def test_parameters_of_a_deck():
    assert sim.parameters(PARAMETERS) == {"ibias": "10u", "cload": "2p", "ccomp": "1p"}
    assert sim.parameters(PARAMETERS.replace(".param cload = 2p\n", ".param\n")) == {"ibias": "10u", "cload": "0.5p", "ccomp": "1p"}


def test_load_is_taken_from_the_last_param_line():
    assert sim.capacitance_to_ground(PARAMETERS, "out") == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert sim.capacitance_to_ground(PARAMETERS, "x") == 0.0
    with pytest.raises(sim.SimulationError, match=r"cl: \{cout\} names no .param of the deck"):
        sim.capacitance_to_ground(PARAMETERS.replace("{cload}", "{cout}"), "out")


@pytest.mark.parametrize("params, farads", [(None, 0.5e-12), ({"cload": "1p"}, 1e-12)])
def test_params_override_the_bench_in_ngspice(tmp_path, params, farads):
    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    text = sim.bench_deck("benches/op.sp", tt, "cells/dda.spice", ["let cload_f = @cl[capacitance]", "print cload_f"], params=params)
    lines = text.splitlines()
    if params:
        assert lines.index(".param cload=1p") > lines.index(".param ibias=10u cload=0.5p")
    assert sim.capacitance_to_ground(text, "out") == pytest.approx(farads, rel=1e-9, abs=0)
    assert sim.figures(sim.run(text, tmp_path / "op"), ["cload_f"])["cload_f"] == pytest.approx(farads, rel=1e-6, abs=0)


def test_cmrr_bench_is_read():
    assert check.cmrr_setup("benches/cmrr.sp") == pytest.approx((0.5e-12, 10.0), rel=1e-9, abs=0)


CMRR = Path("benches/cmrr.sp").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        (CMRR.replace("xdut vpp vpn fb vnn", "xdut vpp vpp fb vnn"), "shares a net between its inputs"),
        (CMRR.replace("xdut ", "* xdut "), "0 instances of dda"),
        (CMRR.replace("ac lin 1 10 10", "ac lin 1 100 100", 1), "one and the same frequency"),
        (CMRR.replace("ac lin 1 10 10", "ac dec 10 1 100"), "one and the same frequency"),
        (CMRR.replace("ac lin 1 10 10", "op"), "one and the same frequency"),
        (re.sub(r"^cl out 0 .*$", "cl out 0 half", CMRR, flags=re.M), "not a number"),
    ],
)
def test_garbled_cmrr_bench_fails(tmp_path, text, message):
    with pytest.raises(sim.SimulationError, match=message):
        check.cmrr_setup(bench(tmp_path, text))


def test_cmrr_bench_without_a_mode_stops_the_check(tmp_path, capsys):
    for name in ("op.sp", "ac.sp", "offset.sp"):
        (tmp_path / name).write_text(Path("benches", name).read_text())
    (tmp_path / "cmrr.sp").write_text(CMRR.replace(" cmrr_d_db cmrr_n_db\n", " cmrr_n_db\n"))
    assert main(["check", "dda", "--benches", str(tmp_path), "--tables", "tests/cases/gmid", "--out", str(tmp_path / "dda.json")]) == 1
    assert "no value for cmrr_d_db" in capsys.readouterr().err


def test_op_bench_needs_one_follower(tmp_path, record):
    tt = sim.corners()[0]
    text = Path("benches/op.sp").read_text().replace("xdut vref vref out vref out", "xdut vref vref vref vref out")
    with pytest.raises(sim.SimulationError, match="no single input is fed back"):
        check.deck(record, tt, "cells/dda.spice", bench(tmp_path, text))
    text = Path("benches/op.sp").read_text().replace("xdut ", "* xdut ")
    with pytest.raises(sim.SimulationError, match="0 instances of dda"):
        check.deck(record, tt, "cells/dda.spice", bench(tmp_path, text))


def test_missing_bench_stops_the_check(tmp_path, capsys):
    for name in ("op.sp", "offset.sp", "cmrr.sp"):
        (tmp_path / name).write_text(Path("benches", name).read_text())
    assert main(["check", "dda", "--benches", str(tmp_path)]) == 1
    assert "ac.sp: no such bench" in capsys.readouterr().err


def test_hung_ngspice_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "HUNG_S", 2)
    endless = "endless loop\n.control\nlet n = 0\nwhile n < 1\n  let m = 1\nend\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError, match=r"ngspice still ran after 2 s, so it is taken as hung"):
        sim.run(endless, tmp_path / "run")


def test_runs_are_bounded_by_counts():
    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    assert ".option itl1=100 itl2=50 itl4=10" in sim.header(tt)
    assert sim.HUNG_S >= 3600


def comparison(corner, figure, good):
    return {"corner": corner, "figure": figure, "predicted": 1.0, "simulated": 1.0, "error": 0.0, "tolerance": check.TOLERANCE[figure], "pass": good}


def test_listed_miss_does_not_fail_and_an_unlisted_one_does():
    rows = [comparison("ff_hot", "cmrr_c_db", False), comparison("tt", "cmrr_c_db", False), comparison("tt", "idd_ua", True)]
    failed = check.verdicts(rows, {("ff_hot", "cmrr_c_db"): "near a null"})
    assert [row["verdict"] for row in rows] == ["listed miss", "MISS", "ok"]
    assert failed == [rows[1]]


def test_listed_miss_that_passes_fails_so_the_list_stays_true():
    rows = [comparison("ff_hot", "cmrr_c_db", True)]
    assert check.verdicts(rows, {("ff_hot", "cmrr_c_db"): "near a null"}) == rows
    with pytest.raises(check.ListError, match="ss_cold cmrr_c_db"):
        check.verdicts(rows, {("ss_cold", "cmrr_c_db"): "names no run"})


@pytest.mark.parametrize(
    "text, words",
    [
        ("[[miss]]\ncorner = \"ff_hot\"\nfigure = \"cmrr_c_db\"\n", "needs exactly corner, figure and reason"),
        ("[[miss]]\ncorner = \"ff_hot\"\nfigure = \"cmrr_x_db\"\nreason = \"r\"\n", "is not a figure of the check"),
        ("[[miss]]\ncorner = \"ff_hot\"\nfigure = \"cmrr_c_db\"\nreason = \" \"\n", "reason: empty"),
        ("[[miss\n", "not a list of known misses"),
    ],
)
def test_garbled_list_of_misses_fails(tmp_path, text, words):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    with pytest.raises(check.ListError, match=words):
        check.listed(path)
    with pytest.raises(check.ListError, match="no such list"):
        check.listed(tmp_path / "absent.toml")


def test_committed_list_of_misses_reads():
    assert all(reason for reason in check.listed("tests/cases/check_misses.toml").values())
