# ----------------------------------------------------------------------------
# cds_pair.py    one pixel on its column block, revision 2
# ----------------------------------------------------------------------------

from .. import params, rules
from ..layout import Layout, Rect
from . import roles
from .cds_column import IMPLANT
from .channel import RouteError

# block each role is placed from
ROLES = {
    "pixel":  "cds_pixel",
    "column": "cds_column",
}

# the benches' column bias replicates the column's sink and mirror
BIAS = "cds_bias"
BIAS_FROM = "column"

PORTS = ["in", "col1", "out", "w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b",
         "r1", "r1_b", "r2", "r2_b", "rd", "rd_b", "vcasc", "vbn", "vpb", "vdd", "vss"]

# The column lines meet where the blocks abut. The supplies cross each
# block on metal 2 and do not meet there, so each gets a metal 4 strap
# along one side of the pair. Without its strap vss would join only through
# the substrate, which LVS does not tell from metal.
LINES = ("col1", "out")
SUPPLIES = {"vdd": "left", "vss": "right"}
OTHER_SIDE = {"left": "right", "right": "left"}

# strap width, and the metal 3 under each via stack, square for met3.6
STRAP = 500
PAD = 500
rules.require(PAD * PAD >= rules.M3_AREA, "metal 3 area under a strap's via stack")

M4_SPACE = 300              # met4.2

# a strap's via2 keeps this far off every via1 and via2 already on its bus
VIA_CLEAR = 200

# Straps keep half the metal 3 and metal 4 spacing off the pair's sides, so
# that pairs abut side by side.
SIDE = max(rules.M3_SPACE, M4_SPACE) // 2

# A column block narrower than the pixel sits under the pixel's left side,
# its col1 line on the pixel's, and its out line is joined by a metal 3 jog
# in a gap between the blocks, where neither block has metal.
JOG_GAP = 2000

# the supplies' straps run along the gap on metal 4 at these heights from
# its middle, one strap's width and spacing apart
SUPPLY_RUN = {"vdd": -400, "vss": 400}
rules.require(SUPPLY_RUN["vss"] - SUPPLY_RUN["vdd"] >= STRAP + M4_SPACE, "metal 4 between the two runs")
rules.require(JOG_GAP >= 2 * max(abs(v) for v in SUPPLY_RUN.values()) + STRAP, "the runs inside the gap")


def check(cell, values, instances):
    """Check the blocks the roles name; returns their sizes as one table.

    instances maps each earlier name of the cell list to (kind, values),
    where a block's values are its checked sizes.
    """
    given = dict(values)
    given.setdefault("params", {})
    roles.check(cell, given, instances, [], ROLES, {})
    sizes = {}
    for role in ROLES:
        name = values["cells"][role]
        for key, value in instances[name][1].items():
            if sizes.setdefault(key, value) != value:
                params.fail(cell, f"cells.{role}", name, f"sets {key} unlike the other block",
                            "blocks that agree on every size they share")
    return sizes


# ============================================================================
# Geometry of the placed blocks
# ============================================================================

def flat(layout, layer, dx=0, dy=0):
    """Every rectangle of a layer in a layout and its subcells, moved by dx and dy."""
    found = [r.moved(dx, dy) for r in layout.rects if r.layer == rules.LAYER[layer]]
    for other, x, y, flip in layout.cells:
        found += [r.moved(x, y, flip).moved(dx, dy) for r in flat(other, layer)]
    return found


def port(layout, name, dx=0, dy=0):
    """The one port of this name, as a rectangle moved by dx and dy."""
    found = [p for p in layout.ports if p.name == name]
    if len(found) != 1:
        raise RouteError(f"{layout.name}: {len(found)} ports named {name}")
    p = found[0]
    return p.layer, (p.x0 + dx, p.y0 + dy, p.x1 + dx, p.y1 + dy)


def centre_x(rect):
    return (rect[0] + rect[2]) // 2


def centre_y(rect):
    return (rect[1] + rect[3]) // 2


def touches(rect, others, space):
    """Whether rect comes within space of any of others."""
    x0, y0, x1, y1 = rect
    return any(r.x0 < x1 + space and r.x1 > x0 - space and r.y0 < y1 + space and r.y1 > y0 - space
               for r in others)


def near(rects, low, high):
    return [r for r in rects if r.y1 > low and r.y0 < high]


# ============================================================================
# Supply straps
# ============================================================================

def _stack(x, y):
    """Metal 3 pad and via2 footprint of a via stack on a bus at (x, y)."""
    half = PAD // 2
    reach = rules.VIA2 // 2 + rules.VIA2_M2_END
    return (x - half, y - half, x + half, y + half), (x - reach, y - rules.VIA2 // 2, x + reach, y + rules.VIA2 // 2)


def _fits(x, ends):
    """Whether via stacks at x clear the metal 3 and the vias near each bus."""
    for y, metal3, vias in ends:
        pad, footprint = _stack(x, y)
        if touches(pad, metal3, rules.M3_SPACE) or touches(footprint, vias, VIA_CLEAR):
            return False
    return True


def strap_x(net, buses, metal3, vias, metal4, side):
    """x of a supply's strap, the first from its side where both via stacks and the strap fit."""
    low_bus, high_bus = sorted(buses, key=centre_y)
    x0 = max(b[0] for b in buses) + PAD // 2 + SIDE
    x1 = min(b[2] for b in buses) - PAD // 2 - SIDE
    ends = [(centre_y(bus), near(metal3, bus[1] - PAD, bus[3] + PAD), near(vias, bus[1], bus[3]))
            for bus in (low_bus, high_bus)]
    candidates = range(x0, x1 + 1, rules.GRID)
    for x in candidates if side == "left" else reversed(candidates):
        strap = (x - STRAP // 2, centre_y(low_bus) - PAD // 2, x + STRAP // 2, centre_y(high_bus) + PAD // 2)
        if not touches(strap, metal4, M4_SPACE) and _fits(x, ends):
            return x, strap
    raise RouteError(f"{net}: no room for a strap between the pixel's bus and the column's")


def stack_x(net, bus, metal3, vias, metal4, side, low, high):
    """x of a via stack on one bus whose metal 4 may run from low to high, the first from its side."""
    ends = [(centre_y(bus), near(metal3, bus[1] - PAD, bus[3] + PAD), near(vias, bus[1], bus[3]))]
    candidates = range(bus[0] + PAD // 2 + SIDE, bus[2] - PAD // 2 - SIDE + 1, rules.GRID)
    for x in candidates if side == "left" else reversed(candidates):
        strap = (x - STRAP // 2, low, x + STRAP // 2, high)
        if not touches(strap, metal4, M4_SPACE) and _fits(x, ends):
            return x, strap
    raise RouteError(f"{net}: no room for a via stack on the bus at y = {centre_y(bus)} nm")


def jogged_strap(net, buses, metal3, vias, metal4, side, y_gap):
    """A strap in three pieces: down from the pixel's bus, along the gap, down to the column's bus."""
    upper, lower = sorted(buses, key=centre_y, reverse=True)
    half = STRAP // 2
    x_upper, down = stack_x(net, upper, metal3, vias, metal4, side, y_gap - half, centre_y(upper) + PAD // 2)
    x_lower, up = stack_x(net, lower, metal3, vias, metal4, side, centre_y(lower) - PAD // 2, y_gap + half)
    along = (min(x_upper, x_lower) - half, y_gap - half, max(x_upper, x_lower) + half, y_gap + half)
    if touches(along, metal4, M4_SPACE):
        raise RouteError(f"{net}: the strap's run along the gap meets other metal 4")
    return (x_upper, x_lower), [down, along, up]


def _draw_strap(out, places, pieces, buses):
    """Via stacks at each bus's x and the strap's metal 4 pieces."""
    for x, bus in zip(places, buses):
        y = centre_y(bus)
        pad, _ = _stack(x, y)
        out.add("m3", *pad)
        out.via2(x, y)
        out.via3(x, y)
    for piece in pieces:
        out.add("m4", *piece)


def _try_straps(pixel, column, dx, dy, narrower, y_gap, found, sides):
    metal3, vias, metal4 = found
    straps = {}
    for net, side in sides.items():
        buses = [port(pixel, net)[1], port(column, net, dx, dy)[1]]
        drawn = [Rect(rules.LAYER["m4"], *piece) for _, pieces, _ in straps.values() for piece in pieces]
        if narrower:
            places, pieces = jogged_strap(net, buses, metal3, vias, metal4 + drawn, side, y_gap + SUPPLY_RUN[net])
        else:
            x, strap = strap_x(net, buses, metal3, vias, metal4 + drawn, side)
            places, pieces = (x, x), [strap]
        straps[net] = (places, pieces, buses)
    return straps


def _straps(out, pixel, column, dx, dy, narrower, y_gap, found):
    """Each supply strapped from the pixel's bus to the column's; returns each strap's metal 4.

    Under a narrower column the straps may have to start from the other
    sides, so that their runs along the gap do not cross.
    """
    orders = [SUPPLIES] + ([{net: OTHER_SIDE[side] for net, side in SUPPLIES.items()}] if narrower else [])
    for number, sides in enumerate(orders):
        try:
            straps = _try_straps(pixel, column, dx, dy, narrower, y_gap, found, sides)
            break
        except RouteError:
            if number == len(orders) - 1:
                raise
    for places, pieces, buses in straps.values():
        _draw_strap(out, places, pieces, buses)
    return {net: pieces for net, (_, pieces, _) in straps.items()}


# ============================================================================
# Column lines across the gap
# ============================================================================

def _join_lines(out, lines):
    """Each column line carried across the gap under the pixel, jogged where its x differs."""
    drawn = {}
    for net, (upper, lower) in lines.items():
        x_upper, x_lower = centre_x(upper), centre_x(lower)
        y = (upper[1] + lower[3]) // 2 // rules.GRID * rules.GRID
        half = (upper[2] - upper[0]) // 2
        parts = [(x_upper - half, y - half, x_upper + half, upper[1] + half)]
        if x_upper != x_lower:
            parts.append((min(x_upper, x_lower) - half, y - half, max(x_upper, x_lower) + half, y + half))
        parts.append((x_lower - half, lower[3] - half, x_lower + half, y + half))
        for rect in parts:
            out.add("m3", *rect)
        drawn[net] = parts
    return drawn


# ============================================================================
# Block
# ============================================================================

def layout(cell, sizes, parts):
    """The pair; parts maps each role to its block module, sizes and layout."""
    pixel, column = parts["pixel"][2], parts["column"][2]

    # the column under the pixel, its col1 line on the pixel's and its drawn
    # top on the pixel's bottom, as the blocks are tiled
    _, pixel_col1 = port(pixel, "col1")
    _, column_col1 = port(column, "col1")
    dx = centre_x(pixel_col1) - centre_x(column_col1)
    dy = pixel.bbox()[1] - (column.bbox()[3] - IMPLANT)
    narrower = column.bbox()[2] - column.bbox()[0] < pixel.bbox()[2] - pixel.bbox()[0]
    if narrower:
        dy -= JOG_GAP
    lines = {}
    for net in LINES:
        _, upper = port(pixel, net)
        _, lower = port(column, net, dx, dy)
        if centre_x(upper) != centre_x(lower) and not narrower:
            raise RouteError(f"{net}: the column's line is at x = {centre_x(lower)} nm, the pixel's at "
                             f"{centre_x(upper)} nm")
        if lower[3] < upper[1] and not narrower:
            raise RouteError(f"{net}: the column's line stops below the pixel's")
        lines[net] = (upper, lower)

    out = Layout(cell)
    out.instance(pixel, 0, 0)
    out.instance(column, dx, dy)
    jogs = _join_lines(out, lines) if narrower else {}

    # supply straps, clear of everything on metal 3 and 4 in both blocks
    metal3 = flat(pixel, "m3") + flat(column, "m3", dx, dy)
    vias = [r for layer in ("via1", "via2") for r in flat(pixel, layer) + flat(column, layer, dx, dy)]
    metal4 = flat(pixel, "m4") + flat(column, "m4", dx, dy)
    y_gap = (pixel.bbox()[1] + column.bbox()[3] + dy) // 2 // rules.GRID * rules.GRID
    straps = _straps(out, pixel, column, dx, dy, narrower, y_gap, (metal3, vias, metal4))

    # the extraction reads only the top cell's labels, so each port is
    # labelled here, on a copy of its block's metal
    own = {p.name for p in pixel.ports}
    for net in PORTS:
        if net in own:
            layer, rect = port(pixel, net)
        else:
            layer, rect = port(column, net, dx, dy)
        out.add(layer, *rect)
        out.port(net, layer, *rect)

    info = {"offsets": {"pixel": (0, 0), "column": (dx, dy)}, "lines": lines, "straps": straps, "jogs": jogs}
    return out, info
