import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from cases import antenna_layouts
from ddasizer.cli import main as ddasizer
from ddasizer.drc import antenna

# the gate (0.2 um by 0.5 um) is 0.1 um2, the Metal1 strap (0.3 um by 1.0 um) 0.3 um2 and the Metal2 line 0.5 um
# wide, so (0.3 + 0.5 * 39.3) / 0.1 = 199.5 and (0.3 + 0.5 * 39.5) / 0.1 = 200.5 against the deck's Ant.b limit of 200
HAND_RATIOS = {"antenna_inside": 199.5, "antenna_outside": 200.5}
EXPECTED = {
    "antenna_long": (1, 1003.0),
    "antenna_short": (0, None),
    "antenna_diode": (0, None),
    "antenna_inside": (0, None),
    "antenna_outside": (1, 200.5),
}
EMPTY_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <categories>
 </categories>
 <cells>
 </cells>
 <items>
 </items>
</report-database>
"""


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return antenna_layouts.write(tmp_path_factory.mktemp("antenna"))


@pytest.fixture(scope="module")
def dda_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("dda") / "dda.gds"
    assert ddasizer(["layout", "dda", "--out", str(path)]) == 0
    return path


def drawn_areas(path):
    """Gate area and the Metal1 and Metal2 area on the gate's net, in um2."""
    layout = db.Layout()
    layout.read(str(path))

    def region(name):
        return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*antenna_layouts.LAYERS[name]))).merged()

    gate = region("gatpoly") & region("activ")
    metal = region("metal1").interacting(region("via1")).area() + region("metal2").area()
    return gate.area() * layout.dbu**2, metal * layout.dbu**2


def test_deck_limit_is_the_one_worked_by_hand():
    rules = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert json.loads(rules.read_text())["drc_rules"]["Ant_b"] == 200.0


@pytest.mark.parametrize("name", sorted(HAND_RATIOS))
def test_hand_ratio_matches_the_drawn_areas(cases, name):
    gate, metal = drawn_areas(cases[name])
    assert gate == pytest.approx(antenna_layouts.GATE_AREA)
    assert metal / gate == pytest.approx(HAND_RATIOS[name])
    assert antenna_layouts.ratio(antenna_layouts.LINES[name]) == pytest.approx(HAND_RATIOS[name])


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_cases(cases, name, tmp_path, capsys):
    code, ratio = EXPECTED[name]
    assert antenna.main([str(cases[name]), "--run-dir", str(tmp_path)]) == code
    out = capsys.readouterr().out
    if code == 0:
        assert "no violation of the 31 antenna rules" in out
        return
    row = re.search(r"^Ant\.b_Metal2\s+1\s+(\S+)\s+(\S+)\s+(\S+)\s+" + name + "$", out, re.M)
    assert row, out
    assert (float(row[1]), float(row[2]), float(row[3])) == (0.6, 0.25, ratio)
    assert "Ant.b_Metal1 " not in out


def test_marker_in_a_subcell_is_placed_in_the_top_cell(tmp_path, capsys):
    layout = antenna_layouts.draw("antenna_long", antenna_layouts.LINES["antenna_long"])
    holder = layout.create_cell("holder")
    holder.insert(db.CellInstArray(layout.cell("antenna_long").cell_index(), db.Trans(db.Trans.R90, db.Vector(10000, 20000))))
    layout.write(str(tmp_path / "holder.gds"))
    assert antenna.main([str(tmp_path / "holder.gds"), "--run-dir", str(tmp_path)]) == 1
    assert re.search(r"^Ant\.b_Metal2\s+1\s+9\.750\s+20\.600\s+1003\.0\s+antenna_long$", capsys.readouterr().out, re.M)


def test_dda_has_no_antenna_violation(dda_gds, tmp_path, capsys):
    assert antenna.main([str(dda_gds), "--run-dir", str(tmp_path)]) == 0, capsys.readouterr()


def test_missing_or_garbled_layout_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "absent.gds"), "--run-dir", str(tmp_path)]) == 2
    assert "no such layout" in capsys.readouterr().err

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert antenna.main([str(garbled), "--run-dir", str(tmp_path)]) == 2
    assert "not a GDS stream" in capsys.readouterr().err


def test_truncated_layout_fails(cases, tmp_path, capsys):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cases["antenna_long"].read_bytes()[:200])
    assert antenna.main([str(truncated), "--run-dir", str(tmp_path)]) == 2
    assert "unreadable layout" in capsys.readouterr().err


def test_missing_kit_fails(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert antenna.main([str(cases["antenna_short"]), "--run-dir", str(tmp_path)]) == 2
    assert "DRC runner is missing" in capsys.readouterr().err

    monkeypatch.delenv("PDK_ROOT")
    assert antenna.main([str(cases["antenna_short"]), "--run-dir", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def fake_kit(root, body):
    script = root / antenna.RUNNER
    script.parent.mkdir(parents=True)
    lines = [
        "import sys",
        "from pathlib import Path",
        "options = dict(word[2:].split('=', 1) for word in sys.argv[1:] if '=' in word)",
        "report = Path(options['run_dir']) / f\"{Path(options['path']).stem}_{options['topcell']}_antenna.lyrdb\"",
        body,
    ]
    script.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "body, message",
    [
        ("sys.exit(3)", "failed with exit code 3"),
        ("print('Traceback'); sys.exit(1)", "failed with exit code 1"),
        ("sys.exit(0)", "wrote no report"),
        ("report.write_text('garbage'); sys.exit(0)", "unreadable report"),
        (f"report.write_text({EMPTY_REPORT!r}.format(top=options['topcell'])); sys.exit(0)", "31 antenna rules did not run"),
        ("import time; time.sleep(60)", "taken as hung"),
    ],
    ids=["exit 3", "exit 1 without verdict", "no report", "garbled report", "deck skipped", "hung"],
)
def test_runner_that_can_not_decide_fails(cases, tmp_path, monkeypatch, capsys, body, message):
    fake_kit(tmp_path / "kit", body)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(antenna, "HUNG_S", 1)
    assert antenna.main([str(cases["antenna_short"]), "--run-dir", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err


def test_crash_is_undecided(cases, monkeypatch, capsys):
    def crash(*arguments):
        raise ValueError("broken")

    monkeypatch.setattr(antenna, "check", crash)
    assert antenna.main([str(cases["antenna_short"])]) == 2
    assert "crashed" in capsys.readouterr().err
