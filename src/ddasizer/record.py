import json
import math
from pathlib import Path

from . import KIT
from .topology import CELLS

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE = {"cap_cmim", "rppd"}


class RecordError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such sizing record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not valid JSON ({error})") from None
    check(record, path)
    return record


def check(record, path):
    def fail(field, message):
        raise RecordError(f"{path}: {field}: {message}")

    if not isinstance(record, dict):
        fail("(top)", "the record must be a JSON object")
    for field in ("cell", "kit", "bias", "devices"):
        if field not in record:
            fail(field, "missing")
    if record["kit"] != KIT:
        fail("kit", f"{record['kit']!r} is not a kit this tool sizes for (only {KIT})")
    cell = record["cell"]
    if cell not in CELLS:
        fail("cell", f"unknown cell {cell!r}")
    bias = record["bias"]
    if not isinstance(bias, dict) or "ibias_ua" not in bias:
        fail("bias.ibias_ua", "missing")
    positive(bias["ibias_ua"], "bias.ibias_ua", fail)

    devices = record["devices"]
    if not isinstance(devices, dict):
        fail("devices", "must be an object of devices by name")
    wanted = CELLS[cell].devices
    for name in devices:
        if name not in wanted:
            fail(f"devices.{name}", f"unknown device of cell {cell}")
    for name, kind in wanted.items():
        if name not in devices:
            fail(f"devices.{name}", "missing")
        device = devices[name]
        if not isinstance(device, dict):
            fail(f"devices.{name}", "must be an object")
        model = device.get("model")
        if model != kind.model:
            fail(f"devices.{name}.model", f"{model!r}, where the cell needs {kind.model}")
        fields = ("w_um", "l_um", "ng") if model in MOS else ("w_um", "l_um")
        for field in fields:
            if field not in device:
                fail(f"devices.{name}.{field}", "missing")
            positive(device[field], f"devices.{name}.{field}", fail)
        if model in MOS and not isinstance(device["ng"], int):
            fail(f"devices.{name}.ng", "must be a whole number")


def positive(value, field, fail):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        fail(field, f"{value!r} is not a positive number")
