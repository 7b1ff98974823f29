import math

import numpy as np


class Network:
    """Linear small-signal network in SI units; a node that is not named here is at ac ground."""

    def __init__(self, nodes):
        self.nodes = list(dict.fromkeys(nodes))
        self.index = {node: position for position, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _add(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def _branch(self, matrix, a, b, plus, minus, value):
        # value * (v(plus) - v(minus)) leaves node a through the element and enters node b
        for node, sign in ((a, 1), (b, -1)):
            self._add(matrix, node, plus, sign * value)
            self._add(matrix, node, minus, -sign * value)

    def conductance(self, a, b, value):
        self._branch(self.g, a, b, a, b, value)

    def capacitance(self, a, b, value):
        self._branch(self.c, a, b, a, b, value)

    def transconductance(self, a, b, plus, minus, value):
        self._branch(self.g, a, b, plus, minus, value)

    def transcapacitance(self, a, b, plus, minus, value):
        self._branch(self.c, a, b, plus, minus, value)

    def admittance(self, frequency):
        return self.g + 2j * math.pi * frequency * self.c

    def voltages(self, frequency, currents):
        """Node voltages for currents injected into nodes, both as dicts by node."""
        injected = np.zeros(len(self.nodes), complex)
        for node, current in currents.items():
            injected[self.index[node]] += current
        solved = np.linalg.solve(self.admittance(frequency), injected)
        return dict(zip(self.nodes, solved))


def mos(network, pins, gm, gmb, gds, cgg, cgs, cgd, cdd, cdg):
    """Stamp one saturated transistor (drain, gate, source, body) from its operating-point values, every value positive for both polarities."""
    drain, gate, source, body = pins
    network.transconductance(drain, source, gate, source, gm)
    network.transconductance(drain, source, body, source, gmb)
    network.conductance(drain, source, gds)
    # the kit's cgg, cgs and cdg hold no overlap, and the intrinsic cgd of a saturated device is
    # near zero, so the tables' cgd is taken as the drain overlap and the source overlap as its equal
    network.capacitance(gate, source, cgs + cgd)
    network.capacitance(gate, drain, cgd)
    network.capacitance(gate, body, cgg - cgs)
    network.transcapacitance(drain, source, gate, source, -cdg)
    network.capacitance(drain, body, cdd - cgd)


def tian_loop_gain(network, frequency, forward, back):
    """Loop gain read by a Tian probe, a voltage source from node forward (+) to node back (-) and a current into forward.

    The probe and the combination of its two runs are those of an ngspice
    testbench: i is the current through the source from forward to back, and
    the loop gain is -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where run 1
    injects 1 V in the source and run 2 injects 1 A into forward. frequency
    may be an array, which is solved in one batch.
    """
    frequencies = np.atleast_1d(np.asarray(frequency, float))
    size = len(network.nodes)
    matrix = np.zeros((len(frequencies), size + 1, size + 1), complex)
    matrix[:, :size, :size] = network.g + 2j * math.pi * frequencies[:, None, None] * network.c
    f, b = network.index[forward], network.index[back]
    matrix[:, f, size] += 1
    matrix[:, b, size] -= 1
    matrix[:, size, f] += 1
    matrix[:, size, b] -= 1
    drive = np.zeros((len(frequencies), size + 1, 2), complex)
    drive[:, size, 0] = 1
    drive[:, f, 1] = 1
    solved = np.linalg.solve(matrix, drive)
    v1, i1 = solved[:, f, 0], solved[:, size, 0]
    v2, i2 = solved[:, f, 1], solved[:, size, 1]
    gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    return gain if np.ndim(frequency) else complex(gain[0])


def crossing(response, start=1.0, stop=1e11, per_decade=100, batched=False):
    """First frequency where |response| falls through 1, and the phase there in degrees, unwrapped from start.

    A batched response takes the whole frequency grid as one array.
    """
    count = int(round(per_decade * math.log10(stop / start))) + 1
    grid = start * 10 ** (np.arange(count) / per_decade)
    values = np.asarray(response(grid)) if batched else np.array([response(frequency) for frequency in grid])
    if not np.all(np.isfinite(values)):
        raise ValueError("the response is not finite on the frequency grid")
    above = np.abs(values) >= 1
    if not above[0]:
        raise ValueError(f"the gain is below 1 at {start:g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise ValueError(f"the gain does not fall through 1 below {stop:g} Hz")
    first = falls[0]
    frequency = unity(response, grid[first], grid[first + 1], abs(values[first]), abs(values[first + 1]))
    phases = np.unwrap(np.angle(np.append(values[: first + 1], response(frequency))))
    return frequency, math.degrees(phases[-1])


def unity(response, low, high, at_low, at_high, steps=60):
    """Where |response| falls through 1 between low and high, by false position on log |response| against log frequency.

    The end that stays put has its value halved each time (the Illinois rule), so the bracket closes
    in a few steps where bisection needs 32.
    """
    x_low, x_high = math.log(low), math.log(high)
    y_low, y_high = math.log(at_low), math.log(at_high)
    kept = 0
    x = (x_low + x_high) / 2
    for _ in range(steps):
        x = x_high - y_high * (x_high - x_low) / (y_high - y_low)
        y = math.log(abs(response(math.exp(x))))
        if y >= 0:
            x_low, y_low = x, y
            y_high = y_high / 2 if kept == 1 else y_high
            kept = 1
        else:
            x_high, y_high = x, y
            y_low = y_low / 2 if kept == -1 else y_low
            kept = -1
        if x_high - x_low < 1e-13 or y == 0:
            break
    return math.exp(x)


def loop_figures(response, low=10.0, batched=False, per_decade=100):
    """Gain at low (dB), unity-gain frequency (Hz) and phase margin (deg) of a loop gain."""
    frequency, phase = crossing(response, batched=batched, per_decade=per_decade)
    return 20 * math.log10(abs(response(low))), frequency, 180 + phase
