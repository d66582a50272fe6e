# ----------------------------------------------------------------------------
# compact_pixel.py    dense in-pixel part of the CDS cell
# ----------------------------------------------------------------------------

from .. import params, rules
from ..layout import Layout
from . import cds_pixel, roles
from .channel import RouteError

ROLES = {
    "core":    "mirror_ncas",
    "switch":  "switch_dummy",
    "storage": "storage_array",
}

# every device is drawn flat from its instance's sizes; the schematic keeps
# the instances, whose parallel units LVS merges
REQUIRED = {
    "core":    {"gates": "split", "ring": "none", "fingers": 1, "dummies": 0},
    "switch":  {"type": "cmos", "ring": "none"},
    "storage": {"plate": "vss", "ring": "none", "rows": 1},
}

SCHEMA = [
    params.Length("w_load", 0.42, 4, kit_low=0.42),
    params.Length("l_load", 0.15, 5, kit_low=0.15),
    params.Length("w_node", 0.42, 3.2, kit_low=0.42),
    params.Length("l_node", 0.15, 2, kit_low=0.15),
]

# the first pass's ports, in the same order
PORTS = cds_pixel.PORTS
CONTROLS = PORTS[3:17]

# ============================================================================
# Floorplan
# ============================================================================

# width; the height follows the storage tier, whose diffusion keeps the
# implant's enclosure and half the tap spacing off the top side
PITCH = 20000
TOP_MARGIN = 255

# metal 2 heights from the bottom: vss over the substrate strip, vdd, the
# row controls, then the local tracks and vcasc under the storage tier
HEIGHT_PITCH = rules.BUS_PITCH - 2 * rules.VIA1_END
FIRST_HEIGHT = 475
HEIGHTS = ["vss", "vdd", "w1", "w1_b", "w2", "w2_b", "park", "s2", "s1", "park_b",
           "r1", "r1_b", "s1_b", "s2_b", "r2", "r2_b", "load", "in", ("col1", "out"), ("casc1", "casc2"), "vcasc"]

# heights where metal 3 lands on via2, whose metal 2 is taller than a bus;
# the pair's supply straps land on vss and vdd
LANDED = ("vss", "vdd", ("col1", "out"), ("casc1", "casc2"))
LANDED_PITCH = (rules.VIA2 + rules.BUS) // 2 + rules.M2_SPACE

# switch columns, left to right: name, then a, b, on, on_b
SWITCHES = [
    ("xpark",    "in",    "load",  "park", "park_b"),
    ("xsample1", "casc1", "gate1", "s1",   "s1_b"),
    ("xinput1",  "in",    "casc1", "w1",   "w1_b"),
    ("xread1",   "casc1", "col1",  "r1",   "r1_b"),
    ("xread2",   "casc2", "out",   "r2",   "r2_b"),
    ("xinput2",  "in",    "casc2", "w2",   "w2_b"),
    ("xsample2", "casc2", "gate2", "s2",   "s2_b"),
]
SAMPLES = {"xsample1": "xstore1", "xsample2": "xstore2"}

# four columns left of the node capacitor, three right of it; each column's
# on lane runs this far left of its diffusion
COLUMN_PITCH = 1720
COLUMN_X = [1020 + k * COLUMN_PITCH for k in range(4)] + [10480 + k * COLUMN_PITCH for k in range(3)]
SWITCH_Y = 1655
ON_LANE = 255

NODE_X = 7650
LOAD_X = 15635

# substrate strip along the bottom and up both sides; the bottom one keeps
# the tap spacing off the column block's ring, the sides half of it off the
# next pixel's
BOTTOM = 270
EDGE = 135
TAP = 410
SIDE_Y = 2000

# storage tier
TIER_Y = 8760
STORE_X = {"xstore1": 815, "xstore2": 12900}
CORE_X = 7450
LINK_X = {"gate1": 7265, "gate2": 12300}

# A sample switch's b lane ends in its array's gate strip and starts under
# the lowest row control, so that every control crosses both gates' lanes
# alike and a complementary pair's charges cancel.
SAMPLE_REACH = 300
CONTROLS_LOW = "w1"

# metal 3 lines over the memories: the column lines and casc2's drop
LINE_X = {"col1": 8800, "casc2": 9450, "out": 10100}
LINE = rules.M3_WIDTH + 2 * rules.VIA2_M3

HALF = rules.CONTACT // 2
DIFF_END = rules.CONTACT_DIFF_END
GATE_GAP = rules.CONTACT_GATE
END_REGION = DIFF_END + rules.CONTACT + GATE_GAP
INNER_REGION = 2 * GATE_GAP + rules.CONTACT

# a diffusion that narrows between two gates runs on past the wider gate,
# then keeps the poly spacing off the narrower one
POLY_DIFF = 75              # poly.4
STEP_REGION = rules.DIFF_OVERHANG + POLY_DIFF

PAD_LONG = rules.CONTACT + 2 * rules.PC_POLY_END
PAD_SHORT = rules.CONTACT + 2 * rules.PC_POLY
PAD_OFF = rules.PC_DIFF


def check(cell, values, instances):
    return roles.check(cell, values, instances, SCHEMA, ROLES, REQUIRED)


def height(net):
    """Centre of a net's metal 2 height; heights that carry via2 keep the wider via2 spacing."""
    y = FIRST_HEIGHT
    for index, entry in enumerate(HEIGHTS):
        if index and (HEIGHTS[index - 1] in LANDED or entry in LANDED):
            y += LANDED_PITCH - HEIGHT_PITCH
        if net == entry or (isinstance(entry, tuple) and net in entry):
            return y
        y += HEIGHT_PITCH
    raise RouteError(f"net {net} has no metal 2 height")


# ============================================================================
# Drawing helpers
# ============================================================================

def snap(value):
    return value // rules.GRID * rules.GRID


def contact_row(out, kind, x0, y0, x1, y1, metal=False):
    """A diffusion contact strip with its local interconnect, mcon and metal 1 if asked."""
    layer = rules.DEVICE[kind]["contact"]
    out.add(layer, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        out.add("li", x0 - rules.LI_END, y0, x1 + rules.LI_END, y1)
    else:
        out.add("li", x0, y0 - rules.LI_END, x1, y1 + rules.LI_END)
    if metal:
        out.mcon(x0, y0, x1, y1)


def poly_pad(out, x, y, along="y", metal=True, li_along=None):
    """A poly contact centred on (x, y).

    The poly's long enclosure runs along the given axis, the local
    interconnect's along li_along, by default the same one.
    """
    wide, tall = (PAD_SHORT, PAD_LONG) if along == "y" else (PAD_LONG, PAD_SHORT)
    if (li_along or along) == "y":
        li = (x - HALF, y - HALF - rules.LI_END, x + HALF, y + HALF + rules.LI_END)
    else:
        li = (x - HALF - rules.LI_END, y - HALF, x + HALF + rules.LI_END, y + HALF)
    out.add("poly", x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2)
    out.add("pc", x - HALF, y - HALF, x + HALF, y + HALF)
    out.add("li", *li)
    if metal:
        out.mcon(x - HALF, y - HALF, x + HALF, y + HALF)


def lane(out, x, y_a, y_b, half=(2 * rules.MCON_M1 + rules.CONTACT) // 2):
    """A metal 1 lane between two heights."""
    out.add("m1", x - half, min(y_a, y_b) - half, x + half, max(y_a, y_b) + half)


def land(out, x, net):
    """Via1 from a lane on to its net's metal 2 height."""
    out.via1(x, height(net))


# ============================================================================
# Switch column
# ============================================================================

def switch_column(out, x0, y0, sizes):
    """One cmos switch with its half-size dummies, n half under p half.

    Poly line A carries on (n switch, p dummy) and line B on_b (n dummy, p
    switch). The lanes, left to right, carry on, a, b and on_b; returns
    each lane's x and the y of its contact, and the p half's lower edge.
    """
    wn, wp, length = sizes["w"], 2 * sizes["w"], sizes["l"]
    line_a = x0 + END_REGION
    middle = line_a + length
    line_b = middle + STEP_REGION
    right = line_b + length + END_REGION

    # n half: the switch under line A at wn, the dummy under line B at wn / 2
    out.add("ndiff", x0, y0, middle + rules.DIFF_OVERHANG, y0 + wn)
    out.add("ndiff", x0, y0, right, y0 + wn // 2)

    # p half: the dummy under line A at wp / 2, the switch under line B at wp
    p0 = y0 + wn + rules.NWELL_NDIFF + rules.NWELL_PDIFF
    out.add("pdiff", x0, p0, right, p0 + wp // 2)
    out.add("pdiff", line_b - rules.DIFF_OVERHANG, p0, right, p0 + wp)

    # contact columns: c0, c1 and c2 between and beside the lines
    c0 = (x0 + DIFF_END, x0 + DIFF_END + rules.CONTACT)
    c1 = (middle + GATE_GAP, middle + GATE_GAP + rules.CONTACT)
    c2 = (right - DIFF_END - rules.CONTACT, right - DIFF_END)
    low, high = y0 + DIFF_END, y0 + wn - DIFF_END
    narrow = y0 + wn // 2 - DIFF_END
    contact_row(out, "n", c0[0], low, c0[1], high, metal=True)
    contact_row(out, "n", c1[0], low, c1[1], narrow, metal=True)
    contact_row(out, "n", c2[0], low, c2[1], narrow)
    p_low, p_narrow, p_high = p0 + DIFF_END, p0 + wp // 2 - DIFF_END, p0 + wp - DIFF_END
    contact_row(out, "p", c0[0], p_low, c0[1], p_narrow)
    contact_row(out, "p", c1[0], p_low, c1[1], p_narrow, metal=True)
    contact_row(out, "p", c2[0], p_low, c2[1], p_high)

    # b: each half's two contacts joined across its dummy, the halves by lane b
    mid_n = y0 + wn // 4
    out.add("li", c1[0], mid_n - HALF, c2[1], mid_n + HALF)
    mid_p = p0 + wp // 4
    out.add("li", c0[0], mid_p - HALF, c1[1], mid_p + HALF)

    # a: c0 of the n half to c2 of the p half, in local interconnect across the gap
    jog = y0 + wn
    out.add("li", c0[0], high, c0[1], jog + rules.CONTACT)
    out.add("li", c0[0], jog, c2[1], jog + rules.CONTACT)
    out.add("li", c2[0], jog, c2[1], p_low)

    # poly lines: A from its pad under the n half to the p dummy's end, B
    # from the n dummy's end to its pad over the p half
    pad_low = y0 - PAD_OFF - HALF
    lane_on = x0 - ON_LANE
    out.add("poly", line_a, pad_low, middle, p0 + wp // 2 + rules.POLY_ENDCAP)
    out.add("poly", lane_on - PAD_SHORT // 2, pad_low - PAD_LONG // 2, middle, pad_low + PAD_LONG // 2)
    poly_pad(out, lane_on, pad_low)
    pad_high = p0 + wp + PAD_OFF + HALF
    lane_on_b = c2[0] + HALF
    out.add("poly", line_b, y0 - rules.POLY_ENDCAP, line_b + length, pad_high)
    out.add("poly", line_b, pad_high - PAD_LONG // 2, lane_on_b + PAD_SHORT // 2, pad_high + PAD_LONG // 2)
    poly_pad(out, lane_on_b, pad_high, li_along="x")

    lanes = {
        "on":   (lane_on, pad_low),
        "a":    (c0[0] + HALF, (low + high) // 2),
        "b":    (c1[0] + HALF, (low + narrow) // 2),
        "on_b": (lane_on_b, pad_high),
    }
    return lanes, p0


def wire_column(out, lanes, nets, sample):
    """Each lane of a switch column on to its metal 2 height; a sample switch's b rises to its array."""
    a, b, on, on_b = nets
    for key, net in (("on", on), ("on_b", on_b), ("a", a)):
        x, y = lanes[key]
        lane(out, x, y, height(net))
        land(out, x, net)
    x, y = lanes["b"]
    if sample:
        lane(out, x, height(CONTROLS_LOW) - HEIGHT_PITCH // 2, TIER_Y + SAMPLE_REACH)
        return x
    lane(out, x, y, height(b))
    land(out, x, b)
    return x


# ============================================================================
# Own elements
# ============================================================================

# a tap butted to a pfet's diffusion keeps 0.3 um off its gate
BUTTED_GATE = 300           # poly.6
TAP_GATE = BUTTED_GATE - END_REGION


def node_element(out, x0, y0, sizes):
    """The pixel node capacitor, a pfet gate on in over vdd, with the well's tap butted to it."""
    width, length = sizes["w_node"], sizes["l_node"]
    right = x0 + 2 * END_REGION + length + TAP_GATE
    out.add("pdiff", x0, y0, right, y0 + width)
    left_contact = (x0 + DIFF_END, x0 + DIFF_END + rules.CONTACT)
    right_contact = (right - DIFF_END - rules.CONTACT, right - DIFF_END)
    low, high = y0 + DIFF_END, y0 + width - DIFF_END
    contact_row(out, "p", left_contact[0], low, left_contact[1], high)
    contact_row(out, "p", right_contact[0], low, right_contact[1], high)
    out.add("li", left_contact[0], low - rules.LI_END - rules.CONTACT, right_contact[1], low - rules.LI_END)

    # tap butted on the right, joined to the channel's contacts
    tap = (right, right + TAP)
    inset = rules.TAP_CONTACT_END
    out.add("ntap", tap[0], y0, tap[1], y0 + width)
    out.add("ntapc", tap[0] + inset, y0 + inset, tap[1] - inset, y0 + width - inset)
    out.add("li", tap[0] + inset, y0 + inset - rules.LI_END, tap[1] - inset, y0 + width - inset + rules.LI_END)
    out.mcon(tap[0] + inset, y0 + inset, tap[1] - inset, y0 + width - inset)
    middle = snap(y0 + width // 2)
    out.add("li", right_contact[0], middle - HALF, tap[1] - inset, middle + HALF)

    # gate and its pad over the channel
    gate = (x0 + END_REGION, x0 + END_REGION + length)
    gate_x = snap((gate[0] + gate[1]) // 2)
    pad_y = y0 + width + PAD_OFF + HALF
    out.add("poly", gate[0], y0 - rules.POLY_ENDCAP, gate[1], pad_y + PAD_LONG // 2)
    poly_pad(out, gate_x, pad_y)
    lane(out, gate_x, pad_y, height("in"))
    land(out, gate_x, "in")

    tap_x = (tap[0] + tap[1]) // 2
    lane(out, tap_x, middle, height("vdd"))
    out.via1(tap_x, height("vdd"), along="x")
    return {"in": gate_x}


def load_element(out, x0, y0, sizes):
    """The diode-connected park load, drain row on top, source row down to the substrate strip."""
    width, length = sizes["w_load"], sizes["l_load"]
    gate = (y0 + END_REGION, y0 + END_REGION + length)
    top = gate[1] + END_REGION
    out.add("ndiff", x0, y0, x0 + width, top)
    out.add("poly", x0 - rules.POLY_ENDCAP, gate[0], x0 + width + rules.POLY_ENDCAP, gate[1])

    # the source row's metal 1 runs down on to the strip's
    source = (y0 + DIFF_END, y0 + DIFF_END + rules.CONTACT)
    drain = (top - DIFF_END - rules.CONTACT, top - DIFF_END)
    contact_row(out, "n", x0 + DIFF_END, source[0], x0 + width - DIFF_END, source[1], metal=True)
    contact_row(out, "n", x0 + DIFF_END, drain[0], x0 + width - DIFF_END, drain[1], metal=True)
    middle = snap(x0 + width // 2)
    lane(out, middle, BOTTOM + TAP // 2, source[0])

    # gate pad on the right, tied up to the drain row
    pad_x = x0 + width + PAD_OFF + HALF
    pad_y = gate[1] - PAD_SHORT // 2
    out.add("poly", x0 + width, gate[0], pad_x + PAD_LONG // 2, gate[1])
    poly_pad(out, pad_x, pad_y, along="x", metal=False)
    out.add("li", pad_x - HALF - rules.LI_END, pad_y, pad_x + HALF, drain[1])
    out.add("li", x0 + width - DIFF_END, drain[0], pad_x + HALF, drain[1])

    lane(out, middle, drain[0], height("load"))
    land(out, middle, "load")
    return {"load": middle}


def substrate_tap(out, top):
    """A contacted p+ strip along the bottom and up both sides, tied to the vss bus."""
    inset = rules.TAP_CONTACT_END
    x0, x1 = EDGE, PITCH - EDGE
    out.add("ptap", x0, BOTTOM, x1, BOTTOM + TAP)
    out.add("ptapc", x0 + inset, BOTTOM + inset, x1 - inset, BOTTOM + TAP - inset)
    out.add("li", x0 + inset - rules.LI_END, BOTTOM + inset, x1 - inset + rules.LI_END, BOTTOM + TAP - inset)
    out.mcon(x0 + inset, BOTTOM + inset, x1 - inset, BOTTOM + TAP - inset)

    # the side strips start over the switch row, clear of its poly contacts;
    # their metal 1 runs on down to the bottom strip's
    for left in (x0, x1 - TAP):
        out.add("ptap", left, SIDE_Y, left + TAP, top - EDGE)
        contact = (left + inset, SIDE_Y + inset, left + TAP - inset, top - EDGE - inset)
        out.add("ptapc", *contact)
        out.add("li", contact[0], contact[1] - rules.LI_END, contact[2], contact[3] + rules.LI_END)
        out.mcon(*contact)
        out.add("m1", left + inset - rules.MCON_M1, BOTTOM + inset, left + TAP - inset + rules.MCON_M1,
                contact[1])
    for x in range(1500, PITCH - 1000, 2500):
        out.via1(x, height("vss"), along="x")


# ============================================================================
# Storage tier
# ============================================================================

def storage_element(out, x0, sizes, lands):
    """One storage gate as a single finger of the array's whole width, its gate strip underneath.

    lands are the x of the gate contacts on the strip; returns the plates'
    metal 1 rectangles, left and right.
    """
    width, length = sizes["w"] * sizes["columns"], sizes["l"]
    strip = (TIER_Y, TIER_Y + PAD_LONG)
    y0 = strip[1] + PAD_OFF - rules.PC_POLY_END
    y1 = y0 + width
    x1 = x0 + 2 * END_REGION + length
    out.add("ndiff", x0, y0, x1, y1)
    gate = (x0 + END_REGION, x0 + END_REGION + length)
    out.add("poly", gate[0], strip[0], gate[1], y1 + rules.POLY_ENDCAP)
    for x in lands:
        poly_pad(out, x, (strip[0] + strip[1]) // 2)

    # plates on both sides, joined over the gate's top end
    plates = []
    for left in (x0 + DIFF_END, x1 - DIFF_END - rules.CONTACT):
        contact_row(out, "n", left, y0 + DIFF_END, left + rules.CONTACT, y1 - DIFF_END, metal=True)
        m1 = (left - rules.MCON_M1, y0 + DIFF_END - rules.MCON_M1_END, left + rules.CONTACT + rules.MCON_M1,
              y1 + 160)
        out.add("m1", *m1)
        plates.append(m1)
    out.add("m1", plates[0][0], y1 + 20, plates[1][2], y1 + 160)
    return plates, (x0, y0, x1, y1)


# a memory gate's pad sits this far along the gate from its drain end, clear
# of the drain's wider diffusion
MEMORY_PAD = 300


def core_element(out, x0, sizes):
    """Both memories in one strip, sources shared in the middle, each cascode at its end.

    Returns the y of each named row and pad.
    """
    w_cas, l_cas, w_mem, l_mem = sizes["w_cas"], sizes["l_cas"], sizes["w_mem"], sizes["l_mem"]
    narrow = (x0 + (w_cas - w_mem) // 2, x0 + (w_cas + w_mem) // 2)
    y = {"casc1": TIER_Y}
    y["cascode1"] = y["casc1"] + END_REGION
    y["drain1"] = y["cascode1"] + l_cas
    y["memory1"] = y["drain1"] + STEP_REGION
    y["vss"] = y["memory1"] + l_mem
    y["memory2"] = y["vss"] + INNER_REGION
    y["drain2"] = y["memory2"] + l_mem
    y["cascode2"] = y["drain2"] + STEP_REGION
    y["casc2"] = y["cascode2"] + l_cas
    top = y["casc2"] + END_REGION
    y["top"] = top

    # diffusion: the cascodes' width at both ends, the memories' between
    out.add("ndiff", x0, y["casc1"], x0 + w_cas, y["drain1"] + rules.DIFF_OVERHANG)
    out.add("ndiff", x0, y["cascode2"] - rules.DIFF_OVERHANG, x0 + w_cas, top)
    out.add("ndiff", narrow[0], y["drain1"], narrow[1], y["cascode2"])

    # rows
    end = x0 + w_cas
    contact_row(out, "n", x0 + DIFF_END, y["casc1"] + DIFF_END, end - DIFF_END, y["cascode1"] - GATE_GAP)
    contact_row(out, "n", x0 + DIFF_END, y["casc2"] + GATE_GAP, end - DIFF_END, top - DIFF_END)
    low = {"drain1": y["drain1"] + GATE_GAP, "vss": y["vss"] + GATE_GAP,
           "drain2": y["cascode2"] - GATE_GAP - rules.CONTACT}
    rows = {name: (narrow[0] + DIFF_END, start, narrow[1] - DIFF_END, start + rules.CONTACT)
            for name, start in low.items()}
    for name in ("drain1", "drain2"):
        contact_row(out, "n", *rows[name])
        out.label(name, "li", *rows[name])
    contact_row(out, "n", *rows["vss"], metal=True)

    # cascode gates with their pads on the right
    pad_x = end + PAD_OFF + HALF
    pads = {}
    for name in ("cascode1", "cascode2"):
        out.add("poly", x0 - rules.POLY_ENDCAP, y[name], pad_x + PAD_LONG // 2, y[name] + l_cas)
        middle = snap(y[name] + l_cas // 2)
        poly_pad(out, pad_x, middle, along="x")
        pads[name] = (pad_x, middle)

    # memory gates, gate1's pad on the left low down, gate2's on the right high up
    for name in ("memory1", "memory2"):
        out.add("poly", narrow[0] - rules.POLY_ENDCAP, y[name], narrow[1] + rules.POLY_ENDCAP, y[name] + l_mem)
    gate1 = (narrow[0] - PAD_OFF - HALF, y["memory1"] + MEMORY_PAD)
    gate2 = (narrow[1] + PAD_OFF + HALF, y["memory2"] + l_mem - MEMORY_PAD)
    for (x, pad_y), edge in ((gate1, narrow[0]), (gate2, narrow[1])):
        out.add("poly", min(x - PAD_LONG // 2, edge), pad_y - PAD_SHORT // 2, max(x + PAD_LONG // 2, edge),
                pad_y + PAD_SHORT // 2)
        poly_pad(out, x, pad_y, along="x")
    pads["gate1"], pads["gate2"] = gate1, gate2
    return y, rows, pads


# ============================================================================
# Block
# ============================================================================

LINK = 140                  # met1.1, the gate links' metal 1
M2_WIDE_SPACE = 280         # met2.3b, next to metal 2 over 3 um wide
LOCAL_END = rules.VIA2 // 2 + rules.VIA2_M2_END
SHIELD_PAD = 500


def _via_stack(out, x, y):
    """Metal 1 up to the metal 4 shield."""
    out.via1(x, y)
    out.via2(x, y)
    out.add("m3", x - SHIELD_PAD // 2, y - SHIELD_PAD // 2, x + SHIELD_PAD // 2, y + SHIELD_PAD // 2)
    out.via3(x, y)


def layout(cell, sizes, parts):
    """The pixel; parts maps each role to its primitive module, parameters and layout."""
    switch, core, storage = parts["switch"][1], parts["core"][1], parts["storage"][1]
    out = Layout(cell)
    spans = {}

    def reach(net, x):
        spans.setdefault(net, []).append(x)

    # switch columns under the row controls
    gates = {}
    for x0, (name, *nets) in zip(COLUMN_X, SWITCHES):
        lanes, p0 = switch_column(out, x0, SWITCH_Y, switch)
        x_b = wire_column(out, lanes, nets, name in SAMPLES)
        reach(nets[0], lanes["a"][0])
        if name in SAMPLES:
            gates[SAMPLES[name]] = x_b
        else:
            reach(nets[1], x_b)

    # node capacitor and the well's tap beside the read switches, load at the right
    node = node_element(out, NODE_X, p0, sizes)
    reach("in", node["in"])
    load = load_element(out, LOAD_X, SWITCH_Y, sizes)
    reach("load", load["load"])
    well_top = p0 + max(2 * switch["w"], sizes["w_node"])
    out.add("nwell", COLUMN_X[0] - rules.NWELL_PDIFF, p0 - rules.NWELL_PDIFF,
            COLUMN_X[-1] + right_of_column(switch) + rules.NWELL_PDIFF, well_top + rules.NWELL_PDIFF)

    # storage tier: arrays either side of the memories
    y, rows, pads = core_element(out, CORE_X, core)
    length = storage["l"]
    links = {"xstore1": STORE_X["xstore1"] + END_REGION + length - 200,
             "xstore2": STORE_X["xstore2"] + END_REGION + 200}
    plates, boxes = {}, {}
    for name in ("xstore1", "xstore2"):
        plates[name], boxes[name] = storage_element(out, STORE_X[name], storage, [gates[name], links[name]])
    strip_y = TIER_Y + PAD_LONG // 2
    tracks = _gate_links(out, links, strip_y, pads)
    top = snap(max(y["top"], *(box[3] for box in boxes.values())) + TOP_MARGIN + rules.GRID - 1)
    substrate_tap(out, top)

    # cascode drains: casc1 down on metal 1, casc2 down on metal 3 over the memories
    casc1_x = CORE_X + 350
    out.mcon(casc1_x - HALF, y["casc1"] + DIFF_END, casc1_x + HALF, y["cascode1"] - GATE_GAP)
    lane(out, casc1_x, height("casc1"), y["casc1"] + DIFF_END)
    land(out, casc1_x, "casc1")
    reach("casc1", casc1_x)
    casc2_x = LINE_X["casc2"]
    casc2_y = y["casc2"] + GATE_GAP + HALF
    out.mcon(casc2_x - HALF, casc2_y - HALF, casc2_x + HALF, casc2_y + HALF)
    out.via1(casc2_x, casc2_y, along="x")
    out.via2(casc2_x, casc2_y)
    drop = (casc2_x - LINE // 2, height("casc2") - LINE // 2, casc2_x + LINE // 2, casc2_y + LINE // 2)
    out.add("m3", *drop)
    out.via2(casc2_x, height("casc2"))
    reach("casc2", casc2_x)

    # vcasc up the memories' right side to both cascode pads
    pad_x = pads["cascode1"][0]
    lane(out, pad_x, height("vcasc"), pads["cascode2"][1])
    land(out, pad_x, "vcasc")

    # vss on metal 2 over the whole tier but gate2's crossing; Magic gives a
    # metal 3 line a fringe to poly some microns off, which only metal 2 over
    # the poly stops
    vss_y = (rows["vss"][1] + rows["vss"][3]) // 2
    reach_m2 = rules.VIA1 // 2 + rules.VIA1_END + M2_WIDE_SPACE
    bottom = height("vcasc") + rules.BUS // 2 + M2_WIDE_SPACE
    plate = [(boxes["xstore1"][0], bottom, CORE_X, top - 300),
             (CORE_X, bottom, pads["gate2"][0] - reach_m2, y["cascode2"]),
             (LINK_X["gate2"] + reach_m2, bottom, boxes["xstore2"][2], top - 300)]
    for rect in plate:
        out.add("m2", *rect)
    for x in LINE_X.values():
        out.via1(x, vss_y, along="x")
    for name, side in (("xstore1", 1), ("xstore2", 0)):
        inner = plates[name][side]
        out.via1((inner[0] + inner[2]) // 2, vss_y)

    # plates tied to the side strips and to the shield
    middle = snap((boxes["xstore1"][1] + boxes["xstore1"][3]) // 2)
    left, right = plates["xstore1"][0], plates["xstore2"][1]
    out.add("m1", EDGE + TAP // 2, middle - 100, left[0] + 10, middle + 100)
    out.add("m1", right[2] - 10, middle - 100, PITCH - EDGE - TAP // 2, middle + 100)
    shield = (300, TIER_Y, PITCH - 300, top - 150)
    out.add("m4", *shield)
    for plate_m1 in (left, right):
        _via_stack(out, (plate_m1[0] + plate_m1[2]) // 2, middle + 1500)

    # column lines, each joined to its read switch's b on its metal 2 height
    lines = {}
    for net in ("col1", "out"):
        x = LINE_X[net]
        lines[net] = (x - LINE // 2, 0, x + LINE // 2, top)
        out.add("m3", *lines[net])
        out.via2(x, height(net))
        reach(net, x)

    # metal 2: buses across the pixel, local tracks where their pins are
    drawn = {}
    for entry in HEIGHTS:
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            y_net = height(net)
            if net in spans:
                xs = spans[net]
                rect = (min(xs) - LOCAL_END, y_net - rules.BUS // 2, max(xs) + LOCAL_END, y_net + rules.BUS // 2)
            else:
                rect = (0, y_net - rules.BUS // 2, PITCH, y_net + rules.BUS // 2)
            out.add("m2", *rect)
            drawn[net] = rect

    # ports in the schematic's order, inner nets as plain labels
    for net in PORTS:
        if net in lines:
            out.port(net, "m3", *lines[net])
        else:
            out.port(net, "m2", *drawn[net])
    for net in ("casc1", "casc2", "load"):
        out.label(net, "m2", *drawn[net])
    for net, rect in tracks.items():
        out.label(net, "m1", *rect)

    info = {"height": top, "lines": lines, "tracks": drawn, "shield": shield, "stores": boxes, "core": y,
            "links": tracks, "plate": plate}
    return out, info


def right_of_column(switch):
    """Width of a switch column's diffusion."""
    return 2 * END_REGION + 2 * switch["l"] + STEP_REGION


def _gate_links(out, links, strip_y, pads):
    """gate1 and gate2 from each array's gate strip to its memory's pad; returns a piece of each."""
    half = LINK // 2
    found = {}

    # gate1 on metal 1 up the gap left of the memories
    x = LINK_X["gate1"]
    pad_x, pad_y = pads["gate1"]
    out.add("m1", links["xstore1"] - half, strip_y - half, x + half, strip_y + half)
    lane(out, x, strip_y, pad_y, half=half)
    out.add("m1", x - half, pad_y - half, pad_x, pad_y + half)
    found["gate1"] = (x - half, strip_y, x + half, pad_y)

    # gate2 over the vcasc lane on metal 2, then down the gap on metal 1
    x = LINK_X["gate2"]
    pad_x, pad_y = pads["gate2"]
    out.via1(pad_x, pad_y)
    out.via1(x, pad_y)
    out.add("m2", pad_x, pad_y - rules.BUS // 2, x, pad_y + rules.BUS // 2)
    lane(out, x, strip_y, pad_y, half=half)
    out.add("m1", x - half, strip_y - half, links["xstore2"] + half, strip_y + half)
    found["gate2"] = (x - half, strip_y, x + half, pad_y)
    return found
