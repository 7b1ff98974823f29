import pytest

from ddasizer.record import RecordError, load

DESIGN = "designs/dda.json"


def test_design_loads():
    assert load(DESIGN)["cell"] == "dda"


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such sizing record"):
        load(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "dda.json"
    path.write_text('{"cell": "dda", "devices": {')
    with pytest.raises(RecordError, match=r"dda\.json: not valid JSON"):
        load(path)


def test_missing_field(record_file, record):
    del record["devices"]["m7"]["l_um"]
    with pytest.raises(RecordError, match=r"devices\.m7\.l_um: missing"):
        load(record_file(record))


def test_missing_device(record_file, record):
    del record["devices"]["m12"]
    with pytest.raises(RecordError, match=r"devices\.m12: missing"):
        load(record_file(record))


def test_negative_width(record_file, record):
    record["devices"]["m3"]["w_um"] = -48.0
    with pytest.raises(RecordError, match=r"devices\.m3\.w_um: -48\.0 is not a positive number"):
        load(record_file(record))


def test_zero_bias(record_file, record):
    record["bias"]["ibias_ua"] = 0
    with pytest.raises(RecordError, match=r"bias\.ibias_ua"):
        load(record_file(record))


def test_fractional_fingers(record_file, record):
    record["devices"]["m9"]["ng"] = 2.5
    with pytest.raises(RecordError, match=r"devices\.m9\.ng: must be a whole number"):
        load(record_file(record))


def test_unknown_device(record_file, record):
    record["devices"]["m99"] = dict(record["devices"]["m1"])
    with pytest.raises(RecordError, match=r"devices\.m99: unknown device"):
        load(record_file(record))


def test_wrong_model(record_file, record):
    record["devices"]["m7"]["model"] = "sg13_lv_nmos"
    with pytest.raises(RecordError, match=r"devices\.m7\.model"):
        load(record_file(record))


def test_wrong_kit(record_file, record):
    record["kit"] = "nokit"
    with pytest.raises(RecordError, match=r"kit: 'nokit' is not a kit"):
        load(record_file(record))
