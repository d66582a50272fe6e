# ----------------------------------------------------------------------------
# cds_column.py    difference mirror block at a column's foot
# ----------------------------------------------------------------------------

from .. import params, rules
from . import roles
from ..assemble import RING_WIDTH, draw_buses, place_rows, wrap
from .channel import STUB, STUB_PITCH, TRACK_PITCH, Pin, route
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout
from ..primitives.switch_dummy import GROUP_GAP
from .placement import ROW_CLEAR, Placed, draw_channel, nwell_edge, pins_of, place_row

# primitive instance each role of the block is built from
ROLES = {
    "switch":       "switch_dummy",
    "mirror":       "pair_inter",
    "compensation": "storage_array",
}

# own device sizes, then the width and the x of the pixel's column lines
# from the block's left side
SCHEMA = [
    params.Length("w_follower", 0.42, 10, kit_low=0.42),
    params.Length("l_follower", 0.15, 10, kit_low=0.15),
    params.Length("w_sink", 0.42, 10, kit_low=0.42),
    params.Length("l_sink", 0.15, 10, kit_low=0.15),
    params.Length("w_enable", 0.42, 10, kit_low=0.42),
    params.Length("l_enable", 0.15, 2, kit_low=0.15),
    params.Length("width", 10, 200),
    params.Length("col1_x", 0, 200),
    params.Length("out_x", 0, 200),
]

PORTS = ["col1", "out", "rd", "rd_b", "vbn", "vpb", "vdd", "vss"]

# the benches' column bias replicates the sink and the mirror
BIAS = "cds_bias"

# cmos switches, a pfet mirror with one gate net and a compensation plate
# on vss, so that the template's pin lists hold
REQUIRED = {
    "switch":       {"type": "cmos", "ring": "own"},
    "mirror":       {"type": "p", "gates": "common"},
    "compensation": {"plate": "vss", "ring": "own"},
}

# the column lines of the pixel run over the block on metal 3
LINES = ("col1", "out")

# A line keeps half the metal 3 spacing off the block's side, so that the
# next column's line may do the same.
LINE_EDGE = STUB // 2 + rules.M3_SPACE // 2

# Every instance keeps half the n-well spacing off the block's sides, so
# that blocks of neighbouring columns abut. A tier with n-well on both its
# sides goes to the sides, as its well merges with the next column's.
EDGE = -(-rules.NWELL_SPACE // (2 * rules.GRID)) * rules.GRID


def tier_edge(tier, layouts):
    """Margin of a tier at each side of the block."""
    if nwell_edge(layouts[tier[0]], "left") and nwell_edge(layouts[tier[-1]], "right"):
        return 0
    return EDGE


def check(cell, values, instances):
    """Check the block's own sizes, the line positions and the instances its roles name.

    instances maps each instance name of the cell list to (primitive, values).
    """
    p = roles.check(cell, values, instances, SCHEMA, ROLES, REQUIRED)
    width = p["width"]
    if p["col1_x"] < LINE_EDGE:
        params.fail(cell, "col1_x", p["col1_x"] / 1000, "puts the col1 line over the block's left side",
                    f"at least {LINE_EDGE / 1000:g} um")
    if p["out_x"] > width - LINE_EDGE:
        params.fail(cell, "out_x", p["out_x"] / 1000, "puts the out line over the block's right side",
                    f"at most width - {LINE_EDGE / 1000:g} um = {(width - LINE_EDGE) / 1000:g} um")
    if p["out_x"] - p["col1_x"] < STUB_PITCH:
        params.fail(cell, "out_x", p["out_x"] / 1000, "leaves less than the metal 3 pitch to the col1 line",
                    f"at least col1_x + {STUB_PITCH / 1000:g} um = {(p['col1_x'] + STUB_PITCH) / 1000:g} um")
    return p


# ============================================================================
# Layout plan
# ============================================================================

# instance, role and the nets on its ports in the template's order; the
# block's own devices are the instance xdevices
INSTANCES = {
    "xmirror":  ("mirror",       ["mirror_a", "mirror_b", "mirror_gate", "vdd", "vdd"]),
    "xconnect": ("switch",       ["mirror_a", "col1", "rd", "rd_b", "vdd", "vss"]),
    "xdeliver": ("switch",       ["mirror_b", "out", "rd", "rd_b", "vdd", "vss"]),
    "xhold":    ("switch",       ["vpb", "mirror_gate", "rd_b", "rd", "vdd", "vss"]),
    "xcomp":    ("compensation", ["col1", "vss"]),
}

# Arrangements in order of preference, the first whose tiers fit the width
# being drawn. Each is a list of channels from the bottom up, with the tiers
# below and above each channel, nearest first. Every instance faces its
# channel, and a far tier's stubs cross the near ones.
WIDE = [
    ([["xmirror"]], [["xconnect", "xdevices", "xhold", "xdeliver"], ["xcomp"]]),
]

# At a narrow pitch the switches and own devices are split into tiers. A
# channel 20 um wide has room for about 30 stubs at the stub pitch, fewer
# than the block's 32 pins and two lines, so a second channel serves the
# hold switch, the own devices and the compensation. The nets that both
# channels carry run between them on metal 3 risers.
NARROW = [
    ([["xmirror"]], [["xconnect", "xdeliver"]]),
    ([["xdevices"], ["xhold"]], [["xcomp"]]),
]

ARRANGEMENTS = [WIDE, NARROW]


# col1, out and the read pair belong to one column, so their tracks stop
# short of the sides; the biases and supplies cross to the next column
SPANNING = ["vbn", "vpb", "vdd", "vss"]

# tiers of one side keep the n-well spacing, whichever wells face
TIER_GAP = rules.NWELL_SPACE

# Magic writes nsdm and psdm this far round diffusion and taps (nsd.5a,
# psd.5a). The lines run that far past the drawn shapes, so that they reach
# the written cell's top and bottom, where the pixel's lines meet them.
IMPLANT = 125


# ============================================================================
# Own devices
# ============================================================================

# the follower and sink join inside the block only
OWN_INNER = ("follower_drain", "sink_drain")


def device_groups(sizes):
    """Rows of the NMOS group and of the PMOS group."""
    nmos = [
        Row("n", sizes["w_follower"], sizes["l_follower"], ["follower_drain", "mirror_gate"], ["col1"], top="col1"),
        Row("n", sizes["w_sink"], sizes["l_sink"], ["mirror_gate", "sink_drain"], ["vbn"], top="vbn"),
        Row("n", sizes["w_enable"], sizes["l_enable"], ["sink_drain", "vss"], ["rd"], top="rd"),
    ]
    pmos = [Row("p", sizes["w_enable"], sizes["l_enable"], ["follower_drain", "vdd"], ["rd_b"], top="rd_b")]
    return [("ptap", nmos), ("ntap", pmos)]


def devices(cell, sizes):
    """The block's own devices, each group in its own ring, the follower drain on one bus across both."""
    body = Layout(cell)
    made = device_groups(sizes)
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
# Block
# ============================================================================

def instances(sizes, parts):
    """Each instance's layout and the block net on each of its ports."""
    layouts, nets = roles.wire(INSTANCES, parts)
    own, rows = devices("xdevices", sizes)
    layouts["xdevices"] = own
    nets["xdevices"] = {p.name: p.name for p in own.ports}
    return layouts, nets, rows


def _wells_to_sides(out, tier, width):
    """n-well from a tier's outer wells to the block's sides, where the next column's meets it."""
    for item, side in ((tier[0], "left"), (tier[-1], "right")):
        wells = item.wells()
        if side == "left":
            edge = min(r[0] for r in wells)
            for r in (r for r in wells if r[0] == edge):
                if edge > 0:
                    out.add("nwell", 0, r[1], edge, r[3])
        else:
            edge = max(r[2] for r in wells)
            for r in (r for r in wells if r[2] == edge):
                if edge < width:
                    out.add("nwell", edge, r[1], width, r[3])


def tiers(plan):
    """Every tier of an arrangement, channel by channel, lower tiers first."""
    return [tier for lower, upper in plan for tier in lower + upper]


def widest(plan, layouts):
    """Widest tier of an arrangement in nm, with its side margins."""
    return max(place_row(tier, layouts)[1] + 2 * tier_edge(tier, layouts) for tier in tiers(plan))


def least_width(layouts):
    """Narrowest block in nm: the widest tier of the narrowest arrangement."""
    return min(widest(plan, layouts) for plan in ARRANGEMENTS)


def arrangement(layouts, width):
    """The first arrangement whose tiers all fit the width, or None."""
    return next((plan for plan in ARRANGEMENTS if widest(plan, layouts) <= width), None)


def _centred(tier, layouts, width):
    """x offset of each instance of a tier, the tier centred in the block."""
    offsets, extent = place_row(tier, layouts)
    edge = tier_edge(tier, layouts)
    shift = edge + (width - 2 * edge - extent) // (2 * rules.GRID) * rules.GRID
    return {name: dx + shift for name, dx in offsets.items()}


def faces_bottom(layout):
    """True when every metal 2 port of an instance lies below its middle, which then faces the channel."""
    _, y0, _, y1 = layout.bbox()
    buses = [p for p in layout.ports if p.layer == rules.LAYER["m2"]]
    return bool(buses) and all(p.y0 + p.y1 < y0 + y1 for p in buses)


def _face(placed, edge, below):
    """Move a placed instance so that its channel side lies on edge, the instance below or above it."""
    box = placed.layout.bbox()
    bottom = faces_bottom(placed.layout)
    placed.flip = bottom == below
    if below:
        placed.dy = edge + box[1] if bottom else edge - box[3]
    else:
        placed.dy = edge - box[1] if bottom else edge + box[3]


def _extent(placed):
    """Lowest and highest y of a placed instance."""
    _, y0, _, y1 = placed.rect(placed.layout.bbox())
    return y0, y1


def _line_pin(net, x):
    """A column line as a pin fixed at its x; its stub is a via2 on the track."""
    return Pin(net, x, x, [], "line", ("line", None, 0))


def _check_lines(cell, pins, sizes):
    """Refuse a line that leaves a pin no room for its stub, the line being a stub too."""
    for net in LINES:
        x = sizes[f"{net}_x"]
        for pin in pins:
            if x - STUB_PITCH < pin.low and pin.high < x + STUB_PITCH:
                params.fail(cell, f"{net}_x", x / 1000,
                            f"puts the {net} line over the whole {pin.net} pin of {pin.owner}",
                            f"at least {STUB_PITCH / 1000:g} um off {pin.low / 1000:g} um to {pin.high / 1000:g} um")


def _riser_pin(net, low, high):
    """A riser as a pin: free over a range in the first channel it joins, fixed at its x in the others."""
    return Pin(net, low, high, [], "riser", ("line", None, 0))


def _route(pins, sizes, width):
    """Each channel routed in turn from its pins, and the x of every riser.

    A net with pins in more than one channel gets a riser, which the first
    of them places among its stubs and the others take at that x. The riser
    keeps a stub pitch off every pin of the channels above that is too
    narrow to make room for it. Lines and risers that cross a channel
    without a pin of their net there are holes in every pin of that channel.
    """
    nets = [{pin.net for pin in found} for found in pins]
    shared = [net for net in dict.fromkeys(pin.net for found in pins for pin in found)
              if net not in LINES and sum(net in group for group in nets) > 1]
    channels, risers = [], {}
    for k, found in enumerate(pins):
        found = list(found)
        holes = []
        for net in LINES:
            x = sizes[f"{net}_x"]
            if net in nets[k]:
                found.append(_line_pin(net, x))
            else:
                holes.append(x)
        for net in shared:
            joined = [j for j, group in enumerate(nets) if net in group]
            if not joined[0] <= k <= joined[-1]:
                continue
            if net not in risers:
                riser = _riser_pin(net, LINE_EDGE, width - LINE_EDGE)
                riser.avoid = [(pin.low - STUB_PITCH, pin.high + STUB_PITCH) for j in range(k + 1, joined[-1] + 1)
                               for pin in pins[j] if pin.high - pin.low < 2 * STUB_PITCH]
                found.append(riser)
            elif net in nets[k]:
                found.append(_riser_pin(net, risers[net], risers[net]))
            else:
                holes.append(risers[net])
        for pin in found:
            pin.avoid = pin.avoid + [(x - STUB_PITCH, x + STUB_PITCH) for x in holes]

        spanning = [net for net in SPANNING if net in nets[k]]
        channel = route(found, 0, width, spanning)
        for stub in channel.stubs:
            if stub.pin.owner == "riser":
                risers.setdefault(stub.pin.net, stub.x)
        channels.append(channel)
    return channels, risers


def layout(cell, sizes, parts):
    """The block; parts maps each role to its primitive module, parameters and layout."""
    layouts, nets, rows = instances(sizes, parts)
    width = sizes["width"]
    least = least_width(layouts)
    plan = arrangement(layouts, width)
    if plan is None:
        params.fail(cell, "width", width / 1000, "is narrower than the block's widest tier",
                    f"at least {least / 1000:g} um")

    # tiers centred in x, each instance facing its channel with the side that holds its pins
    placed = {}
    for tier in tiers(plan):
        offsets = _centred(tier, layouts, width)
        for name in tier:
            placed[name] = Placed(name, layouts[name], offsets[name], 0, False, nets[name])
    sides = {name: "bottom" if faces_bottom(layouts[name]) else "top" for name in placed}

    # channels, with the column lines as pins at their own x
    pins = [[pin for tier in lower + upper for name in tier for pin in pins_of(placed[name], side=sides[name])]
            for lower, upper in plan]
    _check_lines(cell, [pin for found in pins for pin in found], sizes)
    channels, risers = _route(pins, sizes, width)

    # first channel's lower tiers downwards from y = 0, the near tier's top on it
    edge = 0
    for tier in plan[0][0]:
        for name in tier:
            _face(placed[name], edge, below=True)
        edge = min(_extent(placed[name])[0] for name in tier) - TIER_GAP

    # each channel over its lower tiers, its upper tiers upwards from it
    spans = []
    for k, ((lower, upper), channel) in enumerate(zip(plan, channels)):
        bottom = ROW_CLEAR
        if k:
            for tier in reversed(lower):
                top = edge + max(layouts[name].bbox()[3] - layouts[name].bbox()[1] for name in tier)
                for name in tier:
                    _face(placed[name], top, below=True)
                edge = top + TIER_GAP
            bottom = edge - TIER_GAP + ROW_CLEAR
        top = bottom + channel.heights * TRACK_PITCH - rules.M2_SPACE
        spans.append((bottom, top))
        edge = top + ROW_CLEAR
        for tier in upper:
            for name in tier:
                _face(placed[name], edge, below=False)
            edge = max(_extent(placed[name])[1] for name in tier) + TIER_GAP

    out = Layout(cell)
    for p in placed.values():
        out.place(p.layout, p.dx, p.dy, p.flip)
    for tier in tiers(plan):
        if tier_edge(tier, layouts) == 0:
            _wells_to_sides(out, [placed[name] for name in tier], width)

    drawn = [draw_channel(out, channel, bottom) for channel, (bottom, _) in zip(channels, spans)]
    half = STUB // 2

    # risers from track to track
    rises = {}
    for net, x in risers.items():
        heights = [(tracks[net][1] + tracks[net][3]) // 2 for tracks in drawn if net in tracks]
        rises[net] = (x - half, min(heights) - half, x + half, max(heights) + half)
        out.add("m3", *rises[net])

    # column lines over the block's full height
    _, y0, _, y1 = out.bbox()
    lines = {}
    for net in LINES:
        x = sizes[f"{net}_x"]
        lines[net] = (x - half, y0 - IMPLANT, x + half, y1 + IMPLANT)
        out.add("m3", *lines[net])

    # ports in the schematic's order, each on the lowest channel with its
    # net, and inner nets as plain labels
    for net in PORTS:
        if net in lines:
            out.port(net, "m3", *lines[net])
        else:
            out.port(net, "m2", *next(tracks[net] for tracks in drawn if net in tracks))
    for channel, tracks in zip(channels, drawn):
        for track in channel.tracks:
            if track.net not in PORTS:
                out.label(track.net, "m2", *tracks[track.segment])

    info = {"rows": rows, "channel": channels[0], "channels": channels, "placed": placed, "tracks": drawn[0],
            "channel_tracks": drawn, "lines": lines, "risers": rises, "channel_y": spans[0], "channel_spans": spans,
            "arrangement": plan, "least_width": least}
    return out, info
