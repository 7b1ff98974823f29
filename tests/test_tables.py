import io
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from ddasizer import check, operating, sim, tables
from ddasizer.cli import main
from ddasizer.tables import OutsideGrid, Table, TableError
from ddasizer.topology import CELLS

CASES = Path("tests/cases/gmid")


@pytest.fixture(scope="module")
def nmos():
    return Table(CASES / "sg13_lv_nmos_tt.npz")


def tt():
    return [corner for corner in sim.corners() if corner.name == "tt"]


def test_grid_point_is_returned_exactly(nmos):
    with np.load(CASES / "sg13_lv_nmos_tt.npz") as data:
        stored = data["gm"][2, 0, 7, 60]
    assert nmos.look("gm", 2, 0.6, 0.3, 0) == pytest.approx(stored, rel=1e-6)


def test_hermite_weights_at_the_middle():
    # h00, h01, h10 and h11 at t = 1/2, worked by hand
    assert tables.hermite(0.5) == pytest.approx((0.5, 0.5, 0.125, -0.125))
    assert tables.hermite(0.0) == pytest.approx((1, 0, 0, 0))
    assert tables.hermite(1.0) == pytest.approx((0, 1, 0, 0))


@pytest.mark.parametrize("vds", [0.37, 0.5, 0.52, 1.0])
def test_drain_follows_the_monotone_cubic(nmos, vds):
    # on the grid in L, VSB and VGS, a second computation along the whole drain axis
    with np.load(CASES / "sg13_lv_nmos_tt.npz") as data:
        line = data["gds"][2, 0, :, 60].astype(float)
        drains = data["vds"]
    assert nmos.look("gds", 2, 0.6, vds, 0) == pytest.approx(float(PchipInterpolator(drains, line)(vds)), rel=1e-9)


def test_drain_slope_of_gds_is_not_the_chord(nmos):
    # past the knee gds falls faster near the lower drain voltage than the chord between two grid points says,
    # and the difference of gds between two inputs 18 mV apart is what the common-mode gain of the first stage turns on
    low, high = (nmos.look("gds", 2, 0.6, vds, 0) for vds in (0.45, 0.6))
    inner = [nmos.look("gds", 2, 0.6, vds, 0) for vds in (0.46, 0.478)]
    chord = (high - low) / 0.15 * 0.018
    assert high < inner[1] < inner[0] < low
    assert (inner[1] - inner[0]) / chord > 1.2


@pytest.mark.parametrize(
    "inside, outside",
    [
        ({"length": 0.35}, {"length": 0.34}),
        ({"length": 10}, {"length": 10.1}),
        ({"vgs": 0.0}, {"vgs": -0.005}),
        ({"vgs": 1.32}, {"vgs": 1.325}),
        ({"vds": 0.0}, {"vds": -0.005}),
        ({"vds": 1.32}, {"vds": 1.33}),
        ({"vsb": 0.0}, {"vsb": -0.01}),
        ({"vsb": 0.6}, {"vsb": 0.61}),
    ],
)
def test_edges_of_each_axis(nmos, inside, outside):
    point = {"length": 2, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    assert nmos.look("id", **dict(point, **inside)) >= 0
    with pytest.raises(OutsideGrid):
        nmos.look("id", **dict(point, **outside))


def test_current_rises_with_gate_and_falls_with_length(nmos):
    assert nmos.look("id", 2, 0.7, 0.6) > nmos.look("id", 2, 0.6, 0.6)
    assert nmos.look("id", 10, 0.6, 0.6) < nmos.look("id", 2, 0.6, 0.6) < nmos.look("id", 0.5, 0.6, 0.6)


def test_unknown_quantity_fails(nmos):
    with pytest.raises(TableError, match="no quantity"):
        nmos.look("beta", 2, 0.6, 0.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table(tmp_path / "absent.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="not a table"):
        Table(path)


def test_one_process_per_device_length_and_body_bias(tmp_path):
    calls = []

    def runner(job, folder):
        calls.append((job.device, job.length, job.vsb))
        return np.ones((len(job.vds), job.vgs_points, len(tables.QUANTITIES)))

    written = tables.build(tt(), out_dir=tmp_path, runs_dir=tmp_path / "runs", runner=runner, progress=None)
    assert len(tables.plan(tt())) == 2 * 13 * 5
    assert len(calls) == len(set(calls)) == 130
    assert sorted(path.name for path in written) == ["sg13_lv_nmos_tt.npz", "sg13_lv_pmos_tt.npz"]


class Terminal(io.StringIO):
    def isatty(self):
        return True


def ones(job, folder):
    return np.ones((len(job.vds), job.vgs_points, len(tables.QUANTITIES)))


def test_progress_on_a_terminal_is_redrawn_in_place(tmp_path):
    stream = Terminal()
    tables.build(tt(), out_dir=tmp_path, runs_dir=tmp_path / "runs", runner=ones, progress=stream)
    assert stream.getvalue() == "".join(f"\rtables: {count}/130 sweeps" for count in range(1, 131)) + "\n"


def test_progress_in_a_log_is_a_line_at_each_tenth_with_the_time(tmp_path, monkeypatch):
    clock = iter(range(100, 200))
    monkeypatch.setattr(tables, "time", SimpleNamespace(perf_counter=lambda: 1.5 * next(clock)))
    stream = io.StringIO()
    tables.build(tt(), out_dir=tmp_path, runs_dir=tmp_path / "runs", runner=ones, progress=stream)
    assert "\r" not in stream.getvalue()
    lines = stream.getvalue().splitlines()
    found = [re.fullmatch(r"tables: (\d+)/130 sweeps, (\d+\.\d) s", line) for line in lines]
    assert all(found)
    assert [int(match[1]) for match in found] == [13 * tenth for tenth in range(1, 11)]
    assert [match[2] for match in found] == [f"{1.5 * tenth:.1f}" for tenth in range(1, 11)]


def test_progress_of_fewer_sweeps_than_tenths(tmp_path):
    stream = io.StringIO()
    tables.build(tt(), out_dir=tmp_path, runs_dir=tmp_path / "runs", runner=ones, lengths=(2,), vsb=(0,), progress=stream)
    assert [line.split(",")[0] for line in stream.getvalue().splitlines()] == ["tables: 1/2 sweeps", "tables: 2/2 sweeps"]


def test_failed_sweep_leaves_no_table(tmp_path):
    def runner(job, folder):
        if job.length == 2:
            raise tables.TableError("sweep lost")
        return np.ones((len(job.vds), job.vgs_points, len(tables.QUANTITIES)))

    with pytest.raises(TableError, match="sweep lost"):
        tables.build(tt(), out_dir=tmp_path, runs_dir=tmp_path / "runs", runner=runner, progress=None)
    assert not list(tmp_path.glob("*.npz"))


def test_short_or_garbled_sweep_fails(tmp_path):
    job = tables.plan(tt(), lengths=(2,), vsb=(0,))[0]
    sweep = tmp_path / "sweep.txt"
    with pytest.raises(TableError, match="wrote no sweep"):
        tables.read_sweep(sweep, job)
    sweep.write_text("0 1 2\n")
    with pytest.raises(TableError, match="expected"):
        tables.read_sweep(sweep, job)
    sweep.write_text("0 one two\n")
    with pytest.raises(TableError, match="unreadable"):
        tables.read_sweep(sweep, job)


def test_unknown_corner_refused(capsys):
    assert main(["tables", "--corners", "nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err


def test_design_inside_the_grid_at_every_corner(tmp_path):
    record = json.loads(Path("designs/dda.json").read_text())
    cell = CELLS["dda"]
    for corner in sim.corners():
        log = sim.run(check.deck(record, corner, "cells/dda.spice"), tmp_path / corner.name)
        values = sim.figures(log, [f"{node}_v" for node in check.NODES] + ["vdd_v"])
        voltages = {node: values[f"{node}_v"] for node in check.NODES}
        half = values["vdd_v"] / 2
        voltages.update(vdd=values["vdd_v"], vss=0.0, vpp=half, vpn=half, vnn=half, vnp=values["fb_v"], z=values["da_v"])
        for name, device in cell.devices.items():
            if not device.model.startswith("sg13_lv_"):
                continue
            vgs, vds, vsb = operating.terminals(name, voltages, cell)
            where = f"{name} at {corner.name}"
            assert min(tables.LENGTHS) <= record["devices"][name]["l_um"] <= max(tables.LENGTHS), where
            assert 0 <= vgs <= max(tables.VGS), where
            assert 0 <= vds <= max(tables.VDS), where
            assert 0 <= vsb <= max(tables.VSB), where


def no_sweep(monkeypatch):
    def swept(*args, **kwargs):
        raise AssertionError("a sweep ran")

    monkeypatch.setattr(tables, "run_job", swept)


@pytest.mark.parametrize(
    "option, text",
    [
        ("--lengths", "0"),
        ("--lengths", "-1"),
        ("--lengths", "nan"),
        ("--lengths", "0.12"),
        ("--lengths", "10.5"),
        ("--lengths", "2,2"),
        ("--lengths", "2,,4"),
        ("--vsb", "5"),
        ("--vsb", "-0.1"),
        ("--vsb", "inf"),
        ("--workers", "0"),
        ("--workers", "-1"),
    ],
)
def test_bad_option_refused_before_any_sweep(tmp_path, capsys, monkeypatch, option, text):
    no_sweep(monkeypatch)
    arguments = {"--corners": "tt", "--lengths": "2", "--vsb": "0", "--workers": "1", "--out": str(tmp_path)}
    arguments[option] = text
    assert main(["tables", *(item for pair in arguments.items() for item in pair)]) == 2
    assert f"{option}: " in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text, low, high, values", [("10,0.13", 0.13, 10, (0.13, 10)), ("1.32,0", 0, 1.32, (0, 1.32))])
def test_option_at_its_limits_is_taken_in_order(text, low, high, values):
    from ddasizer.cli import axis

    assert axis("--lengths", text, low, high) == values


def test_partial_sweep_keeps_a_fuller_table(tmp_path, capsys):
    full = tmp_path / "sg13_lv_nmos_tt.npz"
    full.write_bytes((CASES / "sg13_lv_nmos_tt.npz").read_bytes())
    before = full.read_bytes()
    assert main(["tables", "--corners", "tt", "--lengths", "2", "--vsb", "0", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert f"{full}: holds 4 lengths and 2 biases" in error
    assert "--force" in error
    assert full.read_bytes() == before
    assert not (tmp_path / "runs").exists()


def test_partial_sweep_with_force_replaces_the_table(tmp_path):
    full = tmp_path / "sg13_lv_nmos_tt.npz"
    full.write_bytes((CASES / "sg13_lv_nmos_tt.npz").read_bytes())
    assert main(["tables", "--corners", "tt", "--lengths", "2", "--vsb", "0", "--out", str(tmp_path), "--force"]) == 0
    assert list(Table(full).length) == [2.0]


def test_text_named_npz_is_not_a_table(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt.npz"
    path.write_text("length vsb vds vgs\n")
    with pytest.raises(TableError, match=rf"{path}: not a table \(not an npz archive\)") as caught:
        Table(path)
    assert "pickle" not in str(caught.value)


def test_archive_without_a_quantity_is_not_a_complete_table(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt.npz"
    with np.load(CASES / "sg13_lv_nmos_tt.npz") as data:
        np.savez(path, **{name: data[name] for name in data.files if name != "gm"})
    with pytest.raises(TableError, match=rf"{path}: not a complete table \(no array gm\)"):
        Table(path)


@pytest.mark.parametrize("under", ["file", "file/gmid"])
def test_out_on_or_under_a_file(tmp_path, capsys, monkeypatch, under):
    no_sweep(monkeypatch)
    (tmp_path / "file").write_text("kept\n")
    out = tmp_path / under
    assert main(["tables", "--corners", "tt", "--lengths", "2", "--vsb", "0", "--out", str(out)]) == 2
    assert f"{out}: can't be written" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["file"]
    assert (tmp_path / "file").read_text() == "kept\n"
