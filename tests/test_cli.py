import stat
import tempfile
from pathlib import Path

import pytest

from ddasizer.cli import main


def test_bad_record_exits_2_and_writes_nothing(tmp_path, capsys, record, record_file):
    record["devices"]["m5"]["w_um"] = -1
    path = record_file(record)
    out = tmp_path / "dda.spice"
    assert main(["netlist", "dda", "--record", str(path), "--out", str(out)]) == 2
    assert "devices.m5.w_um" in capsys.readouterr().err
    assert not out.exists()


def test_layout_refuses_bad_record(tmp_path, capsys):
    out = tmp_path / "dda.gds"
    assert main(["layout", "dda", "--record", str(tmp_path / "absent.json"), "--out", str(out)]) == 2
    assert "no such sizing record" in capsys.readouterr().err
    assert not out.exists()


def test_nokit_refused(tmp_path, capsys, record, record_file):
    record["kit"] = "nokit"
    path = record_file(record)
    out = tmp_path / "dda.spice"
    assert main(["netlist", "dda", "--record", str(path), "--out", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_netlist_written(tmp_path):
    out = tmp_path / "dda.spice"
    assert main(["netlist", "dda", "--out", str(out)]) == 0
    assert out.read_text() == open("cells/dda.spice").read()


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("device, sizes", [("m1", {"l_um": 0.01}), ("m1", {"w_um": 0.4}), ("cc", {"w_um": 0.1})])
def test_size_below_the_kit_refused(tmp_path, capsys, record, record_file, command, device, sizes):
    record["devices"][device].update(sizes)
    path = record_file(record)
    out = tmp_path / "out"
    assert main([command, "dda", "--record", str(path), "--out", str(out)]) == 2
    assert f"{path}: devices.{device}" in capsys.readouterr().err
    assert not out.exists()


def test_size_beyond_a_cell_refused_before_drawing(tmp_path, capsys, record, record_file, monkeypatch):
    from ddasizer.layout import dda

    def drawn(record):
        raise AssertionError("the layout was drawn")

    monkeypatch.setattr(dda, "build", drawn)
    record["devices"]["m10"]["w_um"] = 1e7
    path = record_file(record)
    assert main(["layout", "dda", "--record", str(path), "--out", str(tmp_path / "dda.gds")]) == 2
    assert f"{path}: devices.m10.w_um" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_out_that_is_a_folder(tmp_path, capsys, command):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "kept.spice").write_text("kept\n")
    assert main([command, "dda", "--out", str(folder)]) == 2
    assert f"{folder}: is a folder" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["cells", "kept.spice"]


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_out_under_a_file(tmp_path, capsys, command):
    (tmp_path / "file").write_text("kept\n")
    out = tmp_path / "file" / "dda.out"
    assert main([command, "dda", "--out", str(out)]) == 2
    assert str(out) in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["file"]
    assert (tmp_path / "file").read_text() == "kept\n"


def refusing(monkeypatch, folder):
    """Writes into folder fail as they do in a folder without write permission (root writes past the mode)."""
    make = tempfile.mkstemp

    def mkstemp(*args, **kwargs):
        if Path(kwargs.get("dir", "")) == folder:
            raise PermissionError(13, "Permission denied", str(folder))
        return make(*args, **kwargs)

    monkeypatch.setattr(tempfile, "mkstemp", mkstemp)


@pytest.mark.parametrize("command, name", [("netlist", "dda.spice"), ("layout", "dda.gds")])
def test_unwritable_folder_keeps_the_old_output(tmp_path, capsys, monkeypatch, command, name):
    out = tmp_path / "out" / name
    out.parent.mkdir()
    out.write_text("old\n")
    refusing(monkeypatch, out.parent)
    assert main([command, "dda", "--out", str(out)]) == 2
    assert f"{out}: can't be written (Permission denied)" in capsys.readouterr().err
    assert out.read_text() == "old\n"
    assert sorted(path.name for path in out.parent.iterdir()) == [name]


def test_unwritable_check_folder_stops_before_any_run(tmp_path, capsys, monkeypatch):
    from ddasizer import check

    def ran(*args, **kwargs):
        raise AssertionError("the check ran")

    monkeypatch.setattr(check, "run", ran)
    out = tmp_path / "check" / "dda.json"
    out.parent.mkdir()
    out.write_text("old\n")
    refusing(monkeypatch, out.parent)
    assert main(["check", "dda", "--out", str(out)]) == 2
    assert f"{out}: can't be written (Permission denied)" in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_check_out_that_is_a_folder_stops_before_any_run(tmp_path, capsys, monkeypatch):
    from ddasizer import check

    def ran(*args, **kwargs):
        raise AssertionError("the check ran")

    monkeypatch.setattr(check, "run", ran)
    out = tmp_path / "dda.json"
    out.mkdir()
    assert main(["check", "dda", "--out", str(out)]) == 2
    assert f"{out}: is a folder" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_unwritable_tables_folder_stops_before_any_sweep(tmp_path, capsys, monkeypatch):
    from ddasizer import tables

    def swept(*args, **kwargs):
        raise AssertionError("a sweep ran")

    monkeypatch.setattr(tables, "run_job", swept)
    refusing(monkeypatch, tmp_path)
    assert main(["tables", "--corners", "tt", "--lengths", "2", "--vsb", "0", "--out", str(tmp_path)]) == 2
    assert f"{tmp_path}: can't be written (Permission denied)" in capsys.readouterr().err


def test_written_files_are_readable_by_all(tmp_path):
    from ddasizer import check

    netlist = tmp_path / "dda.spice"
    assert main(["netlist", "dda", "--out", str(netlist)]) == 0
    check.save([], tmp_path / "dda.json")
    assert stat.S_IMODE(netlist.stat().st_mode) == 0o644
    assert stat.S_IMODE((tmp_path / "dda.json").stat().st_mode) == 0o644


@pytest.mark.parametrize("root", [None, "nokit"])
def test_layout_without_the_kit_names_pdk_root(tmp_path, capsys, monkeypatch, root):
    from ddasizer.layout import kit

    monkeypatch.setattr(kit, "_library", None)
    if root is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    out = tmp_path / "dda.gds"
    assert main(["layout", "dda", "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "PDK_ROOT" in error
    assert "designs/dda.json" not in error
    if root:
        assert str(tmp_path / root) in error
    assert not out.exists()


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_size_without_a_worker_refused(tmp_path, capsys, monkeypatch, workers):
    from ddasizer import size

    def sized(*args, **kwargs):
        raise AssertionError("the sizing ran")

    monkeypatch.setattr(size, "run", sized)
    out = tmp_path / "size" / "dda.json"
    code = main(["size", "dda", "--load", "0.5p", "--workers", workers, "--out", str(out), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert f"--workers: {workers} is not a count of processes" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
