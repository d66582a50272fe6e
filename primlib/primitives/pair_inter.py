# ----------------------------------------------------------------------------
# pair_inter.py    interdigitated differential pair with end dummies
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import draw_buses, place_rows, strap, wrap
from ..device import Row, bus_above, bus_below
from ..layout import Layout

FINGERS = 16
ROWS = (1, 2, 4)

SCHEMA = [
    params.Choice("type", ("n", "p")),
    params.Length("w", 0.42, 80, kit_low=0.42),
    params.Length("l", 0.15, 20, kit_low=0.15),
    params.Count("fingers", 1, FINGERS),
    params.Choice("pattern", ("ABBA", "ABAB")),
    params.Count("dummies", 0, 2),
    params.Choice("gates", ("common", "split")),
    params.Choice("rows", ROWS, default=1),
]

RING = {"n": "ptap", "p": "ntap"}
BODY = {"n": "vss", "p": "vdd"}
SWAP = {"a": "b", "b": "a", "drain_a": "drain_b", "drain_b": "drain_a"}

# a strap over a gate finger keeps metal 1 spacing to the via pads of the
# diffusion columns on either side
STRAP_PITCH = 2 * (rules.VIA1 + rules.M1_SPACE)


def check(cell, values):
    p = params.check(cell, SCHEMA, values)
    rows = p["rows"]
    if p["fingers"] % rows:
        shares = ", ".join(str(n) for n in range(rows, FINGERS + 1, rows))
        params.fail(cell, "fingers", p["fingers"], f"does not split equally into {rows} rows",
                    f"{shares} at rows = {rows}")
    p["finger"] = params.finger_width(cell, "w", p["w"], p["fingers"])

    # one row stays under 15 um tall, so only a stack is measured
    if rows > 1:
        check_reach(cell, p)
    return p


def ports(p):
    gates = ["gate_a", "gate_b"] if p["gates"] == "split" else ["gate"]
    return ["drain_a", "drain_b", *gates, "source", BODY[p["type"]]]


# ============================================================================
# Finger sequence
# ============================================================================

def sequence(fingers, pattern):
    """Side (a or b) under each gate and the net of each diffusion.

    A drain always lies between two fingers of one side, and sources and
    drains alternate. ABBA is mirror symmetric, so common-centroid, for
    every even count: in two-finger units (AA BB BB AA) when the count is a
    multiple of four, which ends on the source and gives both drains equal
    diffusion, and finger by finger (A BB A) otherwise, which ends on
    drain_a and gives it one diffusion more. ABAB alternates two-finger
    units. Odd counts give the same sequence in both patterns, a single
    finger of each side at the ends, and centroids one finger pitch over
    the count apart.
    """
    if fingers % 2:
        order = "ABBA"
    elif pattern == "ABAB":
        order = "AABB"
    else:
        order = "AABBBBAA" if fingers % 4 == 0 else "ABBA"
    sides = [order[i % len(order)].lower() for i in range(2 * fingers)]

    # the first change of side sits on a source, and the rest alternate
    parity = next(j for j in range(1, len(sides)) if sides[j] != sides[j - 1]) % 2
    diffusions = []
    for j in range(len(sides) + 1):
        side = sides[min(j, len(sides) - 1)]
        diffusions.append("source" if j % 2 == parity else f"drain_{side}")
    return sides, diffusions


def pair_row(p, swap=False):
    """One row's share of both sides; a swapped row exchanges a and b."""
    sides, diffusions = sequence(p["fingers"] // p["rows"], p["pattern"])
    if swap:
        sides = [SWAP[s] for s in sides]
        diffusions = [SWAP.get(d, d) for d in diffusions]
    body = BODY[p["type"]]
    split = p["gates"] == "split"
    gates = [f"gate_{s}" if split else "gate" for s in sides]

    # end dummies: gates on the body, the inner ones share the end diffusion
    dummies = p["dummies"]
    diffusions = ["source"] * dummies + diffusions + ["source"] * dummies
    gates = [body] * dummies + gates + [body] * dummies
    top = "gate_a" if split else "gate"
    bottom = "gate_b" if split else None
    return Row(p["type"], p["finger"], p["l"], diffusions, gates, top=top, bottom=bottom, tie=body)


def bus_plan(p, row):
    """Nets of the buses below a row (diffusions, bottom gate) and above it (top gate, body)."""
    split = p["gates"] == "split"
    below = ["source", "gate_b", "drain_a", "drain_b"] if split else ["source", "drain_a", "drain_b"]
    above = [row.top, row.tie] if p["dummies"] else [row.top]
    return below, above


# ============================================================================
# One row
# ============================================================================

def single(cell, p):
    out = Layout(cell)
    row = pair_row(p)

    # bus plan: diffusions and the bottom gate below, top gate and body above
    below, above = bus_plan(p, row)
    buses = {net: bus_below(i) for i, net in enumerate(below)}
    buses.update({net: bus_above(row.width, i) for i, net in enumerate(above)})
    place_rows(out, [(row, 0, 0, False, buses)])

    x0, _, x1, _ = out.bbox()
    drawn = draw_buses(out, buses, x0, x1)
    pins = {net: drawn[net] for net in ports(p)[:-1]}
    ties = [drawn[row.tie]] if row.tie in drawn else []
    return out, pins, {"rows": [row], "ties": ties, "strips": [(0, row.width)]}


# ============================================================================
# Stacked rows
# ============================================================================

def stack_plan(p, rows):
    """Placements and bus heights of a stack of rows.

    Rows go in pairs: the upper row of a pair is flipped, so both share
    the gate and body buses between them, and each row keeps its own
    diffusion buses on its outer side. Buses are keyed (net, group).
    """
    below, above = bus_plan(p, rows[0])
    w = p["finger"]
    first_above = bus_above(w, 0)
    last_above = bus_above(w, len(above) - 1)
    last_below = bus_below(len(below) - 1)

    placements, buses, strips = [], {}, []
    base = 0
    for k in range(len(rows) // 2):
        lower, upper = rows[2 * k], rows[2 * k + 1]
        top = base + last_above + first_above
        shared = {net: base + bus_above(w, i) for i, net in enumerate(above)}
        outer_low = {net: base + bus_below(i) for i, net in enumerate(below)}
        outer_high = {net: top - bus_below(i) for i, net in enumerate(below)}

        placements.append((lower, 0, base, False, {**outer_low, **shared}))
        placements.append((upper, 0, top, True, {**outer_high, **shared}))
        strips += [(base, base + w), (top - w, top)]
        buses.update({(net, ("gate", k)): y for net, y in shared.items()})
        buses.update({(net, ("low", 2 * k)): y for net, y in outer_low.items()})
        buses.update({(net, ("low", 2 * k + 1)): y for net, y in outer_high.items()})

        # the next pair's lowest bus a bus pitch over this pair's highest
        base = top - 2 * last_below + rules.BUS_PITCH
    return placements, buses, strips


def gate_riser(row):
    """x of the top gate's riser; draw_row rises from the middle finger of that gate."""
    chosen = [i for i, gate in enumerate(row.gates) if gate == row.top]
    return row.centres[chosen[len(chosen) // 2]]


def over_fingers(p, rows, nets):
    """Strap x of each net over the gate fingers, or None where they do not all fit.

    Diffusion straps cross the shared gate buses, so they keep off every
    row's gate riser. The gate strap crosses only diffusion buses and may
    take a riser's place.
    """
    if rules.sd_width(p["l"]) + p["l"] < STRAP_PITCH:
        return None
    dummies = p["dummies"]
    centres = rows[0].centres[dummies:len(rows[0].centres) - dummies]
    risers = {gate_riser(row) for row in rows}
    free = [x for x in centres if x not in risers]

    # drains on the outermost free pair mirrored about the middle, so both see the same wiring
    chosen = {}
    mirrored = [(x, y) for x, y in zip(centres, reversed(centres)) if x < y and x in free and y in free]
    if mirrored and "drain_a" in nets:
        chosen["drain_a"], chosen["drain_b"] = mirrored[0]
    for net in nets:
        if net in chosen:
            continue
        places = sorted(risers) if net == rows[0].top else free
        spare = [x for x in places if x not in chosen.values()]
        if not spare:
            return None
        chosen[net] = spare[len(spare) // 2]
    return chosen


def beside_rows(nets, left, right):
    """Strap x of each net beside the rows, taken in turn left and right."""
    pitch = rules.VIA1 + rules.M1_SPACE
    first = rules.M1_SPACE + rules.VIA1 // 2
    chosen = {}
    for i, net in enumerate(nets):
        step = first + (i // 2) * pitch
        chosen[net] = left - step if i % 2 == 0 else right + step
    return chosen


def stacked(cell, p):
    out = Layout(cell)
    rows = [pair_row(p, swap=r % 2 == 1) for r in range(p["rows"])]
    placements, buses, strips = stack_plan(p, rows)
    place_rows(out, placements)

    # nets on more than one bus are strapped; the ring joins the body buses
    below, above = bus_plan(p, rows[0])
    nets = ["drain_a", "drain_b", *[net for net in below if not net.startswith("drain")]]
    if len(rows) > 2:
        nets.append(rows[0].top)
    x0, _, x1, _ = out.bbox()
    straps = over_fingers(p, rows, nets) or beside_rows(nets, x0, x1)

    reach = rules.VIA1 // 2 + rules.VIA1_END
    left = min(x0, min(straps.values()) - reach)
    right = max(x1, max(straps.values()) + reach)
    drawn = draw_buses(out, buses, left, right)
    for net, x in straps.items():
        heights = sorted(y for (name, _), y in buses.items() if name == net)
        for y_a, y_b in zip(heights, heights[1:]):
            strap(out, x, y_a, y_b)

    pins = {net: drawn[(net, ("low", 0))] for net in below}
    pins[rows[0].top] = drawn[(rows[0].top, ("gate", 0))]
    pins = {net: pins[net] for net in ports(p)[:-1]}
    tie = rows[0].tie
    ties = [rect for (net, _), rect in drawn.items() if net == tie] if tie in above else []
    return out, pins, {"rows": rows, "ties": ties, "strips": strips, "straps": straps, "buses": drawn}


# ============================================================================
# Cell
# ============================================================================

def core(cell, p):
    if p["rows"] == 1:
        return single(cell, p)
    return stacked(cell, p)


def ring_inside(cell, p):
    """Width and height inside the guard ring, from the drawn core."""
    x0, y0, x1, y1 = core(cell, p)[0].bbox()
    return x1 - x0 + 2 * rules.CLEAR, y1 - y0 + 2 * rules.CLEAR


def fits(cell, p):
    """Whether a parameter set splits into its rows and keeps its ring within reach."""
    if p["fingers"] % p["rows"]:
        return False
    try:
        finger = params.finger_width(cell, "w", p["w"], p["fingers"])
    except params.ParameterError:
        return False
    return min(ring_inside(cell, dict(p, finger=finger))) <= params.MAX_RING_SIDE


def check_reach(cell, p):
    """Refuse a stack whose ring leaves the middle over 15 um from its taps."""
    width, height = ring_inside(cell, p)
    if min(width, height) <= params.MAX_RING_SIDE:
        return

    # a stack too wide is named by its fingers, one too tall by its rows
    name, options = ("fingers", range(1, FINGERS + 1)) if width <= height else ("rows", ROWS)
    others = {"fingers": f"rows = {p['rows']}", "rows": f"fingers = {p['fingers']}"}[name]
    found = [str(n) for n in options if fits(cell, dict(p, **{name: n}))]
    allowed = ", ".join(found) if found else "none"
    params.fail(cell, name, p[name], "leaves the middle of the array over 15 um from a tap",
                f"{allowed} at {others}, w = {p['w'] / 1000:g} um, l = {p['l'] / 1000:g} um")


def layout(cell, p):
    inner, pins, info = core(cell, p)
    ring = RING[p["type"]]
    ports = {net: ("m2", rect) for net, rect in pins.items()}
    out = wrap(inner, cell, [(ring, inner.bbox())], ports, [(bus, ring) for bus in info["ties"]])
    return out, info
