from .errors import LayoutError
from .primitives import Row, Segment


def quad_pattern(units):
    """Unit order of the four input rows, for `units` two-finger units of each device in a row.

    Rows 1 and 4 hold m1 and m2, rows 2 and 3 hold m3 and m4, and row 4 is row 1
    reversed (row 3 is row 2 reversed), so that every device has its centroid at
    the middle of the array along both axes.
    """
    def row(first, second):
        order = []
        for index in range(units):
            order += [first, second] if index % 2 == 0 else [second, first]
        return order

    top, middle = row("m1", "m2"), row("m3", "m4")
    return [top, middle, middle[::-1], top[::-1]]


def centroid(pattern, label):
    places = [(column, line) for line, row in enumerate(pattern) for column, name in enumerate(row) if name == label]
    if not places:
        raise LayoutError(f"{label} is not in the pattern")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def finger_width(device, name):
    width = device["w_um"] * 1000 / device["ng"]
    if abs(width - round(width / 5) * 5) > 1e-6:
        raise LayoutError(f"{name}: finger width {width:g} nm is off the 5 nm grid")
    return int(round(width / 5) * 5)


def gate_length(device, name):
    # the finger is drawn about its centre, which must lie on the 5 nm grid too
    length = device["l_um"] * 1000
    if abs(length - round(length / 10) * 10) > 1e-6:
        raise LayoutError(f"{name}: gate length {length:g} nm is not a multiple of 10 nm, so its centre is off the 5 nm grid")
    return int(round(length / 10) * 10)


def unit_row(record, cell, units, kind, tap=None, order=(), dummies=1):
    """A row of two-finger units sharing their sources, with dummy fingers at each end.

    The dummies have gate, source and drain on the row's source net, so that LVS drops them.
    """
    devices = record["devices"]
    first = devices[units[0]]
    width, length = finger_width(first, units[0]), gate_length(first, units[0])
    source = cell.devices[units[0]].pins[2]
    gates, strips, names = [], [source], []
    for name in units:
        drain, gate, unit_source = cell.devices[name].pins[:3]
        if unit_source != source or (finger_width(devices[name], name), gate_length(devices[name], name)) != (width, length):
            raise LayoutError(f"{name} does not share the source and finger size of {units[0]}")
        gates += [gate, gate]
        strips += [drain, source]
        names += [name, name]
    return Row([padded(Segment(length, width, gates, strips, names), source, dummies)], kind, tap, order)


def padded(segment, net, count):
    """The segment with `count` dummy fingers on `net` at each end; both end strips must be on `net`."""
    if segment.strips[0] != net or segment.strips[-1] != net:
        raise LayoutError(f"dummies on {net} need the segment of {segment.devices[0]} to end on {net}")
    side = [net] * count
    return Segment(segment.length, segment.width, side + segment.gates + side, side + segment.strips + side, ["dummy"] * count + segment.devices + ["dummy"] * count)


def dummy_row(like, net):
    segment = like.segments[0]
    count = len(segment.gates)
    return Row([Segment(segment.length, segment.width, [net] * count, [net] * (count + 1), ["dummy"] * count)], like.kind, None, (net,))


def chain(record, cell, parts):
    """One active area holding devices in turn; parts are (name, fingers, flipped) and neighbours share a strip."""
    devices = record["devices"]
    gates, strips, names = [], [], []
    width = length = None
    for name, count, flipped in parts:
        drain, gate, source = cell.devices[name].pins[:3]
        size = (finger_width(devices[name], name), gate_length(devices[name], name))
        if width is None:
            width, length = size
        elif size != (width, length):
            raise LayoutError(f"{name} can't share an active area with a different finger size")
        own = [source if index % 2 == 0 else drain for index in range(count + 1)]
        if flipped:
            own.reverse()
        if strips and strips[-1] != own[0]:
            raise LayoutError(f"{name} does not share a strip with its neighbour")
        strips += own if not strips else own[1:]
        gates += [gate] * count
        names += [name] * count
    return Segment(length, width, gates, strips, names)
