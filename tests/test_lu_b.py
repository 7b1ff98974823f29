import math
import random
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest
from cases import lu_b_layouts

from ddasizer.drc import lu_b

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"lu_b: worst (\d+\.\d{3}) um at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\), limit 20 um: (pass|fail)")
NM = 0.001


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return lu_b_layouts.write_all(tmp_path_factory.mktemp("lu_b"))


def run(arguments, capsys):
    code = lu_b.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize(
    "name, distance, x, code",
    [("left_19.99", 19.99, 10.0, 0), ("left_20.01", 20.01, 10.0, 1), ("right_19.99", 19.99, 0.0, 0), ("right_20.01", 20.01, 0.0, 1)],
)
def test_limit_from_either_side(cases, capsys, name, distance, x, code):
    worst = lu_b.worst_distance(cases[name])
    assert worst.distance_um == pytest.approx(distance, abs=NM)
    assert worst.x_um == pytest.approx(x, abs=NM)
    assert worst.y_um == pytest.approx(0.0, abs=NM) or worst.y_um == pytest.approx(5.0, abs=NM)
    assert run([cases[name]], capsys)[0] == code


@pytest.mark.parametrize(
    "name, distance, row, code",
    [
        ("pair_pass_first", 20.01, 1, 1),
        ("pair_fail_first", 20.01, 0, 1),
        ("pair_low_first", 19.99, 1, 0),
        ("pair_high_first", 19.99, 0, 0),
    ],
)
def test_worst_of_two_areas_in_both_orders(cases, capsys, name, distance, row, code):
    worst = lu_b.worst_distance(cases[name])
    assert worst.distance_um == pytest.approx(distance, abs=NM)
    assert 100.0 * row <= worst.y_um <= 100.0 * row + 5.0
    code_found, out, _ = run([cases[name]], capsys)
    assert code_found == code
    assert f"worst {distance:.3f} um" in out


@pytest.mark.parametrize(
    "name, distance, x, code",
    [
        ("ties_19.99_near_left", 19.99, 17.99, 0),
        ("ties_19.99_near_right", 19.99, 12.01, 0),
        ("ties_20.01_near_left", 20.01, 18.01, 1),
        ("ties_20.01_near_right", 20.01, 11.99, 1),
    ],
)
def test_nearest_of_two_ties_in_both_orders(cases, capsys, name, distance, x, code):
    # the worst lies inside the strip, where both ties are equally far, so no corner gives it
    worst = lu_b.worst_distance(cases[name])
    assert worst.distance_um == pytest.approx(distance, abs=NM)
    assert worst.x_um == pytest.approx(x, abs=NM)
    assert run([cases[name]], capsys)[0] == code


def test_area_in_nwell_is_ignored(cases, capsys):
    worst = lu_b.worst_distance(cases["in_nwell"])
    assert worst.distance_um == pytest.approx(12.0, abs=NM)
    assert worst.x_um == pytest.approx(10.0, abs=NM)
    assert run([cases["in_nwell"]], capsys)[0] == 0


def test_area_under_pwell_block_is_ignored(cases, capsys):
    # the open box's far side x = 10 is 12 um from the tie; the blocked box, 112 um away, counts for nothing
    worst = lu_b.worst_distance(cases["pwell_block"])
    assert worst.distance_um == pytest.approx(12.0, abs=NM)
    assert worst.x_um == pytest.approx(10.0, abs=NM)
    assert run([cases["pwell_block"]], capsys)[0] == 0


def test_only_nwell_area_passes(cases, capsys):
    assert lu_b.worst_distance(cases["nwell_only"]) is None
    code, out, _ = run([cases["nwell_only"]], capsys)
    assert code == 0
    assert "no N+ active outside an N-well" in out


def test_area_without_any_tie_fails(cases, capsys):
    assert math.isinf(lu_b.worst_distance(cases["no_tie"]).distance_um)
    code, out, _ = run([cases["no_tie"]], capsys)
    assert code == 1
    assert "no substrate tie" in out and out.rstrip().endswith("fail")


def test_hand_worked_corner(cases, capsys):
    # the L-shaped area's far corner (14, 4) to the tie's corner (-1, -1): sqrt(15^2 + 5^2) = sqrt(250) = 15.811 um
    worst = lu_b.worst_distance(cases["l_shape"])
    assert worst.distance_um == pytest.approx(15.811, abs=NM)
    assert (worst.x_um, worst.y_um) == pytest.approx((14.0, 4.0), abs=NM)
    code, out, _ = run([cases["l_shape"]], capsys)
    assert code == 0
    assert LINE.fullmatch(out.strip()).groups() == ("15.811", "14.000", "4.000", "pass")


def test_hand_worked_point_between_tie_corners(cases):
    # the top edge's middle (15, 5) to either tie's inner corner (-1, -1) or (31, -1): sqrt(16^2 + 6^2) = 17.088 um
    worst = lu_b.worst_distance(cases["two_corners"])
    assert worst.distance_um == pytest.approx(math.sqrt(292), abs=NM)
    assert (worst.x_um, worst.y_um) == pytest.approx((15.0, 5.0), abs=NM)


def test_hand_worked_point_among_three_ties(cases):
    # (11, 8) is 12 um across and 9 um up from the corners (-1, -1) and (23, -1), so 15 um, and 15 um below the top tie
    worst = lu_b.worst_distance(cases["three_ties"])
    assert worst.distance_um == pytest.approx(15.0, abs=NM)
    assert (worst.x_um, worst.y_um) == pytest.approx((11.0, 8.0), abs=NM)


def test_hand_worked_centre_of_guard_ring(cases):
    # a 30 um square 1 um inside the ring, so the centre (15, 15) is 16 um from every side
    worst = lu_b.worst_distance(cases["guard_ring"])
    assert worst.distance_um == pytest.approx(16.0, abs=NM)
    assert (worst.x_um, worst.y_um) == pytest.approx((15.0, 15.0), abs=NM)


def test_exactly_at_the_limit_passes(cases, capsys):
    # corner (12, 16) to the tie's corner (0, 0): 20 um
    assert lu_b.worst_distance(cases["exactly_20"]).distance_um == pytest.approx(20.0, abs=NM)
    code, out, _ = run([cases["exactly_20"]], capsys)
    assert code == 0
    assert LINE.fullmatch(out.strip()).group(1) == "20.000"


def test_top_cell_must_be_single_or_named(cases, capsys):
    code, _, err = run([cases["two_tops"]], capsys)
    assert code == 2
    assert "2 top cells" in err
    assert run([cases["two_tops"], "--top", "lu_b"], capsys)[0] == 0
    assert lu_b.worst_distance(cases["two_tops"], top="lu_b").distance_um == pytest.approx(15.0, abs=NM)
    code, _, err = run([cases["two_tops"], "--top", "absent"], capsys)
    assert code == 2
    assert "no cell named absent" in err


def test_missing_or_garbled_layout_fails(tmp_path, capsys):
    code, out, err = run([tmp_path / "absent.gds"], capsys)
    assert (code, out) == (2, "")
    assert "no such layout" in err

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    code, out, err = run([garbled], capsys)
    assert (code, out) == (2, "")
    assert "not a GDS stream" in err


def test_truncated_or_empty_gds_fails(cases, tmp_path, capsys):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cases["l_shape"].read_bytes()[:100])
    code, out, err = run([truncated], capsys)
    assert (code, out) == (2, "")
    assert "unreadable layout" in err

    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    code, out, err = run([empty], capsys)
    assert (code, out) == (2, "")
    assert "0 top cells" in err


@pytest.fixture(scope="module")
def dda(tmp_path_factory):
    path = tmp_path_factory.mktemp("dda") / "dda.gds"
    tool = Path(sys.executable).with_name("ddasizer")
    subprocess.run([str(tool), "layout", "dda", "--out", str(path)], cwd=ROOT, check=True, capture_output=True)
    return path


def test_dda_layout_passes(dda):
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "ddasizer.drc.lu_b", str(dda)], cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    print(f"{result.stdout.strip()} ({elapsed:.1f} s)")
    assert result.returncode == 0, result.stderr
    distance, _, _, verdict = LINE.fullmatch(result.stdout.strip()).groups()
    assert verdict == "pass"
    assert float(distance) <= lu_b.LIMIT_UM
