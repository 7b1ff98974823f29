from dataclasses import dataclass, field

import numpy as np

from .slices import Slice
from .tables import OutsideGrid
from .topology import CELLS

CELL = CELLS["dda"]
SMALL_SIGNAL = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cdg")
# devices that the bias network holds in saturation by their own gate and drain
DIODES = ("m7", "m11", "m14", "m16")
SATURATED = tuple(name for name, device in CELL.devices.items() if device.model.startswith("sg13_lv_") and name not in DIODES)
# headroom rule: VDS of every saturated device at least vdsat + 50 mV
HEADROOM_V = 0.05


class NoOperatingPoint(Exception):
    pass


@dataclass
class Point:
    """DC operating point of the DDA in the follower closed through vnp, as the op and offset benches hold it."""

    voltages: dict
    currents: dict
    terminals: dict = field(default_factory=dict)
    vdsat: dict = field(default_factory=dict)

    @property
    def offset(self):
        return self.voltages["out"] - self.voltages["vpp"]

    def headroom(self):
        """VDS over vdsat of every device that must stay saturated, in volts."""
        return {name: vds - self.vdsat[name] for name, (_, vds, _) in self.terminals.items() if name in SATURATED}


def slices(record, tables, cache=None):
    """One slice per transistor of the record, at its own gate length; cache keeps them by table and length."""
    cache = {} if cache is None else cache
    found = {}
    for name, device in CELL.devices.items():
        if device.model.startswith("sg13_lv_"):
            table, length = tables[device.model], record["devices"][name]["l_um"]
            key = (str(table.path), length)
            if key not in cache:
                cache[key] = Slice(table, length)
            found[name] = cache[key]
    return found


def solve(record, tables, vdd, cut=None, vcm=None):
    """Node voltages and device currents of the follower at one corner, from the tables alone."""
    cut = cut or slices(record, tables)
    width = {name: record["devices"][name]["w_um"] for name in cut}
    vcm = vdd / 2 if vcm is None else vcm
    ibias = record["bias"]["ibias_ua"] * 1e-6

    def current(name, vgs, vds, vsb=0.0):
        return cut[name].look("id", vgs, vds, vsb) * width[name]

    def gate(name, amps, vds, vsb=0.0):
        return cut[name].gate(amps / width[name], vds, vsb)

    def diode(name, amps):
        return cut[name].diode(amps / width[name])

    try:
        vb = diode("m11", ibias)

        # cascode bias: m13 into the m14 diode, m15 into the m16 diode
        pb = settle(lambda pb: vdd - diode("m14", current("m13", vb, pb)), vdd - 0.5)
        i13 = current("m13", vb, pb)
        vcas = settle(lambda vcas: diode("m16", current("m15", vdd - pb, vdd - vcas)), 0.5)
        i15 = current("m15", vdd - pb, vdd - vcas)

        # sink and its cascode, with out held at the input common mode by the loop
        out = vcm
        nc = settle(lambda nc: max(vcas - gate("m12", current("m10", vb, nc), out - nc, nc), 0.0), 0.1)
        i10 = current("m10", vb, nc)
        vsg9 = gate("m9", i10, vdd - out)
        da = vdd - vsg9

        # tails and mirror diode, both pairs balanced
        def balanced(tail):
            itail = current("m5", vb, tail)
            db = vdd - diode("m7", itail)
            return vcm - gate("m1", itail / 2, db - tail, tail)

        tail = settle(balanced, vcm - 0.4)
        itail = current("m5", vb, tail)
        db = vdd - diode("m7", itail)
        residual_point = np.array([tail, tail, db, 0.0])

        # the inputs share the mirror's imbalance: the loop moves vnp until da takes what m8 gives
        def residual(x):
            tp, tn, diode_node, offset = x
            i1 = current("m1", vcm - tp, da - tp, tp)
            i2 = current("m2", vcm - tp, diode_node - tp, tp)
            i3 = current("m3", vcm + offset - tn, diode_node - tn, tn)
            i4 = current("m4", vcm - tn, da - tn, tn)
            vsg7 = vdd - diode_node
            scale = itail
            return np.array(
                [
                    (i1 + i2 - current("m5", vb, tp)) / scale,
                    (i3 + i4 - current("m6", vb, tn)) / scale,
                    (i2 + i3 - current("m7", vsg7, vsg7)) / scale,
                    (i1 + i4 - current("m8", vsg7, vdd - da)) / scale,
                ]
            )

        x = newton(residual, residual_point)
    except OutsideGrid as error:
        raise NoOperatingPoint(str(error)) from None
    tp, tn, db, offset = x
    vsg7 = vdd - db
    voltages = {
        "vdd": vdd, "vss": 0.0, "vpp": vcm, "vpn": vcm, "vnn": vcm, "vnp": vcm + offset, "out": vcm + offset,
        "tp": tp, "tn": tn, "da": da, "db": db, "ibias": vb, "nc": nc, "vcas": vcas, "pb": pb, "z": da,
    }
    currents = {
        "m1": current("m1", vcm - tp, da - tp, tp), "m2": current("m2", vcm - tp, db - tp, tp),
        "m3": current("m3", vcm + offset - tn, db - tn, tn), "m4": current("m4", vcm - tn, da - tn, tn),
        "m5": current("m5", vb, tp), "m6": current("m6", vb, tn), "m7": current("m7", vsg7, vsg7),
        "m8": current("m8", vsg7, vdd - da), "m9": i10, "m10": i10, "m12": i10, "m11": ibias,
        "m13": i13, "m14": i13, "m15": i15, "m16": i15,
    }
    point = Point(voltages, currents)
    for name in cut:
        point.terminals[name] = terminals(name, voltages)
        point.vdsat[name] = cut[name].look("vdsat", *point.terminals[name])
    return point


def terminals(name, voltages, cell=CELL):
    """VGS, VDS and VSB of a device, taken positive for both polarities."""
    device = cell.devices[name]
    drain, gate, source, body = (voltages[pin] for pin in device.pins)
    if device.model.endswith("pmos"):
        return source - gate, source - drain, body - source
    return gate - source, drain - source, source - body


def settle(step, start, steps=60, tolerance=1e-7):
    """Fixed point of one node voltage, halfway damped."""
    value = start
    for _ in range(steps):
        moved = step(value)
        if abs(moved - value) < tolerance:
            return moved
        value = (value + moved) / 2
    raise NoOperatingPoint("a bias node found no fixed point")


def newton(residual, start, steps=30, tolerance=1e-9):
    x = np.array(start, float)
    for _ in range(steps):
        value = residual(x)
        if np.max(np.abs(value)) < tolerance:
            return x
        jacobian = np.empty((len(x), len(x)))
        for column in range(len(x)):
            nudged = x.copy()
            nudged[column] += 1e-6
            jacobian[:, column] = (residual(nudged) - value) / 1e-6
        try:
            x = x - np.linalg.solve(jacobian, value)
        except np.linalg.LinAlgError:
            break
    if np.max(np.abs(residual(x))) > 1e-6:
        raise NoOperatingPoint("the first stage found no balance of its currents")
    return x


def small_signal(record, cut, point):
    """gm, gmb, gds and the capacitances of every transistor at its operating point, in SI units."""
    return {name: cut[name].small_signal(record["devices"][name]["w_um"], *point.terminals[name], SMALL_SIGNAL) for name in cut}
