# ----------------------------------------------------------------------------
# cds_cell.py    dual current-memory CDS cell block
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import params, rules
from . import roles
from ..assemble import RING_WIDTH, draw_buses, place_rows, wrap
from .channel import STUB, TRACK, TRACK_END, TRACK_PITCH, Pin, route
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout
from ..ring import strips
from ..primitives.switch_dummy import GROUP_GAP

# primitive instance each role of the block is built from
ROLES = {
    "core":         "mirror_ncas",
    "switch":       "switch_dummy",
    "mirror":       "pair_inter",
    "storage":      "storage_array",
    "compensation": "storage_array",
}

# the benches' column bias, rendered with the same sizes
BIAS = "cds_bias"

SCHEMA = [
    params.Length("w_load", 0.42, 10, kit_low=0.42),
    params.Length("l_load", 0.15, 20, kit_low=0.15),
    params.Length("w_follower", 0.42, 10, kit_low=0.42),
    params.Length("l_follower", 0.15, 10, kit_low=0.15),
    params.Length("w_sink", 0.42, 10, kit_low=0.42),
    params.Length("l_sink", 0.15, 10, kit_low=0.15),
    params.Length("w_enable", 0.42, 10, kit_low=0.42),
    params.Length("l_enable", 0.15, 2, kit_low=0.15),
]

PORTS = ["in", "out", "w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b",
         "r1", "r1_b", "r2", "r2_b", "vcasc", "vbn", "vpb", "vdd", "vss"]

# the mirror is a pfet pair with one gate net, and the storage arrays keep
# their plates on vss, so the template's pin lists hold
REQUIRED = {
    "core":         {"ring": "own"},
    "switch":       {"ring": "own"},
    "mirror":       {"type": "p", "gates": "common"},
    "storage":      {"plate": "vss", "ring": "own"},
    "compensation": {"plate": "vss", "ring": "own"},
}


def check(cell, values, instances):
    """Check the block's own sizes and the instances its roles name.

    instances maps each instance name of the cell list to (primitive, values).
    """
    return roles.check(cell, values, instances, SCHEMA, ROLES, REQUIRED)


# ============================================================================
# Layout plan
# ============================================================================

# instance, role and the nets on its ports in the template's order; the
# block's own devices are the instance xdevices
INSTANCES = {
    "xcore":     ("core",         ["casc1", "casc2", "drain1", "drain2", "gate1", "gate2", "vcasc", "vss"]),
    "xstore1":   ("storage",      ["gate1", "vss"]),
    "xstore2":   ("storage",      ["gate2", "vss"]),
    "xinput1":   ("switch",       ["in", "casc1", "w1", "w1_b", "vdd", "vss"]),
    "xinput2":   ("switch",       ["in", "casc2", "w2", "w2_b", "vdd", "vss"]),
    "xsample1":  ("switch",       ["casc1", "gate1", "s1", "s1_b", "vdd", "vss"]),
    "xsample2":  ("switch",       ["casc2", "gate2", "s2", "s2_b", "vdd", "vss"]),
    "xpark":     ("switch",       ["in", "load", "park", "park_b", "vdd", "vss"]),
    "xread1":    ("switch",       ["casc1", "mirror_in", "r1", "r1_b", "vdd", "vss"]),
    "xread2":    ("switch",       ["casc2", "out", "r2", "r2_b", "vdd", "vss"]),
    "xmirror":   ("mirror",       ["mirror_a", "mirror_b", "mirror_gate", "vdd", "vdd"]),
    "xconnect":  ("switch",       ["mirror_a", "mirror_in", "r1", "r1_b", "vdd", "vss"]),
    "xdeliver":  ("switch",       ["mirror_b", "out", "r1", "r1_b", "vdd", "vss"]),
    "xhold":     ("switch",       ["vpb", "mirror_gate", "r1_b", "r1", "vdd", "vss"]),
    "xcomp":     ("compensation", ["mirror_in", "vss"]),
}

# rows left to right; the upper row is flipped and faces the lower one
# across the channel, the storage arrays over the memories
LOWER = ["xinput1", "xcore", "xinput2", "xread1", "xread2", "xconnect", "xdeliver", "xcomp"]
UPPER = ["xsample1", "xstore1", "xstore2", "xsample2", "xpark", "xmirror", "xhold", "xdevices"]

# nets that stay inside one instance
INNER = ("drain1", "drain2")

STORAGE = ["gate1", "gate2"]

# nets of the own devices that stay inside them
OWN_INNER = ("follower_drain", "sink_drain")

# every port but in and out crosses the whole cell, so that cells abut in a
# row; vss is last, next to the storage tracks, as their lower shield
SPANNING = [net for net in PORTS[2:] if net != "vss"] + ["vss"]

ROW_CLEAR = rules.M2_SPACE

# A ring's metal 1 strip is narrower than via1. The via moves towards the
# channel until its inner edge meets the strip's, so that it leaves no notch
# against the ring's sides inside.
RING_VIA = (rules.VIA1 - rules.CONTACT - 2 * rules.MCON_M1) // 2

# the shortest stub runs from a ring on the row's edge to the nearest track
rules.require(STUB * (RING_WIDTH // 2 - RING_VIA + ROW_CLEAR + TRACK // 2 + STUB) >= rules.M3_AREA,
              "metal 3 area of the shortest stub")


# ============================================================================
# Own devices
# ============================================================================

def device_groups(s):
    """Rows of the NMOS group and of the PMOS group; the load is diode-connected in li."""
    nmos = [
        Row("n", s["w_load"], s["l_load"], ["load", "vss"], ["load"], tie="load"),
        Row("n", s["w_follower"], s["l_follower"], ["follower_drain", "mirror_gate"], ["mirror_in"], top="mirror_in"),
        Row("n", s["w_sink"], s["l_sink"], ["mirror_gate", "sink_drain"], ["vbn"], top="vbn"),
        Row("n", s["w_enable"], s["l_enable"], ["sink_drain", "vss"], ["r1"], top="r1"),
    ]
    pmos = [Row("p", s["w_enable"], s["l_enable"], ["follower_drain", "vdd"], ["r1_b"], top="r1_b")]
    return [("ptap", nmos), ("ntap", pmos)]


def devices(cell, sizes, groups=None):
    """The block's own devices, each group in its own ring, the follower drain on one bus across both.

    groups gives the rows of each group from the sizes; the default is this block's.
    """
    body = Layout(cell)
    made = (groups or device_groups)(sizes)
    island_gap = 2 * rules.VIA1 + 2 * rules.M1_SPACE
    ring_gap = 2 * (rules.CLEAR + RING_WIDTH) + rules.NWELL_NTAP + GROUP_GAP
    diffusions = [list(dict.fromkeys(net for row in rows for net in row.diffusions)) for _, rows in made]
    shared = [net for net in diffusions[0] if all(net in other for other in diffusions[1:])]
    x, groups, ties, pins, rows = 0, [], [], [], []
    for (kind, group_rows), nets in zip(made, diffusions):
        below = shared + [net for net in nets if net not in shared]
        above = list(dict.fromkeys(row.top for row in group_rows if row.top))
        tallest = max(row.width for row in group_rows)
        buses = {net: bus_below(i) for i, net in enumerate(below)}
        buses.update({net: bus_above(tallest, i) for i, net in enumerate(above)})

        # islands left to right
        group = Layout(cell)
        placements = []
        for row in group_rows:
            used = {net: y for net, y in buses.items() if net in row.diffusions or net in row.gates}
            placements.append((row, x, 0, False, used))
            x += row_width(row) + island_gap
        place_rows(group, placements)
        box = group.bbox()
        drawn = draw_buses(group, {net: y for net, y in buses.items() if net not in shared}, box[0], box[2])
        body.rects.extend(group.rects)
        groups.append((kind, box))

        # the body net's bus joins the ring
        tie = {"ptap": "vss", "ntap": "vdd"}[kind]
        ties.append((drawn[tie], kind))
        pins += [(net, rect) for net, rect in drawn.items() if net != tie and net not in OWN_INNER]
        rows += group_rows
        x = x - island_gap + ring_gap

    # shared buses cross the rings between the groups
    draw_buses(body, {net: bus_below(i) for i, net in enumerate(shared)}, groups[0][1][0], groups[-1][1][2])

    out = wrap(body, cell, groups, {}, ties)
    for net, rect in pins:
        out.port(net, "m2", *rect)
    return out, rows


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


def _nwell_edge(layout, side):
    box = layout.bbox()
    wells = [r for r in layout.rects if r.layer == rules.LAYER["nwell"]]
    if side == "left":
        return any(r.x0 == box[0] for r in wells)
    return any(r.x1 == box[2] for r in wells)


def gap(left, right):
    """Space between neighbours: n-well to n-well, or a ring facing anything."""
    if _nwell_edge(left, "right") and _nwell_edge(right, "left"):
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

def _bus_pin(net, rect, placed, layout):
    """A metal 2 bus: the stub's via2 sits on a via1 of the bus or clear of it, never half over it."""
    vias = [r for r in layout.rects if r.layer == rules.LAYER["via1"]
            and r.y0 < rect[3] and r.y1 > rect[1] and r.x0 < rect[2] and r.x1 > rect[0]]
    clear = rules.VIA2 // 2
    avoid = []
    for v in vias:
        x0, x1 = v.x0 + placed.dx, v.x1 + placed.dx
        middle = (x0 + x1) // 2
        avoid += [(x0 - clear, middle), (middle, x1 + clear)]
    return Pin(net, rect[0] + placed.dx + TRACK_END, rect[2] + placed.dx - TRACK_END, avoid, placed.name,
               ("bus", placed, (rect[1] + rect[3]) // 2))


def _ring_pin(net, inner, placed):
    """A ring's metal 1 strip on the channel side: the unflipped top, or the flipped one's."""
    x0, y0, x1, y1 = strips(inner, RING_WIDTH)["top"]
    return Pin(net, x0 + placed.dx + TRACK_END, x1 + placed.dx - TRACK_END, [], placed.name,
               ("ring", placed, (y0 + y1) // 2))


def facing(placed):
    """x spans of the storage buses of an instance with no metal 2 between them and the channel."""
    m2 = [r for r in placed.layout.rects if r.layer == rules.LAYER["m2"]]
    spans = []
    for p in placed.layout.ports:
        if placed.ports.get(p.name) not in STORAGE or p.layer != rules.LAYER["m2"]:
            continue
        if not any(r.y0 >= p.y1 and r.x0 < p.x1 and r.x1 > p.x0 for r in m2):
            spans.append((p.x0 + placed.dx, p.x1 + placed.dx))
    return spans


def pins_of(placed):
    found = []
    for port, net in placed.ports.items():
        if net in INNER:
            continue
        bus = [p for p in placed.layout.ports if p.name == port and p.layer == rules.LAYER["m2"]]
        for p in bus:
            found.append(_bus_pin(net, (p.x0, p.y0, p.x1, p.y1), placed, placed.layout))
    for net, _, inner in placed.layout.rings:
        found.append(_ring_pin(placed.ports.get(net, net), inner, placed))
    return found


# ============================================================================
# Block
# ============================================================================

def instances(sizes, parts):
    """Each instance's layout and the block net on each of its ports."""
    layouts, nets = roles.wire(INSTANCES, parts)
    own, rows = devices("xdevices", sizes)
    layouts["xdevices"] = own
    nets["xdevices"] = {p.name: p.name for p in own.ports}
    return layouts, nets, rows


def _stub_ends(stub, drawn):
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
        y_pin, y_track = _stub_ends(stub, drawn)
        if stub.pin.handle[0] == "ring":
            out.via1(stub.x, y_pin, along="x")
        out.add("m3", stub.x - half, min(y_pin, y_track) - half, stub.x + half, max(y_pin, y_track) + half)
        out.via2(stub.x, y_pin)
        out.via2(stub.x, y_track)
    return drawn


def layout(cell, sizes, parts):
    """The block; parts maps each role to its primitive module, parameters and layout."""
    layouts, nets, rows = instances(sizes, parts)

    # rows in x, the storage arrays' gap over the middle of the memories
    lower, lower_end = place_row(LOWER, layouts)
    upper, upper_end = place_row(UPPER, layouts)
    core = layouts["xcore"].bbox()
    middle = lower["xcore"] + (core[0] + core[2]) // 2
    store1, store2 = layouts["xstore1"].bbox(), layouts["xstore2"].bbox()
    gap_middle = (upper["xstore1"] + store1[2] + upper["xstore2"] + store2[0]) // 2
    shift = (middle - gap_middle) // rules.GRID * rules.GRID
    lower = {name: dx - min(shift, 0) for name, dx in lower.items()}
    upper = {name: dx + max(shift, 0) for name, dx in upper.items()}
    lower_end -= min(shift, 0)
    upper_end += max(shift, 0)

    # the lower row's top on y = 0
    placed = {}
    for name, dx in lower.items():
        placed[name] = Placed(name, layouts[name], dx, -layouts[name].bbox()[3], False, nets[name])
    for name, dx in upper.items():
        placed[name] = Placed(name, layouts[name], dx, 0, True, nets[name])
    left, right = 0, max(lower_end, upper_end)

    # channel
    pins = [pin for name in LOWER + UPPER for pin in pins_of(placed[name])]
    edges = {"bottom": [span for name in LOWER for span in facing(placed[name])],
             "top": [span for name in UPPER for span in facing(placed[name])]}
    channel = route(pins, left, right, SPANNING, STORAGE, "vss", edges)
    bottom = ROW_CLEAR
    top = bottom + channel.heights * TRACK_PITCH - rules.M2_SPACE
    for name in UPPER:
        placed[name].dy = top + ROW_CLEAR + layouts[name].bbox()[3]

    out = Layout(cell)
    for p in placed.values():
        out.place(p.layout, p.dx, p.dy, p.flip)

    drawn = draw_channel(out, channel, bottom)
    half = STUB // 2

    # storage shields, from their vss track to the storage pin's end, with
    # no via there
    landed = set()
    for shield in channel.shields:
        y_far, _ = _stub_ends(shield.guards, drawn)
        rect = drawn[shield.segment]
        y_track = (rect[1] + rect[3]) // 2
        out.add("m3", shield.x - half, min(y_far, y_track) - half, shield.x + half, max(y_far, y_track) + half)
        if (shield.x, shield.segment) not in landed:
            out.via2(shield.x, y_track)
            landed.add((shield.x, shield.segment))

    # ports in the schematic's order, inner nets as plain labels
    for net in PORTS:
        out.port(net, "m2", *drawn[net])
    for net in INNER:
        bus = next(p for p in layouts["xcore"].ports if p.name == net)
        out.label(net, "m2", *placed["xcore"].rect((bus.x0, bus.y0, bus.x1, bus.y1)))
    for track in channel.tracks:
        if track.role != "shield" and track.net not in PORTS:
            out.label(track.net, "m2", *drawn[track.segment])

    info = {"rows": rows, "channel": channel, "placed": placed, "tracks": drawn,
            "channel_y": (bottom, top)}
    return out, info
