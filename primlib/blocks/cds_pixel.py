# ----------------------------------------------------------------------------
# cds_pixel.py    in-pixel part of the CDS cell, revision 2
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import RING_WIDTH, draw_buses, place_rows
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout
from ..ring import draw_ring
from . import roles
from .channel import STUB, STUB_PITCH, TRACK_PITCH, RouteError, route
from .placement import ROW_CLEAR, Placed, bus_pin, draw_channel, nwells

ROLES = {
    "core":    "mirror_ncas",
    "switch":  "switch_dummy",
    "storage": "storage_array",
}

# the pixel's taps serve every primitive, so none keeps its ring
REQUIRED = {
    "core":    {"gates": "split", "ring": "none"},
    "switch":  {"type": "cmos", "ring": "none"},
    "storage": {"plate": "vss", "ring": "none"},
}

SCHEMA = [
    params.Length("w_load", 0.42, 10, kit_low=0.42),
    params.Length("l_load", 0.15, 20, kit_low=0.15),
    params.Length("w_node", 0.42, 10, kit_low=0.42),
    params.Length("l_node", 0.15, 10, kit_low=0.15),
]

PORTS = ["in", "col1", "out", "w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b",
         "r1", "r1_b", "r2", "r2_b", "vcasc", "vdd", "vss"]

# row controls, then vcasc and vdd; vss is last, next to the storage tier
SPANNING = PORTS[3:]

INSTANCES = {
    "xcore":    ("core",    ["casc1", "casc2", "drain1", "drain2", "gate1", "gate2", "vcasc", "vss"]),
    "xstore1":  ("storage", ["gate1", "vss"]),
    "xstore2":  ("storage", ["gate2", "vss"]),
    "xsample1": ("switch",  ["casc1", "gate1", "s1", "s1_b", "vdd", "vss"]),
    "xsample2": ("switch",  ["casc2", "gate2", "s2", "s2_b", "vdd", "vss"]),
    "xinput1":  ("switch",  ["in", "casc1", "w1", "w1_b", "vdd", "vss"]),
    "xinput2":  ("switch",  ["in", "casc2", "w2", "w2_b", "vdd", "vss"]),
    "xpark":    ("switch",  ["in", "load", "park", "park_b", "vdd", "vss"]),
    "xread1":   ("switch",  ["casc1", "col1", "r1", "r1_b", "vdd", "vss"]),
    "xread2":   ("switch",  ["casc2", "out", "r2", "r2_b", "vdd", "vss"]),
}

# lower row, left to right, under the buses; own elements are drawn flat
LOWER = ["xread1", "xinput1", "xpark", "xnode", "xload", "xinput2", "xread2"]

# storage tier over the buses: each sample switch under its array, the
# memories between the arrays
TIER = ["xsample1", "xstore1", "xcore", "xstore2", "xsample2"]

# pins joined inside the storage tier or by the column lines, not by the buses
LOCAL = {
    "xcore":    ("gate1", "gate2", "drain1", "drain2"),
    "xsample1": ("gate1",),
    "xsample2": ("gate2",),
    "xstore1":  ("gate1", "vss"),
    "xstore2":  ("gate2", "vss"),
    "xread1":   ("col1",),
    "xread2":   ("out",),
}

# between an array and the memories, room for the gate's metal 3 link
LINK_GAP = 800

# between a sample switch's gate bus and its array's gate bus, joined in
# metal 2; the two via1 rows keep metal 1 spacing across the gap
STACK_PITCH = 560
rules.require(STACK_PITCH - 2 * (rules.VIA1 // 2 + rules.VIA1_END) >= rules.M1_SPACE,
              "metal 1 between a sample switch and its array")

ELEMENT_GAP = 500

# column lines: metal 3, clear of the ring's inside edge and of the cells
LINE = rules.M3_WIDTH + 2 * rules.VIA2_M3
LINE_CLEAR = 400

TAP = 410
TAP_INSET = (TAP - rules.CONTACT) // 2 // rules.GRID * rules.GRID
TAP_CLEAR = 300
TAP_PAD = 1500


def check(cell, values, instances):
    return roles.check(cell, values, instances, SCHEMA, ROLES, REQUIRED)


# ============================================================================
# Own elements
# ============================================================================

def well_tap(x0, y_low, y_high, pad=True):
    """An n-tap column in its n-well, with a metal 2 pad for vdd at mid-height."""
    out = Layout("tap")
    half = rules.CONTACT // 2
    end = rules.TAP_CONTACT_END
    inset = TAP_INSET
    out.add("ntap", x0, y_low, x0 + TAP, y_high)
    out.add("ntapc", x0 + inset, y_low + end, x0 + inset + rules.CONTACT, y_high - end)
    out.mcon(x0 + inset, y_low + end, x0 + inset + rules.CONTACT, y_high - end)
    out.add("li", x0 + inset, y_low + end - rules.LI_END, x0 + inset + rules.CONTACT, y_high - end + rules.LI_END)
    well = rules.NWELL_NTAP
    out.add("nwell", x0 - well, y_low - well, x0 + TAP + well, y_high + well)
    if not pad:
        return out
    x = x0 + inset + half
    y = (y_low + y_high) // 2 // rules.GRID * rules.GRID
    out.via1(x, y)

    # the pad runs back over the strip it taps, so that its stub can move
    # clear of the switch's own
    rect = (x - TAP_PAD, y - rules.BUS // 2, x + rules.VIA1 // 2 + rules.VIA1_END, y + rules.BUS // 2)
    out.add("m2", *rect)
    out.port("vdd", "m2", *rect)
    return out


def load_element(sizes):
    """The diode-connected park load, sources on a vss bus."""
    out = Layout("xload")
    row = Row("n", sizes["w_load"], sizes["l_load"], ["load", "vss"], ["load"], tie="load")
    buses = {"load": bus_below(0), "vss": bus_below(1)}
    place_rows(out, [(row, 0, 0, False, buses)])
    x0, _, x1, _ = out.bbox()
    drawn = draw_buses(out, buses, x0, x1)
    for net, rect in drawn.items():
        out.port(net, "m2", *rect)
    return out


def node_element(sizes):
    """The pixel node capacitor: a pfet gate on in over a vdd channel, with its tap."""
    out = Layout("xnode")
    row = Row("p", sizes["w_node"], sizes["l_node"], ["vdd", "vdd"], ["in"], top="in")
    buses = {"vdd": bus_below(0), "in": bus_above(sizes["w_node"])}
    place_rows(out, [(row, 0, 0, False, buses)])
    strip_right = row_width(row)
    tap = well_tap(strip_right + TAP_CLEAR, 0, max(sizes["w_node"], 2 * rules.TAP_CONTACT_END + rules.CONTACT),
                   pad=False)
    out.rects.extend(tap.rects)

    # the tap's metal 1 runs down to the vdd bus
    x = strip_right + TAP_CLEAR + TAP_INSET + rules.CONTACT // 2
    m1 = rules.MCON_M1 + rules.CONTACT // 2
    out.add("m1", x - m1, buses["vdd"] - rules.VIA1 // 2 - rules.VIA1_END, x + m1, rules.TAP_CONTACT_END)
    out.via1(x, buses["vdd"])
    x0, _, _, _ = out.bbox()
    drawn = draw_buses(out, buses, x0, x + rules.VIA1 // 2 + rules.VIA1_END)
    grow = rules.NWELL_PDIFF
    out.add("nwell", -grow, -grow, strip_right + TAP_CLEAR, sizes["w_node"] + grow)
    for net, rect in drawn.items():
        out.port(net, "m2", *rect)
    return out, row


# ============================================================================
# Placement
# ============================================================================

def _port(layout, name):
    found = [p for p in layout.ports if p.name == name and p.layer == rules.LAYER["m2"]]
    if len(found) != 1:
        raise RouteError(f"{layout.name}: {len(found)} metal 2 ports named {name}")
    p = found[0]
    return (p.x0, p.y0, p.x1, p.y1)


def _centre(rect):
    return (rect[1] + rect[3]) // 2


def _well_right(layout):
    """Right edge of the n-well of a bare switch's p half."""
    wells = nwells(layout)
    if not wells:
        raise RouteError(f"{layout.name}: no n-well to tap")
    return max(r.x1 for r in wells)


def switch_tap(switch, p_half):
    """A tap right of a bare switch's p half, in the switch's own coordinates."""
    right = _well_right(switch)
    return well_tap(right - rules.NWELL_NTAP + TAP_CLEAR, 0, p_half.width)


def _reach(out, bus, x):
    """Metal 2 from a bus on to x, where a via2 lands."""
    reach = rules.VIA2 // 2 + rules.VIA2_M2_END
    if x - reach < bus[0]:
        out.add("m2", x - reach, bus[1], bus[0], bus[3])
    if x + reach > bus[2]:
        out.add("m2", bus[2], bus[1], x + reach, bus[3])
    out.via2(x, _centre(bus))


# ============================================================================
# Block
# ============================================================================

def layout(cell, sizes, parts):
    """The pixel; parts maps each role to its primitive module, parameters and layout."""
    layouts, nets = roles.wire(INSTANCES, parts)
    switch_rows = parts["switch"][0].rows(parts["switch"][1])
    p_half = next(switch for kind, switch, _ in switch_rows if kind == "p")
    tap = switch_tap(parts["switch"][2], p_half)

    load = load_element(sizes)
    node, _ = node_element(sizes)
    layouts["xload"], nets["xload"] = load, {"load": "load", "vss": "vss"}
    layouts["xnode"], nets["xnode"] = node, {"in": "in", "vdd": "vdd"}

    # lower row, tops on y = 0, each switch followed by its tap
    placed, x = {}, 0
    for name in LOWER:
        lay = layouts[name]
        box = lay.bbox()
        placed[name] = Placed(name, lay, x - box[0], -box[3], False, nets[name])
        x += box[2] - box[0]
        if name in INSTANCES:
            placed[f"{name}_tap"] = Placed(f"{name}_tap", tap, x - box[2], -box[3], False, {"vdd": "vdd"})
            x = max(x, x - box[2] + tap.bbox()[2])
        x += ELEMENT_GAP
    lower_end = x - ELEMENT_GAP

    # storage tier in x, centred over the lower row
    widths = {name: layouts[name].bbox()[2] - layouts[name].bbox()[0] for name in TIER}
    tier_width = widths["xstore1"] + LINK_GAP + widths["xcore"] + LINK_GAP + widths["xstore2"]
    x_store1 = max(0, (lower_end - tier_width) // 2 // rules.GRID * rules.GRID)
    x_core = x_store1 + widths["xstore1"] + LINK_GAP
    x_store2 = x_core + widths["xcore"] + LINK_GAP
    origin = {"xstore1": x_store1, "xcore": x_core, "xstore2": x_store2,
              "xsample1": x_store1, "xsample2": x_store2}
    for name in TIER:
        box = layouts[name].bbox()
        placed[name] = Placed(name, layouts[name], origin[name] - box[0], 0, name != "xcore", nets[name])
        if name.startswith("xsample"):
            placed[f"{name}_tap"] = Placed(f"{name}_tap", tap, placed[name].dx, 0, True, {"vdd": "vdd"})

    # buses: the pins that face them, from both rows; no stub comes near
    # the gate links
    links = [_link_x(placed, "xstore1", "gate1"), _link_x(placed, "xstore2", "gate2")]
    pins = []
    for name, item in placed.items():
        skip = LOCAL.get(name, ())
        for port in item.layout.ports:
            net = item.ports.get(port.name)
            if port.layer != rules.LAYER["m2"] or net is None or net in skip:
                continue
            pin = bus_pin(net, (port.x0, port.y0, port.x1, port.y1), item)
            pin.avoid += [(x - STUB_PITCH, x + STUB_PITCH) for x in links]
            pins.append(pin)

    right_inner = max(lower_end, x_store2 + widths["xstore2"])
    left, right = -(LINE_CLEAR + LINE + LINE_CLEAR), right_inner + LINE_CLEAR + LINE + LINE_CLEAR
    channel = route(pins, 0, right_inner, SPANNING)
    bottom = ROW_CLEAR
    top = bottom + channel.heights * TRACK_PITCH - rules.M2_SPACE
    base = top + ROW_CLEAR

    # storage tier in y: memories and sample switches on the buses' top,
    # each array's gate bus a stack pitch over its sample switch's
    core_box = layouts["xcore"].bbox()
    placed["xcore"].dy = base - core_box[1]
    for sample, store in (("xsample1", "xstore1"), ("xsample2", "xstore2")):
        s_box = layouts[sample].bbox()
        placed[sample].dy = placed[f"{sample}_tap"].dy = base + s_box[3]
        y_gate = placed[sample].y(_centre(_port(layouts[sample], "b"))) + STACK_PITCH
        placed[store].dy = y_gate + _centre(_port(layouts[store], "gate"))

    out = Layout(cell)
    for item in placed.values():
        if item.name in INSTANCES:
            out.instance(item.layout, item.dx, item.dy, item.flip)
        else:
            out.place(item.layout, item.dx, item.dy, item.flip)

    # bus tracks across the whole pixel, local tracks where their stubs are
    drawn = draw_channel(out, channel, bottom, SPANNING, (left - RING_WIDTH, right + RING_WIDTH))

    _join_wells(out, placed["xpark_tap"], placed["xnode"])
    _band_tap(out, channel, drawn, left, right)

    info = {"placed": placed, "channel": channel, "tracks": drawn, "band": (bottom, top)}
    info["links"] = _storage_links(out, placed)
    info["shield"] = _shield(out, placed)
    info["ring"] = _ring(out, placed, drawn, left, right)
    lines = _column_lines(out, placed, info["ring"])
    info["lines"] = lines

    # ports in the schematic's order, inner nets as plain labels
    for net in PORTS:
        if net in lines:
            out.port(net, "m3", *lines[net])
        else:
            out.port(net, "m2", *drawn[net])
    for net in ("casc1", "casc2", "load"):
        out.label(net, "m2", *drawn[net])
    return out, info


# ============================================================================
# Storage tier wiring
# ============================================================================

def _bus(placed, name, port):
    return placed[name].rect(_port(placed[name].layout, port))


def _storage_links(out, placed):
    """Gate buses of each sample switch, array and memory joined; returns the metal 3 links."""
    links = {}

    # sample switch to its array, a metal 2 strip across the gap
    for sample, store in (("xsample1", "xstore1"), ("xsample2", "xstore2")):
        b = _bus(placed, sample, "b")
        gate = _bus(placed, store, "gate")
        out.add("m2", max(b[0], gate[0]), b[1], min(b[2], gate[2]), gate[3])

    # array to memory gate, metal 3 in the gap between them
    half = STUB // 2
    for store, pin in (("xstore1", "gate1"), ("xstore2", "gate2")):
        gate = _bus(placed, store, "gate")
        memory = _bus(placed, "xcore", pin)
        x = _link_x(placed, store, pin)
        _reach(out, gate, x)
        _reach(out, memory, x)
        y_a, y_b = sorted((_centre(gate), _centre(memory)))
        short = -(-rules.M3_AREA // STUB) - (y_b - y_a + STUB)
        if short > 0:
            grow = -(-short // (2 * rules.GRID)) * rules.GRID
            y_a, y_b = y_a - grow, y_b + grow
        links[pin] = (x - half, y_a - half, x + half, y_b + half)
        out.add("m3", *links[pin])
    return links


def _join_wells(out, left_item, right_item):
    """One n-well from a tap's to the next element's, which it then serves too."""
    a = max(left_item.wells(), key=lambda r: r[2])
    b = min(right_item.wells(), key=lambda r: r[0])
    if min(a[3], b[3]) - max(a[1], b[1]) < rules.MIN_W or b[0] <= a[2]:
        raise RouteError(f"{left_item.name} and {right_item.name}: n-wells do not face each other")
    low, high = min(a[1], b[1]), max(a[3], b[3])
    out.add("nwell", a[0], low, b[0] + rules.NWELL_NTAP, high)


# the metal 3 under each shield via3 meets the metal 3 area rule
SHIELD_PAD = 500
rules.require(SHIELD_PAD * SHIELD_PAD >= rules.M3_AREA, "metal 3 area under a shield via")

# a p+ strip under the vss bus taps the substrate between the rows; it sits
# below the bus's centre so that it clears the sample switches' n-wells
BAND_TAP = 410
BAND_TAP_DROP = 100
BAND_TAP_END = 300
BAND_VIA_PITCH = 5000


def _band_tap(out, channel, tracks, left, right):
    """A substrate tap along the band, tied to the vss bus between its stubs."""
    y = _centre(tracks["vss"]) - BAND_TAP_DROP
    half = BAND_TAP // 2
    contact = rules.CONTACT // 2
    end = rules.TAP_CONTACT_END
    out.add("ptap", left, y - half, right, y + half)

    # its contacts stop short of the ring's, to clear the ring's ties
    x0, x1 = left + end + BAND_TAP_END, right - end - BAND_TAP_END
    out.add("ptapc", x0, y - contact, x1, y + contact)
    out.mcon(x0, y - contact, x1, y + contact)
    out.add("li", x0 - rules.LI_END, y - contact, x1 + rules.LI_END, y + contact)

    # via1 on the bus wherever no vss stub lands near
    taken = [s.x for s in channel.stubs if s.segment == "vss"]
    keep = rules.VIA1 + rules.VIA2
    x = x0 + keep
    while x < x1 - keep:
        if all(abs(x - t) >= keep for t in taken):
            out.via1(x, _centre(tracks["vss"]), along="x")
            out.add("m1", x - rules.VIA1 // 2, y, x + rules.VIA1 // 2, _centre(tracks["vss"]))
            x += BAND_VIA_PITCH
        else:
            x += rules.GRID * 10


def _ring(out, placed, tracks, left, right):
    """The pixel's p+ ring, tied to the vss bus and to the arrays' plates; returns its inside."""
    box = out.bbox()
    inner = (left, box[1] - rules.CLEAR, right, box[3] + rules.CLEAR)
    draw_ring(out, "ptap", inner, RING_WIDTH)
    x_left, x_right = left - RING_WIDTH // 2, right + RING_WIDTH // 2
    y = _centre(tracks["vss"])
    out.via1(x_left, y)
    out.via1(x_right, y)
    # the plates run on to the pixel's side, where the next pixel's meet them
    for store, x, edge in (("xstore1", x_left, left - RING_WIDTH), ("xstore2", x_right, right + RING_WIDTH)):
        plate = _bus(placed, store, "vss")
        out.add("m2", min(edge, plate[0]), plate[1], max(edge, plate[2]), plate[3])
        out.via1(x, _centre(plate))
    return inner


def _link_x(placed, store, pin):
    """x of the metal 3 link between an array's gate bus and the memory's, in the gap between them."""
    gate = _bus(placed, store, "gate")
    memory = _bus(placed, "xcore", pin)
    middle = (gate[2] + memory[0]) // 2 if gate[2] < memory[0] else (memory[2] + gate[0]) // 2
    return middle // rules.GRID * rules.GRID


def _column_lines(out, placed, inner):
    """col1 and out on metal 3 from the pixel's bottom edge to its top, each joined to its read switch."""
    lines = {}
    low, high = inner[1] - RING_WIDTH, inner[3] + RING_WIDTH
    for net, switch, x in (("col1", "xread1", inner[0] + LINE_CLEAR + LINE // 2),
                           ("out", "xread2", inner[2] - LINE_CLEAR - LINE // 2)):
        _reach(out, _bus(placed, switch, "b"), x)
        lines[net] = (x - LINE // 2, low, x + LINE // 2, high)
        out.add("m3", *lines[net])
    return lines


def _shield(out, placed):
    """Metal 4 on vss over the arrays, the memory gates and their links."""
    stores = [placed[n].rect(placed[n].layout.bbox()) for n in ("xstore1", "xstore2")]
    core = placed["xcore"].rect(placed["xcore"].layout.bbox())
    gate2 = _bus(placed, "xcore", "gate2")
    samples = [_bus(placed, n, "b") for n in ("xsample1", "xsample2")]
    low = min(min(b[1] for b in samples), gate2[1]) - rules.BUS_PITCH
    rect = (stores[0][0], low, stores[1][2], max(stores[0][3], stores[1][3], core[3]))
    out.add("m4", *rect)

    # via stacks onto each array's plate bus, on a via1 already there
    for store in ("xstore1", "xstore2"):
        plate = _bus(placed, store, "vss")
        item = placed[store]
        vias = [item.rect((r.x0, r.y0, r.x1, r.y1)) for r in item.layout.rects
                if r.layer == rules.LAYER["via1"]]
        vias = [v for v in vias if v[1] >= plate[1] - rules.VIA1_END and v[3] <= plate[3] + rules.VIA1_END]
        if not vias:
            raise RouteError(f"{store}: no via1 on its plate bus for the shield")
        middle = (plate[0] + plate[2]) // 2
        via = min(vias, key=lambda v: abs((v[0] + v[2]) // 2 - middle))
        x, y = (via[0] + via[2]) // 2, _centre(plate)
        out.via2(x, y)
        out.via3(x, y)
        pad = SHIELD_PAD // 2
        out.add("m3", x - pad, y - pad, x + pad, y + pad)
    return rect
