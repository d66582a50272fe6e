# ----------------------------------------------------------------------------
# cds_array.py    trimmed pixel matrix over its column blocks
# ----------------------------------------------------------------------------

from .. import params, rules
from ..layout import Layout, Rect
from . import roles
from .cds_column import IMPLANT
from .channel import RouteError

# block each role is placed from
ROLES = {
    "cell":   "cds_pixel",
    "column": "cds_column",
}

ROWS = 4
COLUMNS = 4

# the cell's row controls, in its port order; each row has its own set
CONTROLS = ["w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b",
            "r1", "r1_b", "r2", "r2_b"]
COMMON = ["vcasc", "vbn", "vpb", "vdd", "vss"]
LINES = ("col1", "out")


def ports(rows=ROWS, columns=COLUMNS):
    """The array's ports, in the schematic's order."""
    found = [f"in_{r}_{c}" for r in range(rows) for c in range(columns)]
    found += [f"{line}_{c}" for c in range(columns) for line in LINES]
    found += [f"{control}_{r}" for r in range(rows) for control in CONTROLS]
    found += [f"{pin}_{c}" for c in range(columns) for pin in ("rd", "rd_b")]
    return found + COMMON


PORTS = ports()

# The row controls and vcasc, vdd and vss of the cells meet where cells abut
# along a row, and the column blocks' biases and supplies where the blocks
# abut, but nothing joins the rows to each other or to the blocks on metal.
# Each column therefore gets a metal 4 strap for each of these nets, from its
# lowest bus to its highest, with a via stack on every bus it crosses.
STRAPPED = {"vcasc": ("cell",), "vdd": ("cell", "column"), "vss": ("cell", "column")}

# strap width, and the metal 3 under each via stack, square for met3.6
STRAP = 500
PAD = 500
rules.require(PAD * PAD >= rules.M3_AREA, "metal 3 area under a strap's via stack")

M4_SPACE = 300              # met4.2

# a strap's via2 keeps this far off every via1 and via2 already on its bus
VIA_CLEAR = 200

# straps keep half the metal 3 and metal 4 spacing off a column's sides
SIDE = max(rules.M3_SPACE, M4_SPACE) // 2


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
    """The one port of this name, as its layer and a rectangle moved by dx and dy."""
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


def pitch(cell, column):
    """Column and row pitch of the cell, and the offset of a column block under the first cell.

    The pitch is the cell's drawn box. The column block must be exactly as
    wide, with its column lines on the cell's.
    """
    x0, y0, x1, y1 = cell.bbox()
    cx0, _, cx1, cy1 = column.bbox()
    if cx1 - cx0 != x1 - x0:
        raise RouteError(f"{column.name} is {(cx1 - cx0) / 1000:g} um wide, the cell's pitch "
                         f"{(x1 - x0) / 1000:g} um")
    dx = x0 - cx0
    dy = y0 - (cy1 - IMPLANT)
    for net in LINES:
        upper = centre_x(port(cell, net)[1])
        lower = centre_x(port(column, net, dx)[1])
        if upper != lower:
            raise RouteError(f"{net}: the column's line is at x = {lower} nm, the cell's at {upper} nm")
    return x1 - x0, y1 - y0, (dx, dy)


# ============================================================================
# Supply straps
# ============================================================================

def _stack(x, y):
    """Metal 3 pad and via2 footprint of a via stack on a bus at (x, y)."""
    half = PAD // 2
    reach = rules.VIA2 // 2 + rules.VIA2_M2_END
    return (x - half, y - half, x + half, y + half), (x - reach, y - rules.VIA2 // 2, x + reach, y + rules.VIA2 // 2)


def _fits(x, buses, metal3, vias):
    for bus in buses:
        pad, footprint = _stack(x, centre_y(bus))
        if touches(pad, near(metal3, bus[1] - PAD, bus[3] + PAD), rules.M3_SPACE):
            return False
        if touches(footprint, near(vias, bus[1], bus[3]), VIA_CLEAR):
            return False
    return True


def strap_x(net, buses, found, low, high):
    """x of a net's strap over one column, the first from the column's right side that fits.

    buses are the net's bus rectangles in the column; found holds the metal 3,
    vias and metal 4 already there; low and high bound the column.
    """
    metal3, vias, metal4 = found
    y0 = min(centre_y(bus) for bus in buses) - PAD // 2
    y1 = max(centre_y(bus) for bus in buses) + PAD // 2
    left = max(low, max(bus[0] for bus in buses)) + PAD // 2 + SIDE
    right = min(high, min(bus[2] for bus in buses)) - PAD // 2 - SIDE
    for x in range(right // rules.GRID * rules.GRID, left - 1, -rules.GRID):
        strap = (x - STRAP // 2, y0, x + STRAP // 2, y1)
        if not touches(strap, metal4, M4_SPACE) and _fits(x, buses, metal3, vias):
            return x, strap
    raise RouteError(f"{net}: no room for a strap across the column's buses")


def _draw_strap(out, x, strap, buses):
    for bus in buses:
        y = centre_y(bus)
        pad, _ = _stack(x, y)
        out.add("m3", *pad)
        out.via2(x, y)
        out.via3(x, y)
    out.add("m4", *strap)


def _obstacles(places):
    """Metal 3, vias and metal 4 of placed layouts, each given as (layout, dx, dy)."""
    metal3 = [r for layout, dx, dy in places for r in flat(layout, "m3", dx, dy)]
    vias = [r for layout, dx, dy in places for layer in ("via1", "via2", "via3") for r in flat(layout, layer, dx, dy)]
    metal4 = [r for layout, dx, dy in places for r in flat(layout, "m4", dx, dy)]
    return metal3, vias, metal4


def straps(cell, column, width, height, offset):
    """Each strapped net's x and metal 4 in the first column, and the buses it lands on."""
    dx, dy = offset
    # the first column with its neighbours on both sides, so that pads and
    # vias near the column's sides see the next column's shapes too
    places = [(cell, c * width, r * height) for c in (-1, 0, 1) for r in range(ROWS)]
    places += [(column, dx + c * width, dy) for c in (-1, 0, 1)]
    metal3, vias, metal4 = _obstacles(places)
    x0, _, x1, _ = cell.bbox()
    found = {}
    for net, blocks in STRAPPED.items():
        buses = []
        if "cell" in blocks:
            buses += [port(cell, net, 0, r * height)[1] for r in range(ROWS)]
        if "column" in blocks:
            buses.append(port(column, net, dx, dy)[1])
        x, strap = strap_x(net, buses, (metal3, vias, metal4), x0, x1)
        metal4.append(Rect(rules.LAYER["m4"], *strap))
        found[net] = (x, strap, buses)
    return found


# ============================================================================
# Block
# ============================================================================

def layout(name, sizes, parts):
    """The array; parts maps each role to its block module, sizes and layout."""
    cell, column = parts["cell"][2], parts["column"][2]
    width, height, (dx, dy) = pitch(cell, column)

    out = Layout(name)
    offsets = {}
    for r in range(ROWS):
        for c in range(COLUMNS):
            offsets[("cell", r, c)] = (c * width, r * height)
            out.instance(cell, c * width, r * height)
    for c in range(COLUMNS):
        offsets[("column", c)] = (dx + c * width, dy)
        out.instance(column, dx + c * width, dy)

    # the same straps in every column
    drawn = straps(cell, column, width, height, (dx, dy))
    for c in range(COLUMNS):
        shift = c * width
        for x, strap, buses in drawn.values():
            moved = [(b[0] + shift, b[1], b[2] + shift, b[3]) for b in buses]
            _draw_strap(out, x + shift, (strap[0] + shift, strap[1], strap[2] + shift, strap[3]), moved)

    # The extraction reads only the top cell's labels, so each port is
    # labelled here on a copy of its block's metal: a cell's own pins on
    # that cell, a row's controls on its first cell, a column's lines and
    # read pair on its block, and the common nets on the first of either.
    where = {}
    for r in range(ROWS):
        for c in range(COLUMNS):
            where[f"in_{r}_{c}"] = (cell, "in", offsets[("cell", r, c)])
        for control in CONTROLS:
            where[f"{control}_{r}"] = (cell, control, offsets[("cell", r, 0)])
    for c in range(COLUMNS):
        for net in (*LINES, "rd", "rd_b"):
            where[f"{net}_{c}"] = (column, net, offsets[("column", c)])
    where["vcasc"] = (cell, "vcasc", offsets[("cell", 0, 0)])
    for net in ("vbn", "vpb", "vdd", "vss"):
        where[net] = (column, net, offsets[("column", 0)])
    for net in PORTS:
        block, pin, (x, y) = where[net]
        layer, rect = port(block, pin, x, y)
        out.add(layer, *rect)
        out.port(net, layer, *rect)

    info = {"pitch": (width, height), "offsets": offsets, "straps": drawn}
    return out, info
