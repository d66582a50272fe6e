# ----------------------------------------------------------------------------
# cds_cell.py    dual current-memory CDS cell block
# ----------------------------------------------------------------------------

from .. import params, rules
from . import roles
from ..assemble import RING_WIDTH, draw_buses, place_rows, wrap
from .channel import STUB, TRACK_PITCH, route
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout
from ..primitives.switch_dummy import GROUP_GAP
from .placement import ROW_CLEAR, Placed, draw_channel, pins_of, place_row, stub_ends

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


# ============================================================================
# Own devices
# ============================================================================

def device_groups(sizes):
    """Rows of the NMOS group and of the PMOS group; the load is diode-connected in li."""
    nmos = [
        Row("n", sizes["w_load"], sizes["l_load"], ["load", "vss"], ["load"], tie="load"),
        Row("n", sizes["w_follower"], sizes["l_follower"], ["follower_drain", "mirror_gate"], ["mirror_in"],
            top="mirror_in"),
        Row("n", sizes["w_sink"], sizes["l_sink"], ["mirror_gate", "sink_drain"], ["vbn"], top="vbn"),
        Row("n", sizes["w_enable"], sizes["l_enable"], ["sink_drain", "vss"], ["r1"], top="r1"),
    ]
    pmos = [Row("p", sizes["w_enable"], sizes["l_enable"], ["follower_drain", "vdd"], ["r1_b"], top="r1_b")]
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
# Channel edges
# ============================================================================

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
    pins = [pin for name in LOWER + UPPER for pin in pins_of(placed[name], INNER)]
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
        y_far, _ = stub_ends(shield.guards, drawn)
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
