from dataclasses import dataclass

from . import rules
from .errors import LayoutError
from .primitives import place_via, snap

SPINE_SPACE = 300


@dataclass(frozen=True)
class Spine:
    net: str
    centre: int
    width: int


@dataclass(frozen=True)
class Pin:
    net: str
    box: tuple


def via_array(canvas, layer, x1, y1, x2, y2):
    pitch = rules.VIA + rules.VIA_SPACE
    columns = max(1, (x2 - x1 - rules.VIA) // pitch + 1)
    lines = max(1, (y2 - y1 - rules.VIA) // pitch + 1)
    x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (lines - 1) * pitch / 2)
    for column in range(columns):
        for line in range(lines):
            place_via(canvas, layer, x0 + column * pitch, y0 + line * pitch)


def overhang():
    # how far a track runs past its end vias
    return rules.VIA // 2 + rules.VIA_ENDCAP


def spines_for(nets, x0, order, widths):
    """Vertical Metal2 spines right of x0 for the nets, in the order given, so that matched nets sit side by side."""
    ordered = [net for net in order if net in nets] + sorted(set(nets) - set(order))
    spines = {}
    x = x0
    for net in ordered:
        width = widths.get(net, rules.WIRE)
        spines[net] = Spine(net, x + width // 2, width)
        x += width + SPINE_SPACE
    return spines


def route(canvas, tracks, spines, ports):
    """Join the tracks of each net to its spine, and put a pin on the spine of each port.

    Every track runs on Metal3 from its leftmost via to its net's spine.
    """
    end = overhang()
    nets = {track.net for track in tracks}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise LayoutError(f"ports without a track: {' '.join(missing)}")
    unplaced = sorted(nets - set(spines))
    if unplaced:
        raise LayoutError(f"tracks without a spine: {' '.join(unplaced)}")

    reach = {}
    for track in tracks:
        net, y, width, start = track.net, track.y, track.width, track.x
        centre, spine_width = spines[net].centre, spines[net].width
        if start + end > centre:
            raise LayoutError(f"a {net} track at y {y} starts right of its spine")
        half = width // 2
        canvas.box("metal3", start - end, y - half, centre + max(spine_width // 2, end), y + half)
        inset = 5
        via_array(canvas, "via2", centre - spine_width // 2 + inset, y - half + inset, centre + spine_width // 2 - inset, y + half - inset)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y - max(half, end)), max(high, y + max(half, end)))

    pins = {}
    for net in [net for net in spines if net in nets]:
        centre, width = spines[net].centre, spines[net].width
        low, high = reach[net]
        # a spine of one track still keeps the minimum area, and a port's spine room for its pin
        need = -(-rules.METAL_MIN_AREA // width // 10) * 10
        if net in ports:
            need = max(need, 1200)
        high = max(high, low + need)
        canvas.box("metal2", centre - width // 2, low, centre + width // 2, high)
        if net in ports:
            pin = (centre - width // 2 + 10, high - 1000, centre + width // 2 - 10, high - 200)
            canvas.box("metal2.pin", *pin)
            canvas.label("metal2.label", centre, high - 600, net)
            pins[net] = Pin(net, pin)
    return pins
