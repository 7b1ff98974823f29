import math


def pair_current(dv, ic, beta):
    """Output current difference of a differential pair, eq. 2-3a."""
    edge = linear_range(ic, beta)
    if abs(dv) >= edge:
        return math.copysign(ic, dv)
    return math.copysign(math.sqrt(beta * ic), dv) * abs(dv) * math.sqrt(1 - beta * dv * dv / (4 * ic))


def pair_gm(dv, ic, beta):
    """Transconductance of a differential pair, eq. 2-4; zero outside the linear range."""
    if abs(dv) >= linear_range(ic, beta):
        return 0.0
    return math.sqrt(beta * ic) * math.sqrt(1 - beta * dv * dv / (4 * ic))


def linear_range(ic, beta):
    """Input range of a pair before one side takes the whole current, eq. 2-3."""
    return math.sqrt(2 * ic / beta)


def saturation_current(beta, vgs, vt):
    """Square law in saturation, eq. 2-5."""
    overdrive = max(vgs - vt, 0.0)
    return beta / 2 * overdrive * overdrive


def triode_current(beta, vgs, vt, vds, lam=0.0):
    """Square law in triode, eq. 3-8."""
    return beta * (vgs - vt - vds / 2) * vds * (1 + lam * vds)


def grounded_resistance(beta, vg, vt):
    """Grounded MOSFET-C resistor, eq. 3-10 (from eq. 3-9)."""
    overdrive = vg - vt
    if overdrive <= 0:
        raise ValueError(f"VG - VT = {overdrive:g} V leaves the resistor off")
    return 1 / (2 * beta * overdrive)


def error_function(s, w0, gb1, gb2):
    """Finite-GB error of the DDA integrator, eq. 3-7, with A1 = GB1/s and A2 = GB2/s (eq. 3-4)."""
    numerator = 1 - s / gb1 - s * s / (gb1 * w0)
    denominator = 1 + w0 / gb1 + s / gb1 + s / gb2 * (1 + w0 / gb1) + s * s / (gb1 * gb2)
    return numerator / denominator


def integrator_gain(s, w0, gb1, gb2):
    """Vo / (V1 - V2) of the DDA integrator, eq. 3-5, with w0 = 1/RC (eq. 3-6)."""
    return w0 / s * error_function(s, w0, gb1, gb2)
