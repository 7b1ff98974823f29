import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from cases import wide_space_layouts as layouts
from ddasizer.drc import GDS_HEADER, wide_space

FAMILY_RULES = {"metal1": ("Metal1", 0.22), "metal2": ("Metal2", 0.24), "plate": ("Metal5", 0.6), "topmetal2": ("TopMetal2", 5.0)}
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech"

# rule (layer, space), least space in um or None, and whether it passes; every rule left out passes with nothing found
EDGES = {
    "metal1_limit": {("Metal1", 0.22): (0.22, True)},
    "metal1_width_0.29": {("Metal1", 0.22): (None, True)},
    "metal1_width_0.3": {("Metal1", 0.22): (None, True)},
    "metal2_limit": {("Metal2", 0.24): (0.24, True)},
    "metal2_run_0.99": {("Metal2", 0.24): (None, True)},
    "metal2_run_1": {("Metal2", 0.24): (None, True)},
    "metal3_width_0.38": {("Metal3", 0.24): (None, True)},
    "metal3_width_0.39": {("Metal3", 0.24): (None, True)},
    "plate_limit": {("Metal5", 0.24): (0.6, True), ("Metal5", 0.6): (0.6, True)},
    "plate_run_9.99": {("Metal5", 0.24): (0.599, True), ("Metal5", 0.6): (None, True)},
    "plate_width_10": {("Metal5", 0.24): (0.599, True), ("Metal5", 0.6): (None, True)},
    "topmetal2_limit": {("TopMetal2", 5.0): (5.0, True)},
    "topmetal2_run_49.99": {("TopMetal2", 5.0): (None, True)},
    "topmetal2_width_5": {("TopMetal2", 5.0): (None, True)},
    "metal2_notch": {("Metal2", 0.24): (0.23, False)},
    "metal1_stub": {("Metal1", 0.22): (math.hypot(0.34, 0.07), True)},
    "metal1_corner": {("Metal1", 0.22): (math.hypot(0.109, 0.191), False)},
    "hierarchy": {("Metal2", 0.24): (0.239, False)},
    "every_layer": {
        ("Metal1", 0.22): (0.599, True),
        **{(layer, 0.24): (0.599, True) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")},
        **{(layer, 0.6): (0.599, False) for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")},
        ("TopMetal2", 5.0): (4.99, False),
    },
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layouts.write(tmp_path_factory.mktemp("wide_space"))


@pytest.fixture(scope="module")
def dda_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("dda") / "dda.gds"
    command = [str(Path(sys.executable).parent / "ddasizer"), "layout", "dda", "--out", str(path)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return path


def by_rule(path):
    return {(space.rule.layer, space.rule.space_um): space for space in wide_space.wide_spaces(path)}


def expect(spaces, expected):
    for key, space in spaces.items():
        least, passed = expected.get(key, (None, True))
        if least is None:
            assert space.space_um is None, key
        else:
            assert space.space_um == pytest.approx(least, abs=1e-9), key
        assert space.passed is passed, key


def middle(family, side, space):
    """Centre of the gap the pair() helper draws, in um."""
    _, wide, narrow, run, _ = layouts.FAMILIES[family]
    across = (wide if side in ("left", "below") else narrow) + space / 2
    along = 0.5 + run / 2
    return (across, along) if side in ("left", "right") else (along, across)


# rules and layers
def test_rules_match_the_kit_deck():
    rules = json.loads((KIT / "drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    kit = {
        ("Metal1", 0.22): (rules["M1_e"], rules["M1_e_w"], None),
        ("Metal2", 0.24): (rules["Mn_e"], rules["Mn_e_w"], rules["Mn_e_cr"]),
        ("Metal1", 0.6): (rules["M1_f"], rules["M1_f_w"], rules["M1_f_cr"]),
        ("Metal2", 0.6): (rules["Mn_f"], rules["Mn_f_w"], rules["Mn_f_cr"]),
        ("TopMetal2", 5.0): (rules["TM2_bR"], rules["TM2_bR_w"], rules["TM2_bR_cr"]),
    }
    ours = {(rule.layer, rule.space_um): (rule.space_um, rule.width_um, rule.run_um) for rule in wide_space.RULES}
    for key, figures in kit.items():
        assert ours[key] == figures, key

    # the deck's M1.e asks for a run above 1 um, which this check leaves out
    assert rules["M1_e_cr"] == 1.0
    assert len(wide_space.RULES) == 11


def test_layers_match_the_kit_layer_table():
    sources = {}
    for entry in ElementTree.parse(KIT / "sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    for layer, (number, datatype) in wide_space.METALS.items():
        assert sources[f"{layer}.drawing"] == f"{number}/{datatype}"
        assert layouts.LAYERS[layer] == (number, datatype)


# one pair each side of every limit
@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("family", sorted(layouts.FAMILIES))
def test_space_just_inside_passes(cases, capsys, family, side):
    space = layouts.FAMILIES[family][4][0]
    key = FAMILY_RULES[family]
    spaces = by_rule(cases[f"{family}_{side}_{space:g}"])
    expect(spaces, {key: (space, True)} | ({("Metal5", 0.24): (space, True)} if family == "plate" else {}))
    assert (spaces[key].x_um, spaces[key].y_um) == pytest.approx(middle(family, side, space), abs=1e-9)
    assert wide_space.main([str(cases[f"{family}_{side}_{space:g}"])]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "wide_space: pass, all 11 rules"


@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("family", sorted(layouts.FAMILIES))
def test_space_just_outside_fails(cases, capsys, family, side):
    space = layouts.FAMILIES[family][4][1]
    key = FAMILY_RULES[family]
    spaces = by_rule(cases[f"{family}_{side}_{space:g}"])
    expect(spaces, {key: (space, False)} | ({("Metal5", 0.24): (space, True)} if family == "plate" else {}))
    assert (spaces[key].x_um, spaces[key].y_um) == pytest.approx(middle(family, side, space), abs=1e-9)
    assert wide_space.main([str(cases[f"{family}_{side}_{space:g}"])]) == 1
    output = capsys.readouterr().out.splitlines()
    layer, limit = key
    x, y = middle(family, side, space)
    assert any(line.startswith(f"wide_space: {layer} {limit:g} um") and line.endswith(f"least {space:.3f} um at ({x:.4f}, {y:.4f}): fail") for line in output)
    assert output[-1] == "wide_space: fail, 1 of 11 rules below their space"


@pytest.mark.parametrize("name", sorted(EDGES))
def test_limit_edges(cases, name):
    expect(by_rule(cases[name]), EDGES[name])
    failing = any(not passed for _, passed in EDGES[name].values())
    assert wide_space.main([str(cases[name])]) == (1 if failing else 0)


def test_narrow_lines_report_no_wide_part(cases, capsys):
    assert wide_space.main([str(cases["metal1_width_0.3"])]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0] == "wide_space: Metal1 0.22 um beside wider than 0.3 um, any run: none within 1.22 um (no part wider): pass"
    assert by_rule(cases["metal3_width_0.38"])[("Metal3", 0.24)].wide_parts == 0
    assert by_rule(cases["metal2_run_1"])[("Metal2", 0.24)].wide_parts == 1


def test_corner_space_below_the_limit_prints_below_it(cases, capsys):
    assert wide_space.main([str(cases["metal1_corner"])]) == 1
    first = capsys.readouterr().out.splitlines()[0]
    assert first == "wide_space: Metal1 0.22 um beside wider than 0.3 um, any run: least 0.219 um at (0.3645, 2.0955): fail"


def test_notch_stub_and_flattened_child(cases):
    notch = by_rule(cases["metal2_notch"])[("Metal2", 0.24)]
    assert (notch.x_um, notch.y_um, notch.run_um) == pytest.approx((0.615, 1.65, 2.7), abs=1e-9)

    # the wide part's cut edge at the stub root lies 0.34 um from the square, but through metal
    stub = by_rule(cases["metal1_stub"])[("Metal1", 0.22)]
    assert (stub.x_um, stub.y_um, stub.run_um) == pytest.approx((0.48, 0.885, 0.0), abs=1e-9)
    child = by_rule(cases["hierarchy"])[("Metal2", 0.24)]
    assert (child.x_um, child.y_um, child.run_um) == pytest.approx((0.5195, 1.005, 1.01), abs=1e-9)


# worked by hand
# Metal2: the 0.6 um line from x 0 to 0.6 is the only wide part. The line right of it is 0.3 um off over a 3 um
# run, the one left of it at y 0.2 to 2.2 is 0.27 um off over a 2 um run, while the one above (0.26 um off) runs
# only along the 0.6 um end and the upper left one (0.25 um off) only 0.9 um. The least is 0.27 um, centred at
# x = -0.27 / 2 = -0.135 and y = (0.2 + 2.2) / 2 = 1.2.
# Metal1: the 0.4 um line is wide, the square beside it is 0.26 um off, and the one past its upper right corner
# is 0.2 um across and 0.15 um up, so sqrt(0.2^2 + 0.15^2) = 0.25 um off, centred at (0.5, 2.075).
@pytest.mark.parametrize("name, sign", [("hand", 1), ("hand_mirrored", -1)])
def test_hand_worked_layout(cases, name, sign):
    spaces = by_rule(cases[name])
    expect(spaces, {("Metal2", 0.24): (0.27, True), ("Metal1", 0.22): (0.25, True)})
    metal2, metal1 = spaces[("Metal2", 0.24)], spaces[("Metal1", 0.22)]
    assert (metal2.x_um, metal2.y_um, metal2.run_um) == pytest.approx((sign * -0.135, 1.2, 2.0), abs=1e-9)
    assert (metal1.x_um, metal1.y_um, metal1.run_um) == pytest.approx((sign * 0.5, 2.075, 0.0), abs=1e-9)
    assert wide_space.main([str(cases[name])]) == 0


# inputs that cannot be checked
def test_missing_layout_fails(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes.fromhex("9f3a01c7e2554b08d61f7730aa0e5c92") * 64)
    assert wide_space.main([str(garbled)]) == 2
    assert "not a GDS stream" in capsys.readouterr().err

    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(GDS_HEADER + bytes.fromhex("0258") + bytes.fromhex("5be07d13c4f9260a") * 32)
    assert wide_space.main([str(truncated)]) == 2
    assert "unreadable layout" in capsys.readouterr().err


def test_top_cell_must_be_single_or_named(cases, capsys):
    assert wide_space.main([str(cases["two_tops"])]) == 2
    assert "2 top cells (first, second)" in capsys.readouterr().err
    assert wide_space.main([str(cases["no_cells"])]) == 2
    assert "0 top cells" in capsys.readouterr().err
    assert wide_space.main([str(cases["two_tops"]), "--top", "second"]) == 1
    capsys.readouterr()
    assert wide_space.main([str(cases["two_tops"]), "--top", "third"]) == 2
    assert "no cell named third" in capsys.readouterr().err


def test_off_axis_metal_fails(cases, capsys):
    assert wide_space.main([str(cases["chamfer"])]) == 2
    assert "Metal2 has edges off the 0 and 90 degree axes, near (0.200, 2.610) um" in capsys.readouterr().err


# DDA layout
def test_dda_layout_passes(dda_gds, capsys):
    code = wide_space.main([str(dda_gds)])
    output = capsys.readouterr().out
    print(output)
    assert len(output.splitlines()) == 12
    assert code == 0
