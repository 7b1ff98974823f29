from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    model: str
    pins: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: dict


def nmos(drain, gate, source, body="vss"):
    return Device("sg13_lv_nmos", (drain, gate, source, body))


def pmos(drain, gate, source, body="vdd"):
    return Device("sg13_lv_pmos", (drain, gate, source, body))


# first-stage output is da, the mirror output; db is the mirror diode
DDA = Cell(
    "dda",
    ("vpp", "vpn", "vnp", "vnn", "out", "ibias", "vdd", "vss"),
    {
        # input quad
        "m1": nmos("da", "vpp", "tp"),
        "m2": nmos("db", "vpn", "tp"),
        "m3": nmos("db", "vnp", "tn"),
        "m4": nmos("da", "vnn", "tn"),
        # tails
        "m5": nmos("tp", "ibias", "vss"),
        "m6": nmos("tn", "ibias", "vss"),
        # mirror load
        "m7": pmos("db", "db", "vdd"),
        "m8": pmos("da", "db", "vdd"),
        # second stage and cascoded sink
        "m9": pmos("out", "da", "vdd"),
        "m10": nmos("nc", "ibias", "vss"),
        "m12": nmos("out", "vcas", "nc"),
        # bias
        "m11": nmos("ibias", "ibias", "vss"),
        "m13": nmos("pb", "ibias", "vss"),
        "m14": pmos("pb", "pb", "vdd"),
        "m15": pmos("vcas", "pb", "vdd"),
        "m16": nmos("vcas", "vcas", "vss"),
        # compensation, top plate of the MIM on z
        "cc": Device("cap_cmim", ("z", "out")),
        "rz": Device("rppd", ("z", "da", "vss")),
    },
)

CELLS = {cell.name: cell for cell in (DDA,)}
