# ----------------------------------------------------------------------------
# cds_array.py    trimmed pixel matrix over its column blocks
# ----------------------------------------------------------------------------

import itertools

from .. import params, rules
from ..layout import Layout, Rect
from . import cds_pixel, roles
from .cds_column import IMPLANT
from .channel import RouteError

# block each role is placed from
ROLES = {
    "cell":   ("compact_pixel", "cds_pixel"),
    "column": "cds_column",
}

ROWS = 4
COLUMNS = 4

# the cell's row controls, in its port order; each row has its own set
CONTROLS = cds_pixel.PORTS[3:17]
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
# Each column therefore gets a strap for each of these nets, from its lowest
# bus to its highest. The cell's metal 4 vss sheet covers its storage tier,
# so the straps run on metal 5 and land on each bus through a via stack whose
# metal 4 pad sits clear of the sheet, moved along a metal 3 jog where the
# bus lies too near it.
STRAPPED = {"vcasc": ("cell",), "vdd": ("cell", "column"), "vss": ("cell", "column")}

STRAP = rules.M5_WIDTH
M5_SPACE = rules.M5_SPACE
# the cell's vss sheets on metal 2 and metal 4 are wide metal (over 3 um),
# whose spacing the stacks keep to every other shape, to be safe
M4_SPACE = 400              # met4.5b
WIDE_M2_SPACE = 280         # met2.3b
WIDE = 3000

# the metal 3 jog and the metal 4 pad of a landing, square for met3.6
JOG = 500
rules.require(JOG * JOG >= rules.M3_AREA, "metal 3 area under a landing")
PAD4 = rules.VIA4

# how far a landing may move off its bus, and the step of the search
REACH = 3000
STEP = 50

# a strap's via2 keeps this far off every via1 and via2 already on its bus
VIA_CLEAR = 200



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

def _landing(x, bus, found):
    """y of the via2 on a bus at x and of the via stack to a strap, or None where none fits.

    The via2 is wider than a bus, so it sits flush with the bus edge whose
    side is clear. The stack sits on it where its metal 4 pad clears the
    metal 4 there, or else on a metal 3 jog off the bus, the nearest that fits.
    """
    metal2, metal3, vias, metal4 = found
    half = rules.VIA2 // 2
    reach = half + rules.VIA2_M2_END
    others = [r for r in near(metal2, bus[1] - 2 * WIDE_M2_SPACE, bus[3] + 2 * WIDE_M2_SPACE)
              if not (r.y0 <= bus[1] and r.y1 >= bus[3] and r.x0 <= x - reach and r.x1 >= x + reach)]
    for y in (centre_y(bus), bus[3] - half, bus[1] + half):
        footprint = (x - reach, y - half, x + reach, y + half)
        stray = [r for r in others if not (r.y0 >= bus[1] and r.y1 <= bus[3])]
        wide = [r for r in stray if r.x1 - r.x0 > WIDE and r.y1 - r.y0 > WIDE]
        if not touches(footprint, near(vias, bus[1], bus[3]), VIA_CLEAR) and \
                not touches(footprint, stray, rules.M2_SPACE) and not touches(footprint, wide, WIDE_M2_SPACE):
            break
    else:
        return None
    for shift in sorted(range(-REACH, REACH + 1, STEP), key=abs):
        land = y + shift
        pad = (x - PAD4 // 2, land - PAD4 // 2, x + PAD4 // 2, land + PAD4 // 2)
        jog = (x - JOG // 2, min(y, land) - JOG // 2, x + JOG // 2, max(y, land) + JOG // 2)
        if touches(pad, near(metal4, pad[1] - M4_SPACE, pad[3] + M4_SPACE), M4_SPACE):
            continue
        if touches(jog, near(metal3, jog[1] - rules.M3_SPACE, jog[3] + rules.M3_SPACE), rules.M3_SPACE):
            continue
        return y, land
    return None


def strap_x(net, buses, found, low, high):
    """x of a net's strap over one column and its landing y on each bus, the first from the right that fits.

    buses are the net's bus rectangles in the column; found holds the metal 3,
    vias, metal 4 and metal 5 already there; low and high bound the column.
    """
    metal2, metal3, vias, metal4, metal5 = found
    left = max(low, max(bus[0] for bus in buses)) + STRAP // 2
    right = min(high, min(bus[2] for bus in buses)) - STRAP // 2
    for x in range(right // STEP * STEP, left - 1, -STEP):
        lands = []
        for bus in buses:
            land = _landing(x, bus, (metal2, metal3, vias, metal4))
            if land is None:
                break
            lands.append(land)
        if len(lands) < len(buses):
            continue
        strap = (x - STRAP // 2, min(land for _, land in lands) - STRAP // 2, x + STRAP // 2,
                 max(land for _, land in lands) + STRAP // 2)
        if touches(strap, metal5, M5_SPACE):
            continue
        return x, strap, lands
    raise RouteError(f"{net}: no room for a strap across the column's buses")


def _draw_strap(out, x, strap, lands):
    for y, land in lands:
        out.via2(x, y)
        out.add("m3", x - JOG // 2, min(y, land) - JOG // 2, x + JOG // 2, max(y, land) + JOG // 2)
        out.via3(x, land)
        out.add("m4", x - PAD4 // 2, land - PAD4 // 2, x + PAD4 // 2, land + PAD4 // 2)
        out.add("via4", x - PAD4 // 2, land - PAD4 // 2, x + PAD4 // 2, land + PAD4 // 2)
        out.add("m5", x - STRAP // 2, land - STRAP // 2, x + STRAP // 2, land + STRAP // 2)
    out.add("m5", *strap)


def _obstacles(places):
    """Metal 2, metal 3, vias, metal 4 and metal 5 of placed layouts, each given as (layout, dx, dy)."""
    metal2 = [r for layout, dx, dy in places for r in flat(layout, "m2", dx, dy)]
    metal3 = [r for layout, dx, dy in places for r in flat(layout, "m3", dx, dy)]
    vias = [r for layout, dx, dy in places for layer in ("via1", "via2", "via3") for r in flat(layout, layer, dx, dy)]
    metal4 = [r for layout, dx, dy in places for r in flat(layout, "m4", dx, dy)]
    metal5 = [r for layout, dx, dy in places for r in flat(layout, "m5", dx, dy)]
    return metal2, metal3, vias, metal4, metal5


def straps(cell, column, width, height, offset):
    """Each strapped net's x, metal 5 and landings in the first column, and the buses it lands on.

    The column block leaves a net few places to land, so each order of the
    nets is tried, each net taking the first place from the right that fits.
    """
    failed = None
    for order in itertools.permutations(STRAPPED):
        try:
            return _straps_in_order(cell, column, width, height, offset, order)
        except RouteError as error:
            failed = failed or error
    raise failed


def _straps_in_order(cell, column, width, height, offset, order):
    dx, dy = offset
    # the first column with its neighbours on both sides, so that pads and
    # vias near the column's sides see the next column's shapes too
    places = [(cell, c * width, r * height) for c in (-1, 0, 1) for r in range(ROWS)]
    places += [(column, dx + c * width, dy) for c in (-1, 0, 1)]
    metal2, metal3, vias, metal4, metal5 = _obstacles(places)
    x0, _, x1, _ = cell.bbox()
    found = {}
    for net in order:
        blocks = STRAPPED[net]
        buses = []
        if "cell" in blocks:
            buses += [port(cell, net, 0, r * height)[1] for r in range(ROWS)]
        if "column" in blocks:
            buses.append(port(column, net, dx, dy)[1])
        x, strap, lands = strap_x(net, buses, (metal2, metal3, vias, metal4, metal5), x0, x1)

        # The next net's stacks keep clear of this one's strap, jogs and pads,
        # and of their copies in the columns either side, since every column
        # gets the same straps.
        for shift in (-width, 0, width):
            metal5.append(Rect(rules.LAYER["m5"], *strap).moved(shift, 0))
            for y, land in lands:
                metal3.append(Rect(rules.LAYER["m3"], x - JOG // 2, min(y, land) - JOG // 2, x + JOG // 2,
                                   max(y, land) + JOG // 2).moved(shift, 0))
                metal4.append(Rect(rules.LAYER["m4"], x - PAD4 // 2, land - PAD4 // 2, x + PAD4 // 2,
                                   land + PAD4 // 2).moved(shift, 0))
        found[net] = (x, strap, buses, lands)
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
        for x, strap, buses, lands in drawn.values():
            _draw_strap(out, x + shift, (strap[0] + shift, strap[1], strap[2] + shift, strap[3]), lands)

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
