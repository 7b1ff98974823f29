import json

import pytest

from ddasizer.record import RecordError, load

DESIGN = "designs/dda.json"


def written(tmp_path, record):
    path = tmp_path / "dda.json"
    path.write_text(json.dumps(record))
    return path


@pytest.fixture
def record():
    with open(DESIGN) as stream:
        return json.load(stream)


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


def test_missing_field(tmp_path, record):
    del record["devices"]["m7"]["l_um"]
    with pytest.raises(RecordError, match=r"devices\.m7\.l_um: missing"):
        load(written(tmp_path, record))


def test_missing_device(tmp_path, record):
    del record["devices"]["m12"]
    with pytest.raises(RecordError, match=r"devices\.m12: missing"):
        load(written(tmp_path, record))


def test_negative_width(tmp_path, record):
    record["devices"]["m3"]["w_um"] = -48.0
    with pytest.raises(RecordError, match=r"devices\.m3\.w_um: -48\.0 is not a positive number"):
        load(written(tmp_path, record))


def test_zero_bias(tmp_path, record):
    record["bias"]["ibias_ua"] = 0
    with pytest.raises(RecordError, match=r"bias\.ibias_ua"):
        load(written(tmp_path, record))


def test_fractional_fingers(tmp_path, record):
    record["devices"]["m9"]["ng"] = 2.5
    with pytest.raises(RecordError, match=r"devices\.m9\.ng: must be a whole number"):
        load(written(tmp_path, record))


def test_unknown_device(tmp_path, record):
    record["devices"]["m99"] = dict(record["devices"]["m1"])
    with pytest.raises(RecordError, match=r"devices\.m99: unknown device"):
        load(written(tmp_path, record))


def test_wrong_model(tmp_path, record):
    record["devices"]["m7"]["model"] = "sg13_lv_nmos"
    with pytest.raises(RecordError, match=r"devices\.m7\.model"):
        load(written(tmp_path, record))


def test_wrong_kit(tmp_path, record):
    record["kit"] = "nokit"
    with pytest.raises(RecordError, match=r"kit: 'nokit' is not a kit"):
        load(written(tmp_path, record))
