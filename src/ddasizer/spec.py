import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import KIT, sim

# figures that the sizer predicts, by the bench figure that a row names
SIZED = {
    "ac.gain_db": "gain_db",
    "ac.gbw_mhz": "gbw_mhz",
    "ac.pm_deg": "pm_deg",
    "op.idd_ua": "idd_ua",
    "offset.vos_mv": "vos_sigma_mv",
    "offset.vos_abs_mv": "vos_sys_mv",
    "cmrr.cmrr_p_db": "cmrr_p_db",
    "cmrr.cmrr_n_db": "cmrr_n_db",
    "cmrr.cmrr_c_db": "cmrr_c_db",
    "cmrr.cmrr_d_db": "cmrr_d_db",
}
# figures of benches and views that the sizer does not predict; only a stretch row may name them
PRINTED = {
    "tran.slew_rise_vus", "tran.slew_fall_vus", "range.cmir_low_v", "range.cmir_high_v", "range.swing_low_v",
    "range.swing_high_v", "inverter.dyn_range_mv", "inverter.gain_err_pct", "shifter.shift_err_mv",
    "rout.rout_ohm", "psrr.psrr_db", "noise.noise_nv", "dda.area_um2",
}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVE_CORNERS = {"typ", "bcs", "wcs"}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    samples: int
    statistic: str

    @property
    def sized(self):
        return SIZED.get(self.figure)


@dataclass(frozen=True)
class Spec:
    path: str
    corners: tuple
    rows: tuple

    def binding(self):
        return [row for row in self.rows if not row.stretch]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: can't be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    def fail(field, message):
        raise SpecError(f"{path}: {field}: {message}")

    if data.get("kind") != "analog":
        fail("kind", f"{data.get('kind')!r}, where the sizer reads an analog specification")
    if data.get("kit") != KIT:
        fail("kit", f"{data.get('kit')!r} is not a kit this tool sizes for (only {KIT})")
    corners = [corner(entry, index, fail) for index, entry in enumerate(table_list(data, "corner", fail))]
    if not corners:
        fail("corner", "no corner is named")
    names = [item.name for item in corners]
    if len(set(names)) != len(names):
        fail("corner", "a corner is named twice")
    rows = [row(entry, index, fail) for index, entry in enumerate(table_list(data, "spec", fail))]
    rows = [item for item in rows if item.low is not None or item.high is not None]
    if not [item for item in rows if not item.stretch]:
        fail("spec", "no binding row with a min or max")
    if len({item.name for item in rows}) != len(rows):
        fail("spec", "a row is named twice")
    return Spec(str(path), tuple(corners), tuple(rows))


def table_list(data, key, fail):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        fail(key, "must be a list of tables")
    return entries


def corner(entry, index, fail):
    field = f"corner[{index}]"
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        fail(f"{field}.name", f"{name!r} is not a name")
    if entry.get("process") not in PROCESSES:
        fail(f"{field}.process", f"{entry.get('process')!r} is not one of {' '.join(sorted(PROCESSES))}")
    for key in ("vdd", "temp"):
        if not number(entry.get(key)):
            fail(f"{field}.{key}", f"{entry.get(key)!r} is not a number")
    if not 0.5 <= entry["vdd"] <= 1.32:
        fail(f"{field}.vdd", f"{entry['vdd']:g} V is outside the core devices' 0.5 V to 1.32 V")
    for key in ("res", "cap"):
        if entry.get(key, "typ") not in PASSIVE_CORNERS:
            fail(f"{field}.{key}", f"{entry.get(key)!r} is not one of {' '.join(sorted(PASSIVE_CORNERS))}")
    return sim.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))


def row(entry, index, fail):
    name = entry.get("name")
    field = f"spec[{index}]" if not isinstance(name, str) else f"spec {name}"
    if not isinstance(name, str) or not name:
        fail(f"{field}.name", f"{name!r} is not a name")
    figure = entry.get("figure")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        fail(f"{field}.stretch", f"{stretch!r} is not true or false")
    if figure not in SIZED and figure not in PRINTED:
        fail(f"{field}.figure", f"{figure!r} is a figure that the sizer does not know")
    if figure not in SIZED and not stretch:
        fail(f"{field}.figure", f"{figure} is not predicted by the sizer, so it can only be a stretch row")
    bounds = []
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and not number(value):
            fail(f"{field}.{key}", f"{value!r} is not a number")
        bounds.append(None if value is None else float(value))
    if None not in bounds and bounds[0] > bounds[1]:
        fail(field, "min is above max")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        fail(f"{field}.samples", f"{samples!r} is not a count")
    statistic = entry.get("statistic", "each")
    if statistic not in ("each", "sigma"):
        fail(f"{field}.statistic", f"{statistic!r} is not a statistic the sizer holds")
    if figure == "offset.vos_mv" and (statistic != "sigma" or not samples):
        fail(f"{field}.statistic", "the offset is held as a sigma over mismatch samples")
    return Row(name, figure, bounds[0], bounds[1], str(entry.get("unit", "")), stretch, samples, statistic)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_farads(text):
    """The --load option: a positive capacitance such as 0.5p."""
    if text is None:
        raise SpecError("--load: missing; give the load capacitance, for example --load 0.5p")
    try:
        farads = sim.value(text)
    except sim.SimulationError:
        raise SpecError(f"--load: {text!r} is not a capacitance") from None
    if not (math.isfinite(farads) and farads > 0):
        raise SpecError(f"--load: {text!r} is not a positive capacitance")
    if not 1e-15 <= farads <= 1e-9:
        raise SpecError(f"--load: {text!r} is outside 1 fF to 1 nF")
    return farads
