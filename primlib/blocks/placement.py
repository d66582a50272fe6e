# ----------------------------------------------------------------------------
# placement.py    placed instances, their pins and the channel drawing
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import rules
from ..assemble import RING_WIDTH
from ..layout import Layout
from ..primitives.switch_dummy import GROUP_GAP
from ..ring import strips
from .channel import STUB, TRACK, TRACK_END, TRACK_PITCH, Pin

ROW_CLEAR = rules.M2_SPACE

# A ring's metal 1 strip is narrower than via1. The via moves towards the
# channel until its inner edge meets the strip's, so that it leaves no notch
# against the ring's sides inside.
RING_VIA = (rules.VIA1 - rules.CONTACT - 2 * rules.MCON_M1) // 2

# the shortest stub runs from a ring on the row's edge to the nearest track
rules.require(STUB * (RING_WIDTH // 2 - RING_VIA + ROW_CLEAR + TRACK // 2 + STUB) >= rules.M3_AREA,
              "metal 3 area of the shortest stub")


# ============================================================================
# Placement
# ============================================================================

@dataclass
class Placed:
    name: str
    layout: Layout
    dx: int
    dy: int
    flip: bool
    ports: dict

    def rect(self, r):
        x0, y0, x1, y1 = r
        if self.flip:
            return (x0 + self.dx, self.dy - y1, x1 + self.dx, self.dy - y0)
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def y(self, y):
        return self.dy - y if self.flip else self.dy + y

    def wells(self):
        """The instance's n-well rectangles in block coordinates."""
        return [self.rect((r.x0, r.y0, r.x1, r.y1)) for r in nwells(self.layout)]


def nwells(layout):
    return [r for r in layout.rects if r.layer == rules.LAYER["nwell"]]


def nwell_edge(layout, side):
    """True when n-well reaches the layout's left or right side."""
    box = layout.bbox()
    wells = nwells(layout)
    if side == "left":
        return any(r.x0 == box[0] for r in wells)
    return any(r.x1 == box[2] for r in wells)


def gap(left, right):
    """Space between neighbours: n-well to n-well, or a ring facing anything."""
    if nwell_edge(left, "right") and nwell_edge(right, "left"):
        return rules.NWELL_SPACE
    return GROUP_GAP


def place_row(names, layouts):
    """x offset of each instance in a row, from x = 0."""
    x, offsets, previous = 0, {}, None
    for name in names:
        layout = layouts[name]
        if previous is not None:
            x += gap(layouts[previous], layout)
        box = layout.bbox()
        offsets[name] = x - box[0]
        x += box[2] - box[0]
        previous = name
    return offsets, x


# ============================================================================
# Pins
# ============================================================================

def bus_pin(net, rect, placed):
    """A metal 2 bus: the stub's via2 sits on a via1 of the bus or clear of it, never half over it."""
    vias = [r for r in placed.layout.rects if r.layer == rules.LAYER["via1"]
            and r.y0 < rect[3] and r.y1 > rect[1] and r.x0 < rect[2] and r.x1 > rect[0]]
    clear = rules.VIA2 // 2
    avoid = []
    for v in vias:
        x0, x1 = v.x0 + placed.dx, v.x1 + placed.dx
        middle = (x0 + x1) // 2
        avoid += [(x0 - clear, middle), (middle, x1 + clear)]
    return Pin(net, rect[0] + placed.dx + TRACK_END, rect[2] + placed.dx - TRACK_END, avoid, placed.name,
               ("bus", placed, (rect[1] + rect[3]) // 2))


def ring_pin(net, inner, placed, side="top"):
    """A ring's metal 1 strip on the side of the layout that faces the channel, flipped or not."""
    x0, y0, x1, y1 = strips(inner, RING_WIDTH)[side]
    return Pin(net, x0 + placed.dx + TRACK_END, x1 + placed.dx - TRACK_END, [], placed.name,
               ("ring", placed, (y0 + y1) // 2))


def pins_of(placed, side="top"):
    """Pins of an instance's metal 2 buses and rings.

    side is the side of the layout that faces the channel, where the rings' pins are.
    """
    found = []
    for port, net in placed.ports.items():
        bus = [p for p in placed.layout.ports if p.name == port and p.layer == rules.LAYER["m2"]]
        for p in bus:
            found.append(bus_pin(net, (p.x0, p.y0, p.x1, p.y1), placed))
    for net, _, ring in placed.layout.rings:
        found.append(ring_pin(placed.ports.get(net, net), ring, placed, side))
    return found


# ============================================================================
# Channel
# ============================================================================

def stub_ends(stub, drawn):
    """y of a stub's via2 on its pin and on its track."""
    kind, owner, local = stub.pin.handle
    y_pin = owner.y(local)
    rect = drawn[stub.segment]
    y_track = (rect[1] + rect[3]) // 2
    if kind == "ring":
        y_pin += RING_VIA if y_track > y_pin else -RING_VIA
    return y_pin, y_track


def draw_channel(out, channel, bottom, across=(), ends=None):
    """A routed channel's tracks from y = bottom, then each stub from its pin's via to its track.

    Tracks of the nets in across run between ends instead of their own.
    A stub of a pin fixed on a metal 3 line is only a via2 on its track.
    Returns each track's rectangle by segment.
    """
    drawn = {}
    for track in channel.tracks:
        y = bottom + TRACK // 2 + track.height * TRACK_PITCH
        x0, x1 = ends if track.net in across else (track.x0, track.x1)
        rect = (x0, y - TRACK // 2, x1, y + TRACK // 2)
        out.add("m2", *rect)
        drawn[track.segment] = rect
    half = STUB // 2
    for stub in channel.stubs:
        if stub.pin.handle[0] == "line":
            rect = drawn[stub.segment]
            out.via2(stub.x, (rect[1] + rect[3]) // 2)
            continue
        y_pin, y_track = stub_ends(stub, drawn)
        if stub.pin.handle[0] == "ring":
            out.via1(stub.x, y_pin, along="x")
        out.add("m3", stub.x - half, min(y_pin, y_track) - half, stub.x + half, max(y_pin, y_track) + half)
        out.via2(stub.x, y_pin)
        out.via2(stub.x, y_track)
    return drawn
