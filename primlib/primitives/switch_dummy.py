# ----------------------------------------------------------------------------
# switch_dummy.py    switch with half-size charge-cancel dummy
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import RING_WIDTH, bare, draw_buses, place_rows, wrap
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout

SCHEMA = [
    params.Choice("type", ("n", "p", "cmos")),
    params.Length("w", 0.84, 10, kit_low=0.84, step=2 * rules.GRID),
    params.Length("l", 0.15, 2, kit_low=0.15),
    params.ring_option(),
]

# A cmos switch draws its pfet at twice W to balance the on-resistance.
P_RATIO = 2

GROUP_GAP = 500

# the p+ ring of the n half faces the n-well of the p half across the gap
rules.require(GROUP_GAP >= rules.NWELL_PTAP, "p+ ring to n-well")
rules.require(GROUP_GAP + RING_WIDTH + rules.CLEAR >= rules.NWELL_NDIFF, "n diffusion to n-well")

# without rings the halves keep the island gap, which clears the n-well
ISLAND_GAP = 2 * rules.VIA1 + 2 * rules.M1_SPACE
rules.require(ISLAND_GAP >= rules.NWELL_NDIFF + rules.NWELL_PDIFF, "n diffusion to the bare p half's n-well")


def check(cell, values):
    return params.check(cell, SCHEMA, values)


def ports(p):
    supplies = {"n": ["vss"], "p": ["vdd"], "cmos": ["vdd", "vss"]}[p["type"]]
    return ["a", "b", "on", "on_b", *supplies]


def halves(p):
    """Each half: kind, switch width, and the gate nets of switch and dummy."""
    n = ("n", p["w"], "on", "on_b")
    if p["type"] == "n":
        return [n]
    if p["type"] == "p":
        return [("p", p["w"], "on_b", "on")]
    return [n, ("p", P_RATIO * p["w"], "on_b", "on")]


def rows(p):
    made = []
    for kind, width, gate, dummy_gate in halves(p):
        switch = Row(kind, width, p["l"], ["a", "b"], [gate], top=gate)
        dummy = Row(kind, width // 2, p["l"], ["b", "b"], [dummy_gate], top=dummy_gate)
        made.append((kind, switch, dummy))
    return made


def core(cell, p):
    out = Layout(cell)
    made = rows(p)
    tallest = max(switch.width for _, switch, _ in made)
    # a supply bus between a and b keeps a sample switch's two sides from
    # coupling into the stored gate; it is tied to the half's ring
    low = {"a": bus_below(0), "shield": bus_below(1), "b": bus_below(2)}
    high = {"on": bus_above(tallest), "on_b": bus_above(tallest, 1)}

    # islands left to right, one guard-ring group per half
    x = 0
    island_gap = ISLAND_GAP
    if p["ring"] == "own":
        ring_gap = 2 * (rules.CLEAR + RING_WIDTH) + rules.NWELL_NTAP + GROUP_GAP
    else:
        ring_gap = island_gap
    groups = []
    for kind, switch, dummy in made:
        placements = []
        for row in (switch, dummy):
            buses = {net: y for net, y in {**low, **high}.items() if net in row.diffusions or net in row.gates}
            placements.append((row, x, 0, False, buses))
            x += row_width(row) + island_gap
        group = Layout(cell)
        place_rows(group, placements)
        out.rects.extend(group.rects)
        groups.append(("ptap" if kind == "n" else "ntap", group.bbox()))
        x = x - island_gap + ring_gap

    x0, _, x1, _ = out.bbox()
    buses = {**low, **high}
    if p["ring"] == "none":
        # The bare switch's a bus stops at its last a riser, so that fewer
        # b risers cross it on their way to the b bus beyond.
        a = buses.pop("a")
        reach = max((r.x1 for r in out.rects if r.layer == rules.LAYER["via1"] and r.y0 < a < r.y1),
                    default=x1)
        drawn = draw_buses(out, {"a": a}, x0, min(x1, reach + rules.VIA1_END))
        drawn.update(draw_buses(out, buses, x0, x1))
    else:
        drawn = draw_buses(out, buses, x0, x1)
    info = {"rows": [r for _, s, d in made for r in (s, d)], "groups": groups}
    return out, drawn, info


def layout(cell, p):
    body, drawn, info = core(cell, p)
    ports = {net: ("m2", rect) for net, rect in drawn.items() if net != "shield"}
    ring = "ntap" if p["type"] == "p" else "ptap"
    if p["ring"] == "none":
        # the p half keeps its n-well, whose tap is the block's
        for kind, box in info["groups"]:
            if kind == "ntap":
                grow = rules.NWELL_PDIFF
                body.add("nwell", box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
        ports[{"ptap": "vss", "ntap": "vdd"}[ring]] = ("m2", drawn["shield"])
        return bare(body, cell, ports), info
    out = wrap(body, cell, info["groups"], ports, [(drawn["shield"], ring)])
    return out, info
