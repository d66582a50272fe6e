# ----------------------------------------------------------------------------
# guard_ring.py    guard ring primitive around an inner box
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import draw_buses, place_rows
from ..device import Row, bus_above, bus_below
from ..layout import Layout
from ..ring import draw_ring

SCHEMA = [
    params.Choice("ring", ("ptap", "ntap")),
    params.Length("inner_w", 4, 200),
    params.Length("inner_h", 5, 200),
    params.Length("width", 0.29, 2),
]

# A ring signed off on its own encloses one minimum device whose bulk only
# the ring taps, so LVS shows that the ring works as a tap.
SAMPLE = {"ptap": "n", "ntap": "p"}


def check(cell, values):
    p = params.check(cell, SCHEMA, values)
    short = "inner_w" if p["inner_w"] <= p["inner_h"] else "inner_h"
    if p[short] > params.MAX_RING_SIDE:
        params.fail(cell, short, p[short] / 1000, "leaves the middle of the ring over 15 um from a tap",
                    f"the shorter of inner_w and inner_h at most {params.MAX_RING_SIDE / 1000:g} um")
    return p


def ports(p):
    return ["probe_drain", "probe_gate", "probe_source", "vss" if p["ring"] == "ptap" else "vdd"]


def ring(cell, p):
    """The bare ring, as a block draws it around a device group."""
    out = Layout(cell)
    strip = draw_ring(out, p["ring"], (0, 0, p["inner_w"], p["inner_h"]), p["width"])
    return out, strip


def sample(cell, p):
    """The sample device, centred in the inner box."""
    out = Layout(cell)
    row = Row(SAMPLE[p["ring"]], rules.MIN_W, rules.MIN_L, ["probe_drain", "probe_source"], ["probe_gate"],
              top="probe_gate")
    buses = {"probe_drain": bus_below(0), "probe_source": bus_below(1), "probe_gate": bus_above(rules.MIN_W)}
    place_rows(out, [(row, 0, 0, False, buses)])
    x0, y0, x1, y1 = out.bbox()
    left, right = x0 - rules.M2_SPACE, x1 + rules.M2_SPACE
    drawn = draw_buses(out, buses, left, right)
    dx = ((p["inner_w"] - (right - left)) // 2 - left) // rules.GRID * rules.GRID
    dy = ((p["inner_h"] - (y1 - y0)) // 2 - y0) // rules.GRID * rules.GRID
    moved = Layout(cell)
    moved.place(out, dx, dy)
    pins = {net: (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy) for net, r in drawn.items()}
    return moved, pins, row


def layout(cell, p):
    out, strip = ring(cell, p)
    device, pins, row = sample(cell, p)
    x0, y0, x1, y1 = device.bbox()
    if x0 < rules.CLEAR or y0 < rules.CLEAR or x1 > p["inner_w"] - rules.CLEAR or y1 > p["inner_h"] - rules.CLEAR:
        params.fail(cell, "inner_w", p["inner_w"] / 1000, "leaves no room for the sample device",
                    "a larger inner box")
    out.rects.extend(device.rects)
    for net, rect in pins.items():
        out.port(net, "m2", *rect)
    out.port(ports(p)[-1], "m1", *strip)
    return out, {"rows": [row]}
