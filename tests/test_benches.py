import math
import re
import tomllib
from pathlib import Path

import pytest

LIMITS = [Path("signoff/dda.limits.toml")]
CONFIG = Path("signoff/dda.toml")


def figures_wanted():
    wanted = {}
    for path in LIMITS + [CONFIG]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, name = row["figure"].split(".")
            wanted.setdefault(bench, set()).add(name)
    return wanted


def decks():
    return {bench["name"]: Path(bench["deck"]) for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def printed(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["print"]:
            names.update(words[1:])
        elif words[:1] == ["meas"] and len(words) > 2:
            names.add(words[2])
    return names


def missing(deck_text, names):
    return sorted(set(names) - printed(deck_text))


@pytest.mark.parametrize("bench", ["ac", "op", "offset", "cmrr"])
def test_deck_prints_every_figure_of_its_rows(bench):
    wanted = figures_wanted()[bench]
    path = decks()[bench]
    assert not missing(path.read_text(), wanted), path


def test_every_bench_of_a_row_has_a_deck():
    wanted = figures_wanted()
    known = decks()
    built = {bench for bench in wanted if bench in known}
    assert {"ac", "op", "offset", "cmrr"} <= built
    for bench in built:
        assert known[bench].is_file()


def test_deck_starts_with_a_title_and_reads_vdd():
    for path in decks().values():
        text = path.read_text()
        assert not text.startswith(("*", ".", " ")), path
        assert re.search(r"^vdd vdd 0 \{vdd\}$", text, re.M), path


def test_dropped_print_is_found():
    text = Path("benches/cmrr.sp").read_text().replace("print cmrr_d_db\n", "")
    assert missing(text, ["cmrr_d_db", "cmrr_c_db"]) == ["cmrr_d_db"]
    assert missing("", ["gain_db"]) == ["gain_db"]


def test_closed_follower_at_the_crossover_matches_the_phase_margin(tmp_path):
    # at the crossover |t| = 1, so |1 + t| = 2 sin(pm / 2) and the follower's gain there is 1 / (2 sin(pm / 2))
    from ddasizer import sim

    # ff_cold, where the phase margin row binds
    corner = next(corner for corner in sim.corners() if corner.name == "ff_cold")
    loop = sim.figures(sim.run(sim.bench_deck("benches/ac.sp", corner, "cells/dda.spice"), tmp_path / "ac"), ["gbw_vnp_mhz", "pm_vnp_deg"])
    crossover = loop["gbw_vnp_mhz"] * 1e6
    measure = [f"meas ac closed_db find vdb(out) at={crossover:.6g}", "print closed_db"]
    closed = sim.figures(sim.run(sim.bench_deck("tests/cases/follower.sp", corner, "cells/dda.spice", measure), tmp_path / "follower"), ["closed_db"])
    expected = -20 * math.log10(2 * math.sin(math.radians(loop["pm_vnp_deg"] / 2)))
    assert closed["closed_db"] == pytest.approx(expected, abs=0.3)


def test_cmrr_common_mode_follows_dcm(tmp_path):
    # signoff writes the parameters of a row's point after the deck, so the deck's own dcm=0 must give way to them
    from ddasizer import sim

    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    text = sim.bench_deck("benches/cmrr.sp", tt, "cells/dda.spice", ["op", "let vcm_v = v(vref)", "print vcm_v"])
    for dcm, expected in ((None, 0.6), (0.05, 0.65), (-0.05, 0.55)):
        deck = text if dcm is None else text.replace("\n.end\n", f"\n.param dcm={dcm}\n.end\n")
        log = sim.run(deck, tmp_path / str(dcm))
        assert sim.figures(log, ["vcm_v"])["vcm_v"] == pytest.approx(expected, abs=1e-6)
