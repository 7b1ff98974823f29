import json
import os
import re
from pathlib import Path

import pytest

from ddasizer.record import LIMITS, RecordError, dumps, load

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


@pytest.mark.parametrize("field", ["cell", "kit"])
def test_name_that_is_not_a_string(record_file, record, field):
    record[field] = [record[field]]
    with pytest.raises(RecordError, match=rf"dda\.json: {field}: \[.*\] is not a name"):
        load(record_file(record))


def test_unreadable_record(record_file, record, monkeypatch):
    path = record_file(record)
    path.chmod(0)
    if os.access(path, os.R_OK):
        # root reads past the mode, so the refusal that any other user gets is raised here
        read_text = Path.read_text

        def refuse(self, *args, **kwargs):
            if self == path:
                raise PermissionError(13, "Permission denied", str(self))
            return read_text(self, *args, **kwargs)

        monkeypatch.setattr(Path, "read_text", refuse)
    with pytest.raises(RecordError, match=rf"{re.escape(str(path))}: can't be read \(Permission denied\)"):
        load(path)


def test_record_that_is_a_folder(tmp_path):
    with pytest.raises(RecordError, match="no such sizing record"):
        load(tmp_path)


# each size just inside and just past the kit's limit for its device
@pytest.mark.parametrize(
    "device, sizes, message",
    [
        ("m1", {"l_um": 0.13}, None),
        ("m1", {"l_um": 0.129}, r"devices\.m1\.l_um: 0\.129 um is below the kit's 0\.13"),
        ("m1", {"l_um": 10.0}, None),
        ("m1", {"l_um": 10.01}, r"devices\.m1\.l_um: 10\.01 um is above the kit's 10"),
        ("m1", {"w_um": 1.2}, None),
        ("m1", {"w_um": 1.19}, r"devices\.m1\.w_um: 0\.14875 um a finger is below the kit's 0\.15"),
        ("m1", {"w_um": 80.0}, None),
        ("m1", {"w_um": 80.08}, r"devices\.m1\.w_um: 10\.01 um a finger is above the kit's 10"),
        ("m9", {"ng": 100}, None),
        ("m9", {"ng": 101}, r"devices\.m9\.ng: 101 gates are above the kit's 100"),
        ("cc", {"w_um": 1.14, "l_um": 1.15}, None),
        ("cc", {"w_um": 1.13, "l_um": 2.0}, r"devices\.cc\.w_um: 1\.13 um is below the kit's 1\.14 um \(MIM\.a\)"),
        ("cc", {"w_um": 1.14, "l_um": 1.14}, r"devices\.cc: 1\.2996 um2 is below the kit's 1\.3 um2 \(MIM\.f\)"),
        ("cc", {"w_um": 75.0, "l_um": 75.0}, None),
        ("cc", {"w_um": 75.0, "l_um": 75.01}, r"devices\.cc: 5625\.75 um2 is above the kit's 5625 um2 \(MIM\.g\)"),
        ("rz", {"w_um": 0.5, "l_um": 0.5}, None),
        ("rz", {"w_um": 0.49}, r"devices\.rz\.w_um: 0\.49 um is below the kit's 0\.5"),
        ("rz", {"l_um": 0.49}, r"devices\.rz\.l_um: 0\.49 um is below the kit's 0\.5"),
        ("rz", {"l_um": 1000.0}, None),
        ("rz", {"l_um": 1000.1}, r"devices\.rz\.l_um: 1000\.1 um is above the kit's 1000"),
    ],
)
def test_kit_limits(record_file, record, device, sizes, message):
    record["devices"][device].update(sizes)
    path = record_file(record)
    if message is None:
        assert load(path)["devices"][device]["model"] == record["devices"][device]["model"]
    else:
        with pytest.raises(RecordError, match=message):
            load(path)


def test_limits_are_the_kits(record):
    # the table in record.py against the kit's own PCell parameters
    import json as parse

    parameters = parse.loads((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())["techParams"]

    def micron(text):
        scale = {"n": 1e-3, "u": 1.0, "m": 1e3}
        return float(text[:-1]) * scale[text[-1]]

    for prefix, model in (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")):
        limit = LIMITS[model]
        assert (limit["l_um"], limit["w_um"], limit["ng"]) == (
            (micron(parameters[f"{prefix}_minL"]), micron(parameters[f"{prefix}_maxL"])),
            (micron(parameters[f"{prefix}_minW"]), micron(parameters[f"{prefix}_maxW"])),
            (1, int(parameters[f"{prefix}_maxNG"])),
        )
    assert LIMITS["rppd"]["w_um"] == (micron(parameters["rppd_minW"]), micron(parameters["rppd_maxW"]))
    assert LIMITS["rppd"]["l_um"] == (micron(parameters["rppd_minL"]), micron(parameters["rppd_maxL"]))
    assert LIMITS["cap_cmim"]["w_um"][0] == micron(parameters["cmim_minLW"]) == parameters["Mim_a"]
    assert LIMITS["cap_cmim"]["area_um2"] == (parameters["Mim_f"], parameters["Mim_g"])


def test_design_is_written_as_it_reads():
    text = Path(DESIGN).read_text()
    assert dumps(json.loads(text)) == text


def test_sizing_block_round_trips(record, tmp_path):
    record["sizing"] = {"margin_db": [1.5, -0.25], "knobs": {"l_m1": 2.0, "gm_id_m1": 12.5}, "spec": "signoff/dda.limits.toml"}
    text = dumps(record)
    assert json.loads(text) == record
    assert text.count('"model"') == len(record["devices"]) == len([line for line in text.splitlines() if '"model"' in line])

    path = tmp_path / "dda.json"
    path.write_text(text)
    assert load(path)["sizing"] == record["sizing"]
