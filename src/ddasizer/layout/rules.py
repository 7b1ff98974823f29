import json
import os
from pathlib import Path

from .errors import KitError

# the kit's rules that the generator draws to, by their names in the SG13G2 Layout Rules
# (techparams write Cnt.a as Cnt_a); lengths in um, areas in um2
KIT_RULES = {
    "POLY_ENDCAP": "Gat_c",
    "PSD_ENCLOSURE": "pSD_c",
    "CONT": "Cnt_a",
    "CONT_ARRAY_SPACE": "Cnt_b1",
    "CONT_ACTIV_ENCLOSURE": "Cnt_c",
    "CONT_TO_GATE": "Cnt_f",
    "M1_ENDCAP": "M1_c1",
    "METAL_WIDTH": "Mn_a",
    "METAL_SPACE": "Mn_b",
    "METAL_MIN_AREA": "Mn_d",
    "VIA": "V1_a",
    "VIA_SPACE": "V1_b",
    "VIA_ENDCAP": "V1_c1",
    "TOPVIA": "TV1_a",
    "TOPVIA_M5_ENCLOSURE": "TV1_c",
}
# Metal2 to Metal5 and Via2 to Via4 use the Metaln and Vian rules, which must not be looser than the ones above
SAME_OR_LOWER = {"Mn_a": "M1_a", "Mn_b": "M1_b", "Mn_d": "M1_d", "Vn_a": "V1_a", "Vn_b": "V1_b", "Vn_c1": "V1_c1"}

GRID = 5
# pSD around a tap, with margin over pSD.c1 (30 nm)
PSD_TAP_ENCLOSURE = 100

# pitches of the primitives, each with some margin over the rules
WIRE_SPACE = 300
BAR = 300
BAR_PITCH = 600
BAR_FIRST = 400

_loaded = {}


def techparams():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's layout rules can't be read")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise KitError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit ({path}: no such file), so its layout rules can't be read") from None
    except (ValueError, KeyError) as error:
        raise KitError(f"{path}: not the kit's techparams ({error})") from None


def load():
    params = techparams()

    def nm(name, power=1):
        if name not in params:
            raise KitError(f"the kit's techparams have no rule {name}")
        return int(round(float(params[name]) * 1000 ** power))

    for upper, lower in SAME_OR_LOWER.items():
        if nm(upper) < nm(lower):
            raise KitError(f"the kit's {upper} ({params[upper]}) is below its {lower} ({params[lower]}), which the generator assumes it is not")
    if nm("V1_a") != nm("Vn_a"):
        raise KitError("the kit's Via1 and Vian sizes differ, where the generator draws one via size")

    values = {name: nm(rule, 2 if name == "METAL_MIN_AREA" else 1) for name, rule in KIT_RULES.items()}
    values["VIA_SPACE"] = max(values["VIA_SPACE"], nm("Vn_b"))
    values["VIA_ENDCAP"] = max(values["VIA_ENDCAP"], nm("Vn_c1"))

    # 20 nm over the array space, so that a long run of contacts needs no count
    values["CONT_SPACE"] = values["CONT_ARRAY_SPACE"] + 20
    values["STRIP"] = 2 * values["CONT_TO_GATE"] + values["CONT"]
    values["STRIP_METAL"] = values["VIA"] + 2 * 15
    values["WIRE"] = values["METAL_WIDTH"]
    values["TAP"] = values["CONT"] + 2 * 90
    return values


def __getattr__(name):
    # read on first use, so that the package imports without the kit
    if not _loaded:
        _loaded.update(load())
    try:
        return _loaded[name]
    except KeyError:
        raise AttributeError(f"no layout rule {name}") from None
