import math

import numpy as np

from .network import Network, loop_figures, mos, tian_loop_gain

INPUTS = ("vpp", "vpn", "vnp", "vnn")

# common step of each CMRR mode, in volts on each input
MODES = {
    "p": {"vpp": 1.0, "vpn": 1.0},
    "n": {"vnp": 1.0, "vnn": 1.0},
    "c": {"vpp": 1.0, "vpn": 1.0, "vnp": 1.0, "vnn": 1.0},
    "d": {"vpp": 1.0, "vpn": 1.0, "vnp": -1.0, "vnn": -1.0},
}
DIFFERENTIAL = {"vpp": 0.5, "vpn": -0.5}


def stamp(network, cell, transistors, capacitors, resistors, load):
    for name, values in transistors.items():
        mos(network, cell.devices[name].pins, **values)
    for name, value in capacitors.items():
        top, bottom = cell.devices[name].pins[:2]
        network.capacitance(top, bottom, value)
    for name, (resistance, body) in resistors.items():
        first, second, bulk = cell.devices[name].pins
        network.conductance(first, second, 1 / resistance)
        network.capacitance(first, bulk, body / 2)
        network.capacitance(second, bulk, body / 2)
    network.capacitance("out", "vss", load)


def follower(cell, transistors, capacitors, resistors, load, feedback):
    """Small-signal network of the unity-gain follower closed from out to the input feedback.

    transistors maps a device name to its gm, gmb, gds, cgg, cgs, cgd, cdd and
    cdg, capacitors a name to its value, and resistors a name to its resistance
    and its capacitance to the body, which is split between the two ends. The
    other three inputs sit at ac ground, and load is placed from out to vss.
    """
    if feedback not in INPUTS:
        raise ValueError(f"{feedback!r} is not an input of the cell")
    grounded = {"vdd", "vss"} | (set(INPUTS) - {feedback})
    network = Network(pin for device in cell.devices.values() for pin in device.pins if pin not in grounded)
    stamp(network, cell, transistors, capacitors, resistors, load)
    return network


def follower_figures(network, feedback, per_decade=100):
    """Gain at 10 Hz (dB), unity-gain frequency (Hz) and phase margin (deg) of the loop through feedback."""
    return loop_figures(lambda frequency: tian_loop_gain(network, frequency, feedback, "out"), batched=True, per_decade=per_decade)


def driven(network, frequency, sources):
    """Node voltages with the nodes in sources held at their voltages and no current injected elsewhere."""
    admittance = network.admittance(frequency)
    held = [network.index[node] for node in sources]
    free = [position for position in range(len(network.nodes)) if position not in held]
    known = np.array([sources[node] for node in sources], complex)
    solved = np.linalg.solve(admittance[np.ix_(free, free)], -admittance[np.ix_(free, held)] @ known)
    voltages = dict(zip((network.nodes[position] for position in free), solved))
    voltages.update(sources)
    return voltages


def common_mode(cell, transistors, capacitors, resistors, load, frequency=10.0):
    """CMRR (dB) of each mode of the cmrr bench, the differential gain of the p port over the gain of the mode's common step.

    The arguments are those of follower. Every input is driven on its own, as
    in the bench at its ac frequency, where the inductor that closes the loop
    at DC leaves vnp to its source.
    """
    network = Network(pin for device in cell.devices.values() for pin in device.pins if pin not in ("vdd", "vss"))
    stamp(network, cell, transistors, capacitors, resistors, load)

    def gain(steps):
        return abs(driven(network, frequency, {port: steps.get(port, 0.0) for port in INPUTS})["out"])

    differential = gain(DIFFERENTIAL)
    ratios = {mode: differential / common if (common := gain(steps)) else math.inf for mode, steps in MODES.items()}
    return {mode: 20 * math.log10(ratio) for mode, ratio in ratios.items()}
