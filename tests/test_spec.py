from pathlib import Path

import pytest

from ddasizer import spec
from ddasizer.spec import SpecError

LIMITS = Path("signoff/dda.limits.toml")
TEXT = LIMITS.read_text()
BINDING = ["gain_db", "gbw_mhz", "pm_deg", "idd_ua", "vos_sigma_mv", "cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"]


def edited(tmp_path, old, new, text=TEXT):
    assert old in text, old
    path = tmp_path / "dda.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def without(tmp_path, dropped):
    path = tmp_path / "dda.limits.toml"
    path.write_text("\n\n".join(block for block in TEXT.split("\n\n") if not dropped(block)))
    return path


def test_real_specification_loads():
    found = spec.load(LIMITS)
    assert [corner.name for corner in found.corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    assert [row.name for row in found.binding()] == BINDING
    assert all(row.sized for row in found.binding())
    assert found.corners[1].res == found.corners[1].cap == "wcs"


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match=r"absent\.toml: no such specification file"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dda.limits.toml"
    path.write_text(TEXT[:200] + "\n[[corner]\nname = ")
    with pytest.raises(SpecError, match=r"dda\.limits\.toml: not valid TOML"):
        spec.load(path)


@pytest.mark.parametrize(
    "old, new, field",
    [
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', r"kit: 'nokit' is not a kit"),
        ('figure = "ac.pm_deg"', 'figure = "ac.nonsense_db"', r"spec pm_deg\.figure: 'ac\.nonsense_db' is a figure that the sizer does not know"),
        ('0.5 pF"\nstretch = true', '0.5 pF"', r"spec slew_rise_vus\.figure: tran\.slew_rise_vus is not predicted by the sizer"),
        ('"ac.gain_db"\nmin = 50', '"ac.gain_db"\nmin = 50\nmax = 49.9', r"spec gain_db: min is above max"),
        ('process = "tt"', 'process = "nokit"', r"corner\[0\]\.process: 'nokit' is not one of"),
        ("vdd = 1.2", "vdd = 1.33", r"corner\[0\]\.vdd: 1\.33 V is outside"),
        ("vdd = 1.2", "vdd = 0.49", r"corner\[0\]\.vdd: 0\.49 V is outside"),
    ],
)
def test_wrong_field_fails(tmp_path, old, new, field):
    with pytest.raises(SpecError, match=r"dda\.limits\.toml: " + field):
        spec.load(edited(tmp_path, old, new))


@pytest.mark.parametrize(
    "old, new",
    [
        ("vdd = 1.2", "vdd = 1.32"),
        ("vdd = 1.2", "vdd = 0.5"),
        ('"ac.gain_db"\nmin = 50', '"ac.gain_db"\nmin = 50\nmax = 50'),
    ],
)
def test_edge_values_pass(tmp_path, old, new):
    assert len(spec.load(edited(tmp_path, old, new)).corners) == 7


def test_no_corner_fails(tmp_path):
    with pytest.raises(SpecError, match=r"dda\.limits\.toml: corner: no corner is named"):
        spec.load(without(tmp_path, lambda block: block.startswith("[[corner]]")))


def test_no_binding_row_fails(tmp_path):
    with pytest.raises(SpecError, match=r"dda\.limits\.toml: spec: no binding row"):
        spec.load(without(tmp_path, lambda block: block.startswith("[[spec]]") and "stretch = true" not in block))

    # one binding row is enough
    kept = without(tmp_path, lambda block: block.startswith("[[spec]]") and "stretch = true" not in block and "idd_ua" not in block)
    assert [row.name for row in spec.load(kept).binding()] == ["idd_ua"]


@pytest.mark.parametrize("text, farads", [("0.5p", 5e-13), ("1f", 1e-15), ("1n", 1e-9), ("500fF", 5e-13)])
def test_load_option(text, farads):
    assert spec.load_farads(text) == pytest.approx(farads, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [None, "-0.5p", "0", "half", "1", "0.9f", "1.1n"])
def test_wrong_load_option_fails(text):
    with pytest.raises(SpecError, match="^--load: "):
        spec.load_farads(text)
