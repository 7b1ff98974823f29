from pathlib import Path

import klayout.db as db

from .layout.primitives import LAYERS

CONDUCTORS = ("gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3")
PAIRS = (("vpp", "vpn"), ("vnp", "vnn"), ("vpp", "vnp"))
TOLERANCE_UM = 0.05


class CentroidError(Exception):
    pass


def gate_centroids(path):
    """Centroid (x, y, gate area) of the gates on each labelled net, traced through the layout's wiring."""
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

    dbu = layout.dbu
    sums = {}
    for polygon in gates.each():
        box = polygon.bbox()
        centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)
        net = extractor.probe_net(layers["gatpoly"], centre)
        name = net.name if net is not None else None
        if not name:
            continue
        area = polygon.area() * dbu * dbu
        x, y, total = sums.get(name, (0.0, 0.0, 0.0))
        sums[name] = (x + centre.x * area, y + centre.y * area, total + area)
    return {name: (x / total, y / total, total) for name, (x, y, total) in sums.items()}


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
