import hashlib
import json

import pytest

from ddasizer import datasheet
from ddasizer.cli import main

LIMITS = """
kind = "analog"
[[spec]]
name = "gain_db"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "gain"

[[spec]]
name = "idd_ua"
figure = "op.idd_ua"
max = 300
unit = "uA"
about = "current"
stretch = true
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "dda.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    gds = tmp_path / "dda.gds"
    gds.write_bytes(b"layout")
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain_db,tt,58.3,dB,layout\ngain_db,ss_hot,55.2,dB,layout\nidd_ua,tt,250,uA,layout\nidd_ua,ff_hot,282,uA,layout\n"
    )
    report = {"verdict": "PASS", "inputs": {str(gds): hashlib.sha256(b"layout").hexdigest()}, "checks": {"spec": {"items": []}}}
    (folder / "report.json").write_text(json.dumps(report))
    return tmp_path


def render(run):
    return datasheet.render("dda", run / "dda.toml", run / "run", "designs/dda.json", run / "dda.gds", run, draw=False)


def test_worst_margin_and_spread_of_each_row(run):
    rows = datasheet.results_of(render(run))
    assert rows[1].split(" | ")[3:9] == ["55.2", "ss_hot", "5.2", "55.2", "58.3", "2"]
    assert rows[2].split(" | ")[3:9] == ["282", "ff_hot", "18", "250", "282", "2"]


@pytest.mark.parametrize("order", [(58.3, 55.2), (55.2, 58.3)])
def test_worst_in_both_orders(order):
    entries = [("a", order[0], "dB"), ("b", order[1], "dB")]
    assert datasheet.summary({"min": 50}, entries)["worst"] == 55.2
    assert datasheet.summary({"max": 60}, entries)["worst"] == 58.3


@pytest.mark.parametrize("value, margin", [(49.99, -0.01), (50.01, 0.01)])
def test_margin_just_past_the_limit(value, margin):
    assert datasheet.summary({"min": 50}, [("tt", value, "dB")])["margin"] == pytest.approx(margin)
    assert datasheet.summary({"max": 50}, [("tt", 100 - value, "dB")])["margin"] == pytest.approx(margin)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda run: (run / "run/spec/values.csv").unlink(), "no such file"),
        (lambda run: (run / "run/spec/values.csv").write_text("row,where,value,unit\ngain_db,tt,fast,dB\n"), "not a number"),
        (lambda run: (run / "run/spec/values.csv").write_text("garbled\n"), "not signoff's values.csv"),
        (lambda run: (run / "run/spec/values.csv").write_text("row,where,value,unit\ngain_db,tt,58,dB\n"), "row idd_ua has no figure"),
        (lambda run: (run / "run/report.json").write_text("{"), "not signoff's report.json"),
        (lambda run: (run / "run/report.json").write_text(json.dumps({"verdict": "FAIL", "inputs": {}, "checks": {"spec": {"items": []}}})), "verdict FAIL"),
        (lambda run: (run / "dda.gds").write_bytes(b"another layout"), "not the layout"),
    ],
)
def test_bad_or_missing_input_stops(run, damage, message):
    damage(run)
    with pytest.raises(datasheet.DatasheetError, match=message):
        render(run)


def test_command_exits_2_and_writes_nothing(run, capsys):
    (run / "run/spec/values.csv").unlink()
    out = run / "dda.md"
    arguments = ["datasheet", "dda", "--config", str(run / "dda.toml"), "--run", str(run / "run"), "--gds", str(run / "dda.gds"), "--out", str(out)]
    assert main(arguments) == 2
    assert "values.csv" in capsys.readouterr().err
    assert not out.exists()


def test_check_finds_a_changed_figure(run):
    committed = run / "dda.md"
    committed.write_text(render(run))
    sources = (run / "dda.toml", run / "run", "designs/dda.json", run / "dda.gds")
    assert datasheet.compare("dda", *sources, committed) == []
    (run / "run/spec/values.csv").write_text(
        "row,where,value,unit,netlist\ngain_db,tt,58.3,dB,layout\ngain_db,ss_hot,55.1,dB,layout\nidd_ua,tt,250,uA,layout\nidd_ua,ff_hot,282,uA,layout\n"
    )
    differences = datasheet.compare("dda", *sources, committed)
    assert len(differences) == 1 and "55.2" in differences[0][0] and "55.1" in differences[0][1]


def test_plots_from_the_run_folders(run, tmp_path):
    from ddasizer.layout import write

    gds = run / "dda.gds"
    write(json.loads(open("designs/dda.json").read()), gds)
    report = json.loads((run / "run/report.json").read_text())
    report["inputs"] = {str(gds): hashlib.sha256(gds.read_bytes()).hexdigest()}
    (run / "run/report.json").write_text(json.dumps(report))
    for corner in ("tt", "ss_hot"):
        folder = run / "run/spec/ac" / corner
        folder.mkdir(parents=True)
        folder.joinpath("loop_vnp.txt").write_text("".join(f"{10**k:g} {60 - 20 * k:g} {10**k:g} {-90 - 10 * k:g}\n" for k in range(8)))
    for sample in range(1, 6):
        folder = run / f"run/spec/offset/ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text(f"vos_mv = {sample * 0.3 - 0.9}\n")
    found = {"vos_sigma_mv": {"where": "ss_hot, sigma of 100 samples"}}
    written = datasheet.plots(run / "run", gds, found, tmp_path / "out", "dda")
    assert sorted(written) == ["bode", "layout", "offset"]
    assert all(path.stat().st_size > 1000 for path in written.values())

    (run / "run/spec/ac/tt/loop_vnp.txt").write_text("1 2 3\n")
    with pytest.raises(datasheet.DatasheetError, match="not a line of frequency"):
        datasheet.plots(run / "run", gds, found, tmp_path / "out", "dda")
