from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout.primitives import LAYERS

CONDUCTORS = ("gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3")
PAIRS = (("vpp", "vpn"), ("vnp", "vnn"), ("vpp", "vnp"))
DEVICE_PAIRS = (("m7", "m8"), ("m5", "m6"))
GROUPS = ("vpp", "vpn", "vnp", "vnn", "m7", "m8", "m5", "m6")
INPUTS = {"vpp": "m1", "vpn": "m2", "vnp": "m3", "vnn": "m4"}
TOLERANCE_UM = 0.05
SIDE_PROBE_UM = 0.01


class CentroidError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    gate: int
    sides: tuple
    x: float
    y: float
    area: float


def trace(path):
    """Every gate (GatPoly over Activ) with the net ids of its gate and of the diffusion left and right of it.

    Returns the fingers and a map from net id to the port text on that net ("" for none).
    """
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: unreadable layout ({error})") from None
    top = layout.top_cells()
    if len(top) != 1:
        raise CentroidError(f"{path}: {len(top)} top cells, where one was expected")

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top[0], []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS + ("activ",)}
    labels = extractor.make_text_layer(layout.layer(*LAYERS["metal2.label"]), "labels")
    gates = layers["gatpoly"] & layers["activ"]
    diffusion = layers["activ"] - layers["gatpoly"]
    extractor.register(gates, "gates")
    extractor.register(diffusion, "diffusion")
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, via, upper in (("gatpoly", "cont", "metal1"), ("metal1", "via1", "metal2"), ("metal2", "via2", "metal3")):
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    extractor.connect(diffusion)
    extractor.connect(diffusion, layers["cont"])
    extractor.connect(layers["metal2"], labels)
    extractor.extract_netlist()

    names = {}

    def net_at(layer, point):
        net = extractor.probe_net(layer, point)
        if net is None:
            return None
        names[net.cluster_id] = net.name or ""
        return net.cluster_id

    # gates are vertical stripes, so the source and drain lie left and right
    fingers = []
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        centre = box.center()
        if not polygon.is_box():
            raise CentroidError(f"{path}: the gate at ({centre.x:.3f}, {centre.y:.3f}) um is not a rectangle")
        gate = net_at(layers["gatpoly"], centre)
        left = net_at(diffusion, db.DPoint(box.left - SIDE_PROBE_UM, centre.y))
        right = net_at(diffusion, db.DPoint(box.right + SIDE_PROBE_UM, centre.y))
        fingers.append(Finger(gate, (left, right), centre.x, centre.y, box.area()))
    return fingers, names


def classify(fingers, names, path):
    """Sort the fingers into the input gates (by port) and m5 to m8, naming da, db, tp and tn by their connections."""

    def fail(device, message):
        raise CentroidError(f"{path}: {device}: {message}")

    def where(finger):
        return f"({finger.x:.3f}, {finger.y:.3f}) um"

    def net_named(port, device):
        found = {finger.gate for finger in fingers if names.get(finger.gate) == port}
        if not found:
            fail(device, f"no gate on {port}")
        if len(found) > 1:
            fail(device, f"{len(found)} separate nets carry the text {port}")
        return found.pop()

    def shared(first, second, label):
        devices = f"{INPUTS[first]}, {INPUTS[second]}"
        common = {net for finger in groups[first] for net in finger.sides} & {net for finger in groups[second] for net in finger.sides}
        common.discard(None)
        if len(common) != 1:
            fail(devices, f"the {first} and {second} gates share {len(common)} diffusion nets, where exactly one ({label}) was expected")
        return common.pop()

    def far_side(port, near, label):
        far = set()
        for finger in groups[port]:
            if finger.sides.count(near) != 1:
                fail(INPUTS[port], f"the {port} gate at {where(finger)} has {finger.sides.count(near)} sides on {label}, where one was expected")
            other = finger.sides[1] if finger.sides[0] == near else finger.sides[0]
            if other is None:
                fail(INPUTS[port], f"the {port} gate at {where(finger)} has no diffusion on one side")
            far.add(other)
        if len(far) != 1:
            fail(INPUTS[port], f"the {port} gates drain onto {len(far)} nets, where one was expected")
        return far.pop()

    # dummies have gate, source and drain on one net
    live = [finger for finger in fingers if not finger.sides[0] == finger.sides[1] == finger.gate]

    # input quad
    groups = {}
    for port, device in INPUTS.items():
        net = net_named(port, device)
        groups[port] = [finger for finger in live if finger.gate == net]
        if not groups[port]:
            fail(device, f"every gate on {port} is a dummy")
    nets = {"tp": shared("vpp", "vpn", "tp"), "tn": shared("vnp", "vnn", "tn")}
    nets["da"] = far_side("vpp", nets["tp"], "tp")
    nets["db"] = far_side("vpn", nets["tp"], "tp")
    if far_side("vnp", nets["tn"], "tn") != nets["db"]:
        fail("m3", "the vnp gates do not drain onto db, the drain of the vpn gates")
    if far_side("vnn", nets["tn"], "tn") != nets["da"]:
        fail("m4", "the vnn gates do not drain onto da, the drain of the vpp gates")
    if len(set(nets.values())) != 4:
        fail("m1 to m4", "tp, tn, da and db are not four separate nets")
    for label, net in nets.items():
        if names.get(net):
            fail("m1 to m4", f"{label} carries the port text {names[net]}")

    # mirror and tails
    ibias = net_named("ibias", "m5, m6")
    for device in ("m7", "m8", "m5", "m6"):
        groups[device] = []
    for finger in live:
        if finger.gate == nets["db"]:
            on_db, on_da = nets["db"] in finger.sides, nets["da"] in finger.sides
            if on_db == on_da:
                fail("m7, m8", f"the db gate at {where(finger)} touches {'both da and db' if on_db else 'neither da nor db'}")
            groups["m7" if on_db else "m8"].append(finger)
        elif finger.gate == ibias:
            on_tp, on_tn = nets["tp"] in finger.sides, nets["tn"] in finger.sides
            if on_tp and on_tn:
                fail("m5, m6", f"the ibias gate at {where(finger)} touches both tp and tn")
            if on_tp or on_tn:
                groups["m5" if on_tp else "m6"].append(finger)
    for device, gate, side in (("m7", "db", "db"), ("m8", "db", "da"), ("m5", "ibias", "tp"), ("m6", "ibias", "tn")):
        if not groups[device]:
            fail(device, f"no gate on {gate} beside {side}")
    return groups


def gate_centroids(path):
    """Centroid (x, y, gate area) in um of each input net's gates and of m5 to m8, from the GDS alone."""
    fingers, names = trace(path)
    groups = classify(fingers, names, path)
    centroids = {}
    for name in GROUPS:
        total = sum(finger.area for finger in groups[name])
        x = sum(finger.x * finger.area for finger in groups[name]) / total
        y = sum(finger.y * finger.area for finger in groups[name]) / total
        centroids[name] = (x, y, total)
    return centroids


def compare(centroids, pairs=PAIRS, tolerance=TOLERANCE_UM):
    rows = []
    for first, second in pairs:
        for name in (first, second):
            if name not in centroids:
                raise CentroidError(f"no gate traces to {name}")
        dx = centroids[first][0] - centroids[second][0]
        dy = centroids[first][1] - centroids[second][1]
        distance = (dx * dx + dy * dy) ** 0.5
        rows.append({"pair": f"{first}/{second}", "dx_um": dx, "dy_um": dy, "distance_um": distance, "pass": distance <= tolerance})
    return rows
