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
