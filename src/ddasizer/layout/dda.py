from dataclasses import dataclass, field

from ..topology import CELLS
from . import kit, rules
from .errors import LayoutError
from .placer import chain, dummy_row, padded, quad_pattern, unit_row
from .primitives import Canvas, Finger, Instance, Row, Track, drop, mos_row, place_via, ring
from .router import overhang, route, spines_for

TRACK_WIDTHS = {"vdd": 600, "vss": 600, "out": 400}
SPINE_WIDTHS = {"vdd": 1000, "vss": 1000, "out": 400}
# db runs between the two supplies, away from the inputs and from da, whose neighbours are vdd and z
SPINE_ORDER = ("vcas", "pb", "nc", "ibias", "tn", "tp", "vnn", "vnp", "vpn", "vpp", "vss", "db", "vdd", "da", "z", "out")
# nets of both columns cross between them above the quad, the tail nodes lowest and out farthest from them
BRIDGE_ORDER = ("tp", "tn", "vss", "vdd", "out")
# out is kept off the bias nets by vdd and da in the output row
OUTPUT_ORDER = ("out", "vdd", "da")
# and off pb and vcas by vss in the bias row
BIAS_ORDER = ("out", "vss", "nc", "ibias", "vcas", "pb")
ROW_GAP = 600
BLOCK_GAP = 800
WELL_GAP = 2000
RING_MARGIN = 500
SPINE_OFFSET = 1500
# over the NWell enclosure of P+ (310 nm) and of N+ (240 nm)
WELL_MARGIN = 400


@dataclass
class Block:
    canvas: Canvas = field(default_factory=Canvas)
    tracks: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    extents: list = field(default_factory=list)

    def bbox(self):
        boxes = list(self.extents)
        own = self.canvas.bbox()
        if own:
            boxes.append(own)
        for track in self.tracks:
            boxes.append((track.x, track.y - track.width // 2, track.x, track.y + track.width // 2))
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def add(self, other, dx, dy):
        self.canvas.merge(other.canvas, dx, dy)
        self.tracks += [track.moved(dx, dy) for track in other.tracks]
        self.fingers += [finger.moved(dx, dy) for finger in other.fingers]
        self.instances += [instance.moved(dx, dy) for instance in other.instances]
        self.extents += [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in other.extents]


def row_block(row, label=None):
    drawn = mos_row(row, TRACK_WIDTHS)
    block = Block(drawn.canvas)
    block.tracks = list(drawn.tracks.values())
    block.fingers = [Finger(finger.device, finger.x, finger.y, label) for finger in drawn.fingers]
    return block


def stack(blocks, gap, centred=False):
    whole = Block()
    cursor = 0
    widest = max(block.bbox()[2] - block.bbox()[0] for block in blocks)
    for block in blocks:
        x1, y1, x2, _ = block.bbox()
        shift = (widest - (x2 - x1)) // 2 if centred else 0
        whole.add(block, shift - x1, cursor - y1)
        cursor = whole.bbox()[3] + gap
    return whole


def welled(block):
    x1, y1, x2, y2 = block.canvas.bbox(["activ"])
    block.canvas.box("nwell", x1 - WELL_MARGIN, y1 - WELL_MARGIN, x2 + WELL_MARGIN, y2 + WELL_MARGIN)
    return block


def ringed(block, kind, net):
    x1, y1, x2, y2 = block.canvas.bbox()
    sides = ring(block.canvas, (x1 - RING_MARGIN, y1 - RING_MARGIN, x2 + RING_MARGIN, y2 + RING_MARGIN), kind)

    # tie the ring to its net where the net's lowest track crosses the right side
    y = min(track.y for track in block.tracks if track.net == net)
    drop(block.canvas, sides["right"], y, y)
    block.extents.append(sides["outer"])
    return block


def resistor(record):
    """The zero resistor, with the landing of the capacitor's top plate (z) beside it at the height of its z pad."""
    rz = record["devices"]["rz"]
    params = {"w": f"{rz['w_um']:g}u", "l": f"{rz['l_um']:g}u", "b": 0}
    block = Block()
    canvas = block.canvas
    box = kit.extent("rppd", params)
    landing_x = 0
    rz_x, rz_y = landing_x + 1500 - box[0], -box[1]
    block.instances.append(Instance("rppd", params, rz_x, rz_y))
    block.extents.append((box[0] + rz_x, box[1] + rz_y, box[2] + rz_x, box[3] + rz_y))

    # Metal1 pads 330 nm inside the ends of the PCell
    pad_x = rz_x + (box[0] + box[2]) // 2
    da_y, z_y = rz_y + box[1] + 330, rz_y + box[3] - 330
    for net, pad_y in (("da", da_y), ("z", z_y)):
        drop(canvas, pad_x, pad_y, pad_y)
    block.tracks.append(Track("da", da_y, rules.WIRE, pad_x))

    # TopVia1 and a Metal5 island over the stack down to the z track
    half = rules.TOPVIA // 2
    canvas.box("topvia1", landing_x - half, z_y - half, landing_x + half, z_y + half)
    island = half + rules.TOPVIA_M5_ENCLOSURE
    canvas.box("metal5", landing_x - island, z_y - island, landing_x + island, z_y + island)
    stack_down(canvas, landing_x, z_y)
    block.tracks.append(Track("z", z_y, rules.WIRE, landing_x))
    return block


def stack_down(canvas, x, y):
    # Metal5 to Metal3; the track that starts here covers Via3
    half = 200
    place_via(canvas, "via4", x, y)
    place_via(canvas, "via3", x, y)
    canvas.box("metal4", x - half, y - half, x + half, y + half)


def build(record):
    cell = CELLS["dda"]
    devices = record["devices"]
    ng = {name: devices[name]["ng"] for name in devices if "ng" in devices[name]}
    if any(ng[name] % 4 for name in ("m1", "m2", "m3", "m4")):
        raise LayoutError("the input quad needs a multiple of 4 fingers in each of m1 to m4")

    # input quad: four rows of two-finger units with dummy rows, in a P+ ring
    pattern = quad_pattern(ng["m1"] // 4)
    quad_rows = [unit_row(record, cell, units, "n", order=quad_tracks(cell, units)) for units in pattern]
    rows = [row_block(dummy_row(quad_rows[0], "vss"))]
    rows += [row_block(row, index) for index, row in enumerate(quad_rows)]
    rows.append(row_block(dummy_row(quad_rows[0], "vss")))
    quad = ringed(stack(rows, ROW_GAP), "p", "vss")

    # tails in rows of two units each of m5 and m6, in the unit order that gives them one centroid
    units = units_of(("m5", "m6"), ng)
    parts = [units[index:index + 4] for index in range(0, len(units), 4)]
    tails = stack([row_block(unit_row(record, cell, part, "n", tap="vss")) for part in parts], ROW_GAP)

    # bias diode and branches in one row, the cascode and its gate's diode in another
    branches = row_block(Row([chain(record, cell, [("m13", ng["m13"], True), ("m11", ng["m11"], False)])], "n", "vss", BIAS_ORDER))
    cascode = row_block(Row([chain(record, cell, [("m12", ng["m12"], False)]), chain(record, cell, [("m16", ng["m16"], False)])], "n", "vss", BIAS_ORDER))

    # sink rows as wide as the widest of the rows above
    widest = max(width(block) for block in (tails, branches, cascode))
    one = width(row_block(Row([chain(record, cell, [("m10", 1, False)])], "n", "vss")))
    two = width(row_block(Row([chain(record, cell, [("m10", 2, False)])], "n", "vss")))
    most = max(1, 1 + (widest - one) // (two - one))
    sink = [row_block(Row([chain(record, cell, [("m10", count, False)])], "n", "vss")) for count in shares(ng["m10"], most)]
    # the cascode's bias pair in its own well
    bias_pmos = welled(row_block(Row([chain(record, cell, [("m14", ng["m14"], True), ("m15", ng["m15"], False)])], "p", "vdd")))

    # second-stage PMOS with dummies, then the mirror in two rows (m7 m8 over m8 m7) in an N-well ring
    output = row_block(Row([padded(chain(record, cell, [("m9", ng["m9"], False)]), "vdd", 2)], "p", "vdd", OUTPUT_ORDER))
    mirror_rows = [row_block(unit_row(record, cell, units, "p", dummies=2)) for units in two_rows(("m7", "m8"), ng)]
    mirror = ringed(stack(mirror_rows, ROW_GAP), "n", "vdd")

    # two columns: the NMOS current sources on the left, the signal path on the right,
    # with the tails beside the quad and a channel above them where the columns' shared nets cross;
    # sink rows fill the left column up to the quad's height, and the small bias rows go where the columns are shortest
    pmos = welled(stack([mirror, output], BLOCK_GAP, centred=True))
    lower = {"left": [tails], "right": [quad]}
    upper = {"left": [], "right": [resistor(record), pmos]}
    rows = list(sink)
    while rows and column_height(lower["left"] + rows[:1]) <= column_height(lower["right"]):
        lower["left"].append(rows.pop(0))
    upper["left"] = rows + [branches]
    for block in (cascode, bias_pmos):
        shorter = min(("left", "right"), key=lambda side: column_height(upper[side]))
        upper[shorter].append(block)
    return two_columns({side: column(blocks) for side, blocks in lower.items()}, {side: column(blocks) for side, blocks in upper.items()}, cell.ports, record["devices"]["cc"])


def column(blocks):
    # a well block keeps the well gap from its neighbours
    whole = blocks[0]
    for block in blocks[1:]:
        gap = WELL_GAP if is_welled(block) or is_welled(whole) else BLOCK_GAP
        whole = stack([whole, block], gap)
    return whole


def column_height(blocks):
    return height(column(blocks)) if blocks else 0


def is_welled(block):
    return "nwell" in block.canvas.boxes


def two_columns(lower, upper, ports, cc):
    """Place the lower and upper blocks of each column about the channel, draw Cc, and route both columns."""
    columns = {side: Block() for side in ("left", "right")}
    nets = {}
    for side in columns:
        for block in (lower[side], upper[side]):
            nets.setdefault(side, set()).update(track.net for track in block.tracks)
    # the capacitor over the left column brings out there
    nets["left"].add("out")
    shared = [net for net in BRIDGE_ORDER if net in nets["left"] and net in nets["right"]] + sorted(nets["left"] & nets["right"] - set(BRIDGE_ORDER))

    # the channel: one track a shared net, clear of the blocks below and above
    floor = max(height(lower[side]) for side in columns) + BLOCK_GAP
    levels, cursor = {}, floor
    for net in shared:
        track = TRACK_WIDTHS.get(net, rules.WIRE)
        levels[net] = cursor + track // 2
        cursor += track + rules.WIRE_SPACE
    ceiling = cursor - rules.WIRE_SPACE + BLOCK_GAP
    for side in columns:
        box = lower[side].bbox()
        columns[side].add(lower[side], -box[0], -box[1])
        box = upper[side].bbox()
        columns[side].add(upper[side], -box[0], ceiling - box[1])

    # the left column's spines sit between the columns, the right column's at the right edge
    left_edge = right_of(columns["left"]) + SPINE_OFFSET
    spines = {"left": spines_for(nets["left"], left_edge, SPINE_ORDER, SPINE_WIDTHS)}
    right_start = max(spine.centre + spine.width // 2 for spine in spines["left"].values()) + SPINE_OFFSET
    whole = Block()
    whole.add(columns["left"], 0, 0)
    whole.add(columns["right"], right_start, 0)
    spines["right"] = spines_for(nets["right"], right_of(whole) + SPINE_OFFSET, SPINE_ORDER, SPINE_WIDTHS)

    # each shared net's bridge joins its two spines; the pins are on the right column's spines
    end = overhang()
    tracks = {"left": [track for track in whole.tracks if track.x < right_start], "right": [track for track in whole.tracks if track.x >= right_start]}
    tracks["left"].append(capacitor(whole, cc, right_of(columns["left"]), ceiling, spines["left"]["out"], tracks["left"]))
    for net in shared:
        track = TRACK_WIDTHS.get(net, rules.WIRE)
        spine = spines["left"][net]
        tracks["left"].append(Track(net, levels[net], track, spine.centre - max(end, spine.width // 2)))
        tracks["right"].append(Track(net, levels[net], track, spine.centre))
    route(whole.canvas, tracks["left"], spines["left"], [port for port in ports if port in nets["left"] and port not in nets["right"]])
    route(whole.canvas, tracks["right"], spines["right"], [port for port in ports if port in nets["right"]])
    return whole


def capacitor(whole, cc, right, bottom, spine, tracks):
    """Cc over the upper rows of the left column, against its right edge; returns the out track at the spine."""
    params = {"w": f"{cc['w_um']:g}u", "l": f"{cc['l_um']:g}u"}
    box = kit.extent("cmim", params)
    x, y = right - box[2], bottom - box[1]
    whole.instances.append(Instance("cmim", params, x, y))
    plate = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
    whole.extents.append(plate)
    canvas = whole.canvas

    # top plate: the strap runs at the height of the z landing, which must lie inside the plate
    landing = min((track for track in whole.tracks if track.net == "z"), key=lambda track: track.x)
    if not plate[1] + 2000 <= landing.y <= plate[3] - 2000:
        raise LayoutError(f"the z landing at y {landing.y} is not beside the capacitor's top plate")
    canvas.box("topmetal1", plate[2] - 3600, landing.y - 950, landing.x + 1000, landing.y + 950)

    # bottom plate: a tab at the top of the plate, moved down until clear of the column's tracks
    clear = TRACK_WIDTHS["out"] // 2 + rules.WIRE_SPACE
    y_tab = plate[3] - 1200
    while any(abs(track.y - y_tab) < track.width // 2 + clear for track in tracks) or abs(landing.y - y_tab) < 2000:
        y_tab -= 50
        if y_tab < plate[1] + 600:
            raise LayoutError("no height over the capacitor where its out tab can reach the spine")
    canvas.box("metal5", plate[2] - 600, y_tab - 600, spine.centre + 600, y_tab + 600)
    stack_down(canvas, spine.centre, y_tab)
    return Track("out", y_tab, TRACK_WIDTHS["out"], spine.centre - max(overhang(), spine.width // 2))


def height(block):
    box = block.bbox()
    return box[3] - box[1]


def right_of(block):
    return max(box[2] for box in [block.canvas.bbox(), block.bbox()] + block.extents)


def width(block):
    box = block.bbox()
    return box[2] - box[0]


def quad_tracks(cell, units):
    # the source track sits between the drain tracks; the gate whose drain is db goes farthest from db
    first, second = units[0], next(name for name in units if name != units[0])
    pins = {cell.devices[name].pins[0]: cell.devices[name].pins[1] for name in (first, second)}
    source = cell.devices[first].pins[2]
    return (pins["db"], pins["da"], "da", source, "db")


def shares(count, most):
    rows = -(-count // most)
    return [count // rows + (index < count % rows) for index in range(rows)]


def units_of(pair, ng):
    first, second = pair
    if ng[first] != ng[second] or ng[first] % 4:
        raise LayoutError(f"{first} and {second} need equal finger counts in multiples of 4")
    units = []
    for index in range(ng[first] // 4):
        units += [first, second, second, first] if index % 2 == 0 else [second, first, first, second]
    return units


def two_rows(pair, ng):
    # the second row is the first reversed, so the pair shares one centroid along both axes
    units = units_of(pair, ng)
    half = units[: len(units) // 2]
    return [half, half[::-1]]
