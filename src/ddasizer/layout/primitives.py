from dataclasses import dataclass, field, replace

from . import rules
from .errors import LayoutError

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
LAYERS["metal2.pin"] = (10, 2)
LAYERS["metal2.label"] = (10, 25)
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}


def snap(value):
    return int(round(value / rules.GRID)) * rules.GRID


@dataclass
class Canvas:
    boxes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.boxes.setdefault(layer, []).append((x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def merge(self, other, dx=0, dy=0):
        for layer, boxes in other.boxes.items():
            for x1, y1, x2, y2 in boxes:
                self.box(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for layer, x, y, text in other.labels:
            self.labels.append((layer, x + dx, y + dy, text))

    def bbox(self, layers=None):
        chosen = [box for layer, boxes in self.boxes.items() if layers is None or layer in layers for box in boxes]
        if not chosen:
            return None
        return (min(b[0] for b in chosen), min(b[1] for b in chosen), max(b[2] for b in chosen), max(b[3] for b in chosen))


def place_via(canvas, layer, x, y):
    half = rules.VIA // 2
    canvas.box(layer, x - half, y - half, x + half, y + half)


def contact_run(canvas, low, high, at, vertical):
    count = max(1, (high - low + rules.CONT_SPACE) // (rules.CONT + rules.CONT_SPACE))
    span = count * rules.CONT + (count - 1) * rules.CONT_SPACE
    start = snap(low + (high - low - span) / 2)
    for index in range(count):
        a = start + index * (rules.CONT + rules.CONT_SPACE)
        if vertical:
            canvas.box("cont", at - rules.CONT // 2, a, at + rules.CONT // 2, a + rules.CONT)
        else:
            canvas.box("cont", a, at - rules.CONT // 2, a + rules.CONT, at + rules.CONT // 2)
    return start, start + span


def wire(canvas, layer, x, y1, y2, width=None):
    # vertical wire between two via centres, grown to the minimum area
    width = width or rules.WIRE
    low, high = min(y1, y2) - rules.VIA // 2 - rules.VIA_ENDCAP, max(y1, y2) + rules.VIA // 2 + rules.VIA_ENDCAP
    shortfall = -(-rules.METAL_MIN_AREA // width) - (high - low)
    if shortfall > 0:
        grow = snap(shortfall / 2 + rules.GRID)
        low, high = low - grow, high + grow
    canvas.box(layer, x - width // 2, low, x + width // 2, high)


def drop(canvas, x, y_metal1, y_metal3):
    # Metal1 to Metal3 through a vertical Metal2 stub, Via1 and Via2 stacked where the two meet
    place_via(canvas, "via1", x, y_metal1)
    place_via(canvas, "via2", x, y_metal3)
    wire(canvas, "metal2", x, y_metal1, y_metal3)


def tap_strip(canvas, x1, x2, y_center, kind):
    half = rules.TAP // 2
    canvas.box("activ", x1, y_center - half, x2, y_center + half)
    if kind == "p":
        enclosure = rules.PSD_TAP_ENCLOSURE
        canvas.box("psd", x1 - enclosure, y_center - half - enclosure, x2 + enclosure, y_center + half + enclosure)
    contact_run(canvas, x1 + rules.CONT_ACTIV_ENCLOSURE, x2 - rules.CONT_ACTIV_ENCLOSURE, y_center, vertical=False)
    canvas.box("metal1", x1 + 20, y_center - rules.BAR // 2, x2 - 20, y_center + rules.BAR // 2)


def ring(canvas, inner, kind):
    """Tap ring around the box inner = (x1, y1, x2, y2); returns the centre line of each side."""
    x1, y1, x2, y2 = inner
    width = rules.TAP
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        canvas.box("activ", *side)
    if kind == "p":
        enclosure = rules.PSD_TAP_ENCLOSURE
        canvas.box("psd", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, y1 + enclosure)
        canvas.box("psd", outer[0] - enclosure, y2 - enclosure, outer[2] + enclosure, outer[3] + enclosure)
        canvas.box("psd", outer[0] - enclosure, y1, x1 + enclosure, y2)
        canvas.box("psd", x2 - enclosure, y1, outer[2] + enclosure, y2)

    # contacts keep clear of the corners so that the runs of two sides never meet
    clear = width + rules.CONT_SPACE
    middle = width // 2
    contact_run(canvas, outer[0] + clear, outer[2] - clear, outer[1] + middle, vertical=False)
    contact_run(canvas, outer[0] + clear, outer[2] - clear, y2 + middle, vertical=False)
    contact_run(canvas, outer[1] + clear, outer[3] - clear, outer[0] + middle, vertical=True)
    contact_run(canvas, outer[1] + clear, outer[3] - clear, x2 + middle, vertical=True)

    inset = (width - rules.BAR) // 2
    canvas.box("metal1", outer[0] + inset, outer[1] + inset, outer[2] - inset, y1 - inset)
    canvas.box("metal1", outer[0] + inset, y2 + inset, outer[2] - inset, outer[3] - inset)
    canvas.box("metal1", outer[0] + inset, y1 - inset, x1 - inset, y2 + inset)
    canvas.box("metal1", x2 + inset, y1 - inset, outer[2] - inset, y2 + inset)
    return {"left": outer[0] + middle, "right": x2 + middle, "bottom": outer[1] + middle, "top": y2 + middle, "outer": outer}


@dataclass(frozen=True)
class Track:
    """A horizontal Metal3 run of one net; x is its leftmost via."""

    net: str
    y: int
    width: int
    x: int

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)


@dataclass(frozen=True)
class Finger:
    device: str
    x: int
    y: int
    row: object = None

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)


@dataclass(frozen=True)
class Instance:
    """A kit PCell placed with its origin at (x, y)."""

    name: str
    params: dict
    x: int
    y: int

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)


@dataclass
class Segment:
    length: int
    width: int
    gates: list
    strips: list
    devices: list

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1 or len(self.devices) != len(self.gates):
            raise LayoutError(f"segment of {self.devices}: {len(self.gates)} gates need {len(self.gates) + 1} strips")


@dataclass
class Row:
    segments: list
    kind: str
    tap: str = None
    order: tuple = ()


@dataclass
class Drawn:
    canvas: Canvas
    tracks: dict
    fingers: list


SEGMENT_GAP = 1000
TAP_GAP = 400
TAP_OVERHANG = 1200
TAP_VIA_INSET = 800
TRACK_INSET = 100


def strip_width(length):
    # a gate-column wire and a strip-column wire must keep the Metal2 space
    need = 2 * (rules.METAL_SPACE + rules.WIRE) - length
    return max(rules.STRIP, -(-need // 10) * 10)


def mos_row(row, track_widths):
    canvas = Canvas()
    gates, strips, fingers, extents = [], [], [], []
    x = 0
    for segment in row.segments:
        strip = strip_width(segment.length)
        start = x
        for index, net in enumerate(segment.strips):
            strips.append((x + strip // 2, net, segment))
            x += strip
            if index < len(segment.gates):
                gates.append((x + segment.length // 2, segment.gates[index], segment))
                fingers.append(Finger(segment.devices[index], x + segment.length // 2, segment.width // 2))
                x += segment.length
        canvas.box("activ", start, 0, x, segment.width)
        extents.append((start, x))
        x += SEGMENT_GAP
    row_end = x - SEGMENT_GAP
    top = max(segment.width for segment in row.segments)

    # diffusion strips
    metal = rules.STRIP_METAL // 2
    strip_metal = {}
    for index, (centre, net, segment) in enumerate(strips):
        low, high = contact_run(canvas, rules.CONT_ACTIV_ENCLOSURE, segment.width - rules.CONT_ACTIV_ENCLOSURE, centre, vertical=True)
        low, high = low - rules.M1_ENDCAP, high + rules.M1_ENDCAP
        if high - low < 450:
            grow = snap((450 - (high - low)) / 2 + rules.GRID)
            low, high = low - grow, high + grow
        canvas.box("metal1", centre - metal, low, centre + metal, high)
        strip_metal[index] = (low, high)

    # gate bars: each gate net gets one bar, above or below the row, on the first free level
    spans = {}
    for centre, net, _ in gates:
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))
    taken = {}
    level_of = {}
    half_bar = rules.BAR // 2
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        interval = (low - half_bar, high + half_bar)
        for rank in range(2 * len(spans)):
            place = ("top" if rank % 2 == 0 else "bottom", rank // 2)
            clear = all(interval[1] + 250 <= other[0] or other[1] + 250 <= interval[0] for other in taken.get(place, []))
            if clear:
                taken.setdefault(place, []).append(interval)
                level_of[net] = place
                break

    def bar_y(place):
        side, level = place
        if side == "top":
            return top + rules.BAR_FIRST + level * rules.BAR_PITCH
        return -rules.BAR_FIRST - level * rules.BAR_PITCH

    poly_low, poly_high = 0, top
    for centre, net, segment in gates:
        y = bar_y(level_of[net])
        half = segment.length // 2
        if level_of[net][0] == "top":
            low, high = -rules.POLY_ENDCAP, y + half_bar
        else:
            low, high = y - half_bar, segment.width + rules.POLY_ENDCAP
        canvas.box("gatpoly", centre - half, low, centre - half + segment.length, high)
        if segment.length < rules.BAR:
            canvas.box("gatpoly", centre - half_bar, y - half_bar, centre + half_bar, y + half_bar)
        canvas.box("cont", centre - rules.CONT // 2, y - rules.CONT // 2, centre + rules.CONT // 2, y + rules.CONT // 2)
        poly_low, poly_high = min(poly_low, low), max(poly_high, high)
    if row.kind == "p":
        for start, end in extents:
            canvas.box("psd", start - rules.PSD_ENCLOSURE, min(-300, poly_low - 100), end + rules.PSD_ENCLOSURE, max(top + 300, poly_high + 100))
    for net, place in level_of.items():
        low, high = spans[net]
        y = bar_y(place)
        canvas.box("metal1", low - half_bar, y - half_bar, high + half_bar, y + half_bar)

    # substrate or well tap under the row
    tap_y = None
    if row.tap:
        tap_y = poly_low - TAP_GAP - rules.TAP // 2
        tap_strip(canvas, -TAP_OVERHANG, row_end, tap_y, "p" if row.kind == "n" else "n")

    # one track per net, stacked upwards from the bottom of the active area
    # the row's order first, for the nets that the row has
    used = [net for _, net, _ in strips] + [net for _, net, _ in gates] + ([row.tap] if row.tap else [])
    order = [net for net in row.order if net in used]
    for net in used:
        if net not in order:
            order.append(net)
    # spread over the height of the active area where it has room, which cuts the coupling of neighbours
    widths = [track_widths.get(net, rules.WIRE) for net in order]
    room = top - 2 * TRACK_INSET - sum(widths)
    space = max(rules.WIRE_SPACE, room // max(1, len(order) - 1) // 10 * 10)
    heights, starts = {}, {}
    cursor = TRACK_INSET
    for net, width in zip(order, widths):
        heights[net] = snap(cursor + width / 2)
        cursor += width + space

    def connect(x, y_from, net):
        drop(canvas, x, y_from, heights[net])
        starts[net] = min(starts.get(net, x), x)

    edge = rules.VIA // 2 + rules.M1_ENDCAP
    for index, (centre, net, _) in enumerate(strips):
        low, high = strip_metal[index]
        connect(centre, min(max(heights[net], low + edge), high - edge), net)
    used = set()
    for net, place in level_of.items():
        centre = next(c for c, n, _ in gates if n == net and c not in used)
        used.add(centre)
        connect(centre, bar_y(place), net)
    if row.tap:
        connect(-TAP_VIA_INSET, tap_y, row.tap)
    idle = [net for net in order if net not in starts]
    if idle:
        raise LayoutError(f"tracks without a connection: {' '.join(idle)}")
    tracks = {net: Track(net, heights[net], width, starts[net]) for net, width in zip(order, widths)}
    return Drawn(canvas, tracks, fingers)
