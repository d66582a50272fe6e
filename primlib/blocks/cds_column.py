# ----------------------------------------------------------------------------
# cds_column.py    difference mirror block at a column's foot
# ----------------------------------------------------------------------------

from .. import params, rules
from . import cds_cell, roles
from .channel import STUB, STUB_PITCH, TRACK_PITCH, Pin, route
from ..device import Row
from ..layout import Layout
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

# Tiers of each side of the one channel, nearest first. The upper tiers
# are flipped to face it, and the far tier's stubs cross the near one.
LOWER = [["xmirror"]]
UPPER = [["xconnect", "xdevices", "xhold", "xdeliver"], ["xcomp"]]


# col1, out and the read pair belong to one column, so their tracks stop
# short of the sides; the biases and supplies cross to the next column,
# vss last as the channel's shield net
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
    """The block's own devices, drawn as revision 1 draws its own."""
    return cds_cell.devices(cell, sizes, device_groups)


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


def least_width(layouts):
    """Narrowest block in nm: its widest tier with the side margins."""
    return max(place_row(tier, layouts)[1] + 2 * tier_edge(tier, layouts) for tier in LOWER + UPPER)


def _centred(tier, layouts, width):
    """x offset of each instance of a tier, the tier centred in the block."""
    offsets, extent = place_row(tier, layouts)
    edge = tier_edge(tier, layouts)
    shift = edge + (width - 2 * edge - extent) // (2 * rules.GRID) * rules.GRID
    return {name: dx + shift for name, dx in offsets.items()}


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


def layout(cell, sizes, parts):
    """The block; parts maps each role to its primitive module, parameters and layout."""
    layouts, nets, rows = instances(sizes, parts)
    width = sizes["width"]
    least = least_width(layouts)
    if width < least:
        params.fail(cell, "width", width / 1000, "is narrower than the block's widest tier",
                    f"at least {least / 1000:g} um")

    # lower tiers downwards from y = 0, the near tier's top on it
    placed = {}
    edge = 0
    for tier in LOWER:
        offsets = _centred(tier, layouts, width)
        for name in tier:
            placed[name] = Placed(name, layouts[name], offsets[name], edge - layouts[name].bbox()[3], False,
                                  nets[name])
        edge = min(p.dy + p.layout.bbox()[1] for p in placed.values()) - TIER_GAP
    for tier in UPPER:
        offsets = _centred(tier, layouts, width)
        for name in tier:
            placed[name] = Placed(name, layouts[name], offsets[name], 0, True, nets[name])

    # channel; the column lines are pins at their own x
    names = [name for tier in LOWER + UPPER for name in tier]
    pins = [pin for name in names for pin in pins_of(placed[name])]
    _check_lines(cell, pins, sizes)
    pins += [_line_pin(net, sizes[f"{net}_x"]) for net in LINES]
    channel = route(pins, 0, width, SPANNING, (), "vss")
    bottom = ROW_CLEAR
    top = bottom + channel.heights * TRACK_PITCH - rules.M2_SPACE

    # upper tiers upwards from the channel, each flipped about its own top
    edge = top + ROW_CLEAR
    for tier in UPPER:
        for name in tier:
            placed[name].dy = edge + layouts[name].bbox()[3]
        edge = max(placed[name].dy - layouts[name].bbox()[1] for name in tier) + TIER_GAP

    out = Layout(cell)
    for p in placed.values():
        out.place(p.layout, p.dx, p.dy, p.flip)
    for tier in LOWER + UPPER:
        if tier_edge(tier, layouts) == 0:
            _wells_to_sides(out, [placed[name] for name in tier], width)

    drawn = draw_channel(out, channel, bottom)
    half = STUB // 2

    # column lines over the block's full height
    _, y0, _, y1 = out.bbox()
    lines = {}
    for net in LINES:
        x = sizes[f"{net}_x"]
        lines[net] = (x - half, y0 - IMPLANT, x + half, y1 + IMPLANT)
        out.add("m3", *lines[net])

    # ports in the schematic's order, inner nets as plain labels
    for net in PORTS:
        if net in lines:
            out.port(net, "m3", *lines[net])
        else:
            out.port(net, "m2", *drawn[net])
    for track in channel.tracks:
        if track.net not in PORTS:
            out.label(track.net, "m2", *drawn[track.segment])

    info = {"rows": rows, "channel": channel, "placed": placed, "tracks": drawn, "lines": lines,
            "channel_y": (bottom, top), "least_width": least}
    return out, info
