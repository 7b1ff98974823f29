from .network import Network, loop_figures, mos, tian_loop_gain

INPUTS = ("vpp", "vpn", "vnp", "vnn")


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
    return network


def follower_figures(network, feedback):
    """Gain at 10 Hz (dB), unity-gain frequency (Hz) and phase margin (deg) of the loop through feedback."""
    return loop_figures(lambda frequency: tian_loop_gain(network, frequency, feedback, "out"))
