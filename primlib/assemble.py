# ----------------------------------------------------------------------------
# assemble.py    rows on shared buses, and the guard-ring wrapper
# ----------------------------------------------------------------------------

from . import rules
from .device import draw_row
from .layout import Layout
from .ring import draw_ring

RING_WIDTH = 410

NET = {"ptap": "vss", "ntap": "vdd"}


def place_rows(out, placements):
    """Draw rows; each placement is (row, dx, dy, flip, buses in cell y)."""
    for row, dx, dy, flip, buses in placements:
        local = {net: (dy - y if flip else y - dy) for net, y in buses.items()}
        draw_row(row, local)
        out.place(row.layout, dx, dy, flip)


def draw_buses(out, buses, left, right):
    """Metal 2 buses across the whole cell; returns each bus rectangle."""
    half = rules.BUS // 2
    drawn = {}
    for key, y in buses.items():
        out.add("m2", left, y - half, right, y + half)
        drawn[key] = (left, y - half, right, y + half)
    return drawn


def strap(out, x, y_a, y_b):
    """A metal 1 strap joining two buses, with a via on each."""
    half = rules.VIA1 // 2 + rules.VIA1_END
    out.add("m1", x - rules.VIA1 // 2, min(y_a, y_b) - half, x + rules.VIA1 // 2, max(y_a, y_b) + half)
    out.via1(x, y_a)
    out.via1(x, y_b)


def bare(core, name, ports):
    """A core drawn without its ring; the block that places it taps its bulk.

    ports: dict name -> (layer, rect).
    """
    out = Layout(name)
    out.rects.extend(core.rects)
    for net, (layer, rect) in ports.items():
        out.port(net, layer, *rect)
    return out


def wrap(core, name, groups, ports, ties):
    """Surround each device group of a core with its guard ring.

    groups: list of (ring kind, box); ports: dict name -> (layer, rect);
    ties: list of (bus rect, ring kind) for buses that join their ring.
    """
    out = Layout(name)
    out.rects.extend(core.rects)
    rings = {}
    for kind, box in groups:
        inner = (box[0] - rules.CLEAR, box[1] - rules.CLEAR, box[2] + rules.CLEAR, box[3] + rules.CLEAR)
        strip = draw_ring(out, kind, inner, RING_WIDTH)
        rings[kind] = (inner, strip)
        out.rings.append((NET[kind], kind, inner))

    # the ring's contact line runs down the middle of its width
    for bus, kind in ties:
        inner, _ = rings[kind]
        x = inner[0] - RING_WIDTH // 2
        y = (bus[1] + bus[3]) // 2
        out.add("m2", x - rules.VIA1 // 2 - rules.VIA1_END, bus[1], bus[0], bus[3])
        out.via1(x, y)

    for net, (layer, rect) in ports.items():
        out.port(net, layer, *rect)
    for kind, (inner, strip) in rings.items():
        out.port(NET[kind], "m1", *strip)
    return out
