# ----------------------------------------------------------------------------
# storage_array.py    array of MOS-gate storage capacitors
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import bare, draw_buses, place_rows, strap, wrap
from ..device import Row, bus_above, bus_below
from ..layout import Layout

SCHEMA = [
    params.Length("w", 0.42, 10, kit_low=0.42),
    params.Length("l", 0.15, 20, kit_low=0.15),
    params.Count("rows", 1, 8),
    params.Count("columns", 1, 16),
    params.Choice("plate", ("vss", "pin")),
    params.ring_option(),
]

MARGIN = rules.VIA1 + 2 * rules.M1_SPACE


def check(cell, values):
    p = params.check(cell, SCHEMA, values)
    width, height = ring_inside(cell, p)
    if min(width, height) > params.MAX_RING_SIDE:
        short, length, axis = ("columns", "l", 0) if width <= height else ("rows", "w", 1)

        # one row or one column always fits within the ranges above
        fits = max(n for n in range(1, p[short])
                   if ring_inside(cell, dict(p, **{short: n}))[axis] <= params.MAX_RING_SIDE)
        params.fail(cell, short, p[short], "leaves the middle of the array over 15 um from a tap",
                    f"at most {fits} {short} at {length} = {p[length] / 1000:g} um")
    return p


def ports(p):
    return ["gate", "plate", "vss"] if p["plate"] == "pin" else ["gate", "vss"]


def ring_inside(cell, p):
    """Width and height inside the guard ring, from the drawn core."""
    x0, y0, x1, y1 = core(cell, p)[0].bbox()
    return x1 - x0 + 2 * rules.CLEAR, y1 - y0 + 2 * rules.CLEAR


def core(cell, p):
    out = Layout(cell)
    plate = "plate" if p["plate"] == "pin" else "vss"

    # odd rows are flipped, so each pair of rows shares its gate bus and
    # neighbouring pairs share a plate bus
    above, below = bus_above(p["w"]), bus_below(0)
    period = 2 * (above - below)
    gate_buses, plate_buses, placements, rows = {}, {}, [], []
    for r in range(p["rows"]):
        k = r // 2
        gate_y = k * period + above
        if r % 2:
            dy, flip, plate_key = k * period + 2 * above, True, k + 1
        else:
            dy, flip, plate_key = k * period, False, k
        plate_y = plate_key * period + below
        gate_buses[("gate", k)] = gate_y
        plate_buses[(plate, plate_key)] = plate_y
        row = Row("n", p["w"], p["l"], [plate] * (p["columns"] + 1), ["gate"] * p["columns"], top="gate")
        rows.append(row)
        placements.append((row, 0, dy, flip, {"gate": gate_y, plate: plate_y}))
    place_rows(out, placements)

    # buses, gate straps on the left and plate straps on the right
    x0, _, x1, _ = out.bbox()
    left, right = x0 - MARGIN, x1 + MARGIN
    drawn = draw_buses(out, {**gate_buses, **plate_buses}, left, right)
    reach = rules.VIA1 // 2 + rules.VIA1_END
    for x, group in ((left + reach, gate_buses), (right - reach, plate_buses)):
        heights = sorted(group.values())
        for y_a, y_b in zip(heights, heights[1:]):
            strap(out, x, y_a, y_b)

    pins = {"gate": drawn[("gate", 0)]}
    if plate == "plate":
        pins["plate"] = drawn[("plate", 0)]
    ties = [drawn[key] for key in plate_buses] if plate == "vss" else []
    return out, pins, {"rows": rows, "ties": ties}


def layout(cell, p):
    inner, pins, info = core(cell, p)
    ports = {net: ("m2", rect) for net, rect in pins.items()}
    if p["ring"] == "none":
        # the plate buses are strapped together, so one carries the port
        if info["ties"]:
            ports["vss"] = ("m2", info["ties"][0])
        return bare(inner, cell, ports), info
    out = wrap(inner, cell, [("ptap", inner.bbox())], ports, [(bus, "ptap") for bus in info["ties"]])
    return out, info
