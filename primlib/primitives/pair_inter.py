# ----------------------------------------------------------------------------
# pair_inter.py    interdigitated differential pair with end dummies
# ----------------------------------------------------------------------------

from .. import params
from ..assemble import draw_buses, place_rows, wrap
from ..device import Row, bus_above, bus_below
from ..layout import Layout

SCHEMA = [
    params.Choice("type", ("n", "p")),
    params.Length("w", 0.42, 80, kit_low=0.42),
    params.Length("l", 0.15, 20, kit_low=0.15),
    params.Count("fingers", 1, 8),
    params.Choice("pattern", ("ABBA", "ABAB")),
    params.Count("dummies", 0, 2),
    params.Choice("gates", ("common", "split")),
]

RING = {"n": "ptap", "p": "ntap"}
BODY = {"n": "vss", "p": "vdd"}


def check(cell, values):
    p = params.check(cell, SCHEMA, values)
    p["finger"] = params.finger_width(cell, "w", p["w"], p["fingers"])
    return p


def ports(p):
    gates = ["gate_a", "gate_b"] if p["gates"] == "split" else ["gate"]
    return ["drain_a", "drain_b", *gates, "source", BODY[p["type"]]]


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


def pair_row(p):
    sides, diffusions = sequence(p["fingers"], p["pattern"])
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


def core(cell, p):
    out = Layout(cell)
    row = pair_row(p)

    # bus plan: diffusions and the bottom gate below, top gate and body above
    split = p["gates"] == "split"
    below = ["source", "gate_b", "drain_a", "drain_b"] if split else ["source", "drain_a", "drain_b"]
    above = [row.top, row.tie] if p["dummies"] else [row.top]
    buses = {net: bus_below(i) for i, net in enumerate(below)}
    buses.update({net: bus_above(row.width, i) for i, net in enumerate(above)})
    place_rows(out, [(row, 0, 0, False, buses)])

    x0, _, x1, _ = out.bbox()
    drawn = draw_buses(out, buses, x0, x1)
    pins = {net: drawn[net] for net in ports(p)[:-1]}
    ties = [drawn[row.tie]] if row.tie in drawn else []
    return out, pins, {"rows": [row], "ties": ties}


def layout(cell, p):
    inner, pins, info = core(cell, p)
    ring = RING[p["type"]]
    ports = {net: ("m2", rect) for net, rect in pins.items()}
    out = wrap(inner, cell, [(ring, inner.bbox())], ports, [(bus, ring) for bus in info["ties"]])
    return out, info
