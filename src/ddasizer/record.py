import json
import math
from pathlib import Path

from . import KIT
from .topology import CELLS

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE = {"cap_cmim", "rppd"}
# the kit's range of each size: L, the width of one finger and the gate count from the kit's PCell
# parameters (nmos_minL to nmos_maxNG), the MIM from the SG13G2 Layout Rules, MIM.a, MIM.f and MIM.g
LIMITS = {
    "sg13_lv_nmos": {"l_um": (0.13, 10.0), "w_um": (0.15, 10.0), "ng": (1, 100)},
    "sg13_lv_pmos": {"l_um": (0.13, 10.0), "w_um": (0.15, 10.0), "ng": (1, 100)},
    "cap_cmim": {"w_um": (1.14, 1000.0), "l_um": (1.14, 1000.0), "area_um2": (1.3, 5625.0)},
    "rppd": {"w_um": (0.5, 1000.0), "l_um": (0.5, 1000.0)},
}
UNITS = {"ng": "", "area_um2": " um2"}
RULES = {("cap_cmim", "w_um", 0): "MIM.a", ("cap_cmim", "l_um", 0): "MIM.a", ("cap_cmim", "area_um2", 0): "MIM.f", ("cap_cmim", "area_um2", 1): "MIM.g"}


class RecordError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such sizing record")
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: can't be read ({error.strerror})") from None
    try:
        record = json.loads(text)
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
    for field in ("cell", "kit"):
        if not isinstance(record[field], str):
            fail(field, f"{record[field]!r} is not a name")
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
        within_kit(name, device, fail)


def within_kit(name, device, fail):
    model = device["model"]
    limits = LIMITS[model]

    def held(value, key, field, shown):
        low, high = limits[key]
        side = 0 if value < low else 1 if value > high else None
        if side is not None:
            rule = RULES.get((model, key, side))
            verb = "are" if key == "ng" else "is"
            fail(field, f"{shown} {verb} {('below', 'above')[side]} the kit's {(low, high)[side]:g}{UNITS.get(key, ' um')}" + (f" ({rule})" if rule else ""))

    held(device["l_um"], "l_um", f"devices.{name}.l_um", f"{device['l_um']:g} um")
    if model in MOS:
        finger = device["w_um"] / device["ng"]
        held(finger, "w_um", f"devices.{name}.w_um", f"{finger:g} um a finger")
        held(device["ng"], "ng", f"devices.{name}.ng", f"{device['ng']} gates")
    else:
        held(device["w_um"], "w_um", f"devices.{name}.w_um", f"{device['w_um']:g} um")
    if "area_um2" in limits:
        area = device["w_um"] * device["l_um"]
        held(area, "area_um2", f"devices.{name}", f"{area:g} um2")


def positive(value, field, fail):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        fail(field, f"{value!r} is not a positive number")


def dumps(record):
    """The record as JSON with one device to a line, the rest indented."""
    head = {key: value for key, value in record.items() if key not in ("devices", "sizing")}
    lines = ["{"]
    for key, value in head.items():
        lines.append(f"  {json.dumps(key)}: {json.dumps(value)},")
    lines.append('  "devices": {')
    names = list(record["devices"])
    for name in names:
        comma = "," if name != names[-1] else ""
        lines.append(f"    {json.dumps(name)}: {json.dumps(record['devices'][name])}{comma}")
    lines.append("  }" + ("," if "sizing" in record else ""))
    if "sizing" in record:
        body = json.dumps(record["sizing"], indent=1, sort_keys=True).replace("\n", "\n  ")
        lines.append(f'  "sizing": {body}')
    lines.append("}")
    return "\n".join(lines) + "\n"
