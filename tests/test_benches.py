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
