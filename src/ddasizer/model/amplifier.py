import math
from dataclasses import dataclass


@dataclass
class Stage:
    """Small-signal elements of the DDA at one operating point, in SI units."""

    gm1: float
    g1: float
    gm7: float
    gdb: float
    gm9: float
    g2: float


def dc_gain(stage):
    return (stage.gm1 / 2) * (1 + stage.gm7 / stage.gdb) / stage.g1 * stage.gm9 / stage.g2


def cmrr_systematic(mode, a1, gm7, r_tail, eta, imbalance=0.0):
    """Systematic CMRR of one mode, as a ratio.

    A common step on both ports moves both tail currents by 1/(R_tail (1 + eta))
    per volt, and the mirror moves the first-stage node by that current over gm7,
    so CMRR_c = A1 gm7 R_tail (1 + eta) with the two first-stage nodes balanced.
    Where da sits below db, the inputs on da have the larger gds and draw less of
    the tail step than those on db, which moves da the other way. imbalance is
    that difference over the differential current, 2 (gds_da - gds_db) / gm1,
    and (gds + gmb - eta gm) takes the place of gds where gm and gmb differ too.
    A step on one port moves one tail and one input on each node, which gives
    6 dB more, and opposite steps on the two ports cancel to this order.
    """
    common = (1 / (a1 * gm7 * r_tail) - imbalance) / (1 + eta)
    cmrr_c = 1 / abs(common) if common else math.inf
    ratios = {"c": cmrr_c, "p": 2 * cmrr_c, "n": 2 * cmrr_c, "d": math.inf}
    if mode not in ratios:
        raise ValueError(f"unknown CMRR mode {mode!r}")
    return ratios[mode]


def offset_sigma(pairs, mirror, input_gm_id, mirror_gm_id):
    """Input-referred offset sigma (V) from Pelgrom's law: sigma(dVT) = A / sqrt(W L).

    pairs and mirror are (A in V um, W in um, L in um). Each mirror device carries
    two input currents, so its term is scaled by gm7/gm1 = 2 (gm/ID)7 / (gm/ID)1.
    """
    a_in, w_in, l_in = pairs
    a_m, w_m, l_m = mirror
    one_input = a_in / math.sqrt(w_in * l_in)
    one_mirror = a_m / math.sqrt(w_m * l_m) * 2 * mirror_gm_id / input_gm_id
    return math.sqrt(4 * one_input ** 2 + 2 * one_mirror ** 2)


def second_pole(gm9, c1, c2, cc):
    """Non-dominant pole of the compensated two-stage amplifier (rad/s), Rz aside."""
    return gm9 * cc / (c1 * c2 + cc * (c1 + c2))
