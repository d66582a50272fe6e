# ----------------------------------------------------------------------------
# test_pair_rows.py    pair_inter stacked in two and four rows
# ----------------------------------------------------------------------------

from collections import Counter
from fractions import Fraction

import pytest
from conftest import CASES, load_case
from shapes import covered, extent, ring_inside, tap_reach

from primlib import PRIMITIVES, build, netlist
from primlib.params import MAX_RING_SIDE, ParameterError

PAIR = PRIMITIVES["pair_inter"]
STACKS = load_case("pair_rows.toml")["pair"]
DIFFUSION = {"ndiff", "pdiff"}
BODY = {"n": "vss", "p": "vdd"}

CDS = {"type": "p", "w": 40, "l": 4, "pattern": "ABBA", "dummies": 1, "gates": "common"}


def draw(values, name="cell_under_test"):
    return PAIR.layout(name, PAIR.check(name, values))


def refuse(values, parameter):
    with pytest.raises(ParameterError) as caught:
        PAIR.check("cell_under_test", values)
    message = str(caught.value)
    assert "cell_under_test" in message and f"parameter {parameter} = " in message and "allowed" in message
    return message


def ids(case):
    return case["name"]


# ============================================================================
# drawn fingers
# ============================================================================

def drawn_fingers(layout, info):
    """Every gate over diffusion as (row, finger index, rectangle), rows from the bottom."""
    strips = info["strips"]
    found = {r: [] for r in range(len(strips))}
    diffusions = [r for r in layout.rects if r.layer in DIFFUSION]
    for poly in (r for r in layout.rects if r.layer == "poly"):
        for diff in diffusions:
            x0, x1 = max(poly.x0, diff.x0), min(poly.x1, diff.x1)
            y0, y1 = max(poly.y0, diff.y0), min(poly.y1, diff.y1)
            if x1 > x0 and y1 > y0:
                found[strips.index((diff.y0, diff.y1))].append((x0, y0, x1, y1))
    made = []
    for r, rects in found.items():
        for i, rect in enumerate(sorted(rects)):
            made.append((r, i, rect))
    return made


def side_of(row, i):
    """Side a finger belongs to, from the drain beside it; None for a dummy."""
    if row.gates[i] == row.tie:
        return None
    drains = [net for net in row.diffusions[i:i + 2] if net.startswith("drain")]
    return drains[0][-1]


def by_side(values):
    layout, info = draw(values)
    rows = info["rows"]
    sides = {"a": [], "b": []}
    for r, i, rect in drawn_fingers(layout, info):
        side = side_of(rows[r], i)
        if side:
            sides[side].append(rect)
    return layout, sides


def area(rect):
    x0, y0, x1, y1 = rect
    return (x1 - x0) * (y1 - y0)


def centroid(rects):
    total = sum(area(r) for r in rects)
    x = sum(Fraction(r[0] + r[2], 2) * area(r) for r in rects) / total
    y = sum(Fraction(r[1] + r[3], 2) * area(r) for r in rects) / total
    return x, y


# ============================================================================
# gate area and centroid
# ============================================================================

@pytest.mark.parametrize("rows,fingers", [(1, 4), (1, 8), (2, 8), (4, 8), (4, 16)])
def test_side_area_is_w_times_l(rows, fingers):
    _, sides = by_side(dict(CDS, fingers=fingers, rows=rows))
    for side in "ab":
        assert len(sides[side]) == fingers
        assert sum(area(r) for r in sides[side]) == 160 * 10**6


@pytest.mark.parametrize("rows", [1, 2, 4])
def test_netlist_side_area_is_w_times_l(rows):
    text = netlist.render("pair_inter", "cell_under_test", dict(CDS, fingers=8, rows=rows))
    for side in "ab":
        devices = [line.split() for line in text.splitlines() if line.startswith(f"xpair_{side}")]
        sizes = [dict(word.split("=") for word in words[6:]) for words in devices]
        assert len(sizes) == 8
        assert sum(float(s["w"]) * float(s["l"]) for s in sizes) == pytest.approx(160)


@pytest.mark.parametrize("case", STACKS, ids=ids)
def test_centroids_at_the_middle(case):
    layout, sides = by_side(case["params"])
    x0, y0, x1, y1 = extent(layout, DIFFUSION)
    middle = (Fraction(x0 + x1, 2), Fraction(y0 + y1, 2))
    assert centroid(sides["a"]) == centroid(sides["b"]) == middle


def test_centroid_check_sees_one_sided_rows():
    # AABB in one row puts side a left of side b
    layout, sides = by_side(dict(CDS, w=4, fingers=2, pattern="ABAB", rows=1))
    assert centroid(sides["a"])[0] < centroid(sides["b"])[0]


@pytest.mark.parametrize("case", STACKS, ids=ids)
def test_rows_alternate_and_keep_their_dummies(case):
    p = case["params"]
    _, info = draw(p)
    rows = info["rows"]
    assert len(rows) == p["rows"]
    share = p["fingers"] // p["rows"]
    d = p["dummies"]
    body = BODY[p["type"]]
    for r, row in enumerate(rows):
        sides = [side_of(row, i) for i in range(row.fingers)]
        assert sides[:d] == sides[len(sides) - d:] == [None] * d
        assert Counter(sides[d:len(sides) - d]) == {"a": share, "b": share}
        assert row.gates[:d] == row.gates[len(sides) - d:] == [body] * d
        if r:
            before = [side_of(rows[r - 1], i) for i in range(row.fingers)]
            assert sides == [{"a": "b", "b": "a"}.get(s) for s in before]


# ============================================================================
# devices, pins and ring
# ============================================================================

def parse(text):
    """Element lines of the subcircuit as (name, drain, gate, source, w, l)."""
    made = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            made.append((words[0], words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    return made


@pytest.mark.parametrize("case", STACKS, ids=ids)
def test_netlist_matches_drawn_rows(case):
    p = case["params"]
    devices = parse(netlist.render("pair_inter", case["name"], p))
    _, info = draw(p, case["name"])
    drawn = Counter((gate, frozenset(row.diffusions[i:i + 2]))
                    for row in info["rows"] for i, gate in enumerate(row.gates))
    rendered = Counter((gate, frozenset((drain, source))) for _, drain, gate, source, _, _ in devices)
    assert rendered == drawn
    assert len({name for name, *_ in devices}) == len(devices) == 2 * p["fingers"] + 2 * p["dummies"] * p["rows"]
    assert all(w == pytest.approx(p["w"] / p["fingers"]) and l == p["l"] for *_, w, l in devices)


@pytest.mark.parametrize("case", STACKS, ids=ids)
def test_pins_and_ring(case):
    p = case["params"]
    layout, _ = draw(p)
    split = p["gates"] == "split"
    body = BODY[p["type"]]
    names = ["drain_a", "drain_b", *(["gate_a", "gate_b"] if split else ["gate"]), "source", body]
    assert [port.name for port in layout.ports] == names
    for port in layout.ports:
        assert covered(layout, port)
        assert port.layer == ("m1" if port.name == body else "m2")

    tap = "psd" if p["type"] == "n" else "nsd"
    inside = ring_inside(layout, tap)
    assert min(inside[2] - inside[0], inside[3] - inside[1]) <= MAX_RING_SIDE
    assert tap_reach(layout, tap) <= 15000


@pytest.mark.parametrize("name,over", [("p_rows2", True), ("p_rows4", True), ("n_rows2", True),
                                       ("n_rows4", False), ("n_rows2_one", False), ("n_rows4_one", False)])
def test_straps_over_fingers_or_beside(name, over):
    p = next(case["params"] for case in STACKS if case["name"] == name)
    layout, info = draw(p)
    x0, _, x1, _ = extent(layout, DIFFUSION)
    straps = info["straps"]
    assert len(set(straps.values())) == len(straps)
    assert all((x0 < x < x1) == over for x in straps.values())


# ============================================================================
# buses joined into one set of pins
# ============================================================================

CONDUCTORS = ("li", "m1", "m2")
CUTS = {"mcon": ("li", "m1"), "via1": ("m1", "m2")}


def touch(a, b):
    """Shapes that overlap or share an edge of some length."""
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def overlap(a, b):
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def connectivity(layout):
    """Metal shapes of a layout and a function giving each one's group of joined shapes."""
    shapes = [r for r in layout.rects if r.layer in CONDUCTORS]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    # shapes of one layer, swept in x
    order = sorted(range(len(shapes)), key=lambda i: shapes[i].x0)
    for n, i in enumerate(order):
        for j in order[n + 1:]:
            if shapes[j].x0 > shapes[i].x1:
                break
            if shapes[i].layer == shapes[j].layer and touch(shapes[i], shapes[j]):
                join(i, j)

    # cuts join the layers either side
    for cut in (r for r in layout.rects if r.layer in CUTS):
        joined = [i for i, s in enumerate(shapes) if s.layer in CUTS[cut.layer] and overlap(s, cut)]
        for i in joined[1:]:
            join(i, joined[0])
    return shapes, find


def group_of(shapes, find, layer, rect):
    x0, y0, x1, y1 = rect
    for i, s in enumerate(shapes):
        if s.layer == layer and s.x0 <= x0 and s.y0 <= y0 and s.x1 >= x1 and s.y1 >= y1:
            return find(i)
    raise AssertionError(f"nothing on {layer} covers {rect}")


@pytest.mark.parametrize("case", STACKS, ids=ids)
def test_every_bus_joins_its_pin(case):
    p = case["params"]
    layout, info = draw(p)
    shapes, find = connectivity(layout)
    pins = {port.name: group_of(shapes, find, port.layer, (port.x0, port.y0, port.x1, port.y1))
            for port in layout.ports}
    assert len(set(pins.values())) == len(pins)
    body = BODY[p["type"]]
    for (net, _), rect in info["buses"].items():
        assert group_of(shapes, find, "m2", rect) == pins[body if net == body else net], net


def test_connectivity_sees_a_short():
    layout, info = draw(next(case["params"] for case in STACKS if case["name"] == "p_rows4"))
    low = info["buses"][("drain_a", ("low", 0))]
    high = info["buses"][("drain_b", ("low", 1))]
    layout.add("m1", low[0], low[1], low[0] + 260, high[3])
    layout.add("via1", low[0], low[1], low[0] + 260, low[3])
    layout.add("via1", high[0], high[1], high[0] + 260, high[3])
    shapes, find = connectivity(layout)
    ports = {port.name: port for port in layout.ports}
    groups = [group_of(shapes, find, "m2", (q.x0, q.y0, q.x1, q.y1)) for q in (ports["drain_a"], ports["drain_b"])]
    assert groups[0] == groups[1]


# ============================================================================
# refused parameter sets
# ============================================================================

@pytest.mark.parametrize("fingers,rows,allowed", [
    (6, 4, "4, 8, 12, 16 at rows = 4"), (2, 4, "4, 8, 12, 16 at rows = 4"), (10, 4, "4, 8, 12, 16 at rows = 4"),
    (3, 2, "2, 4, 6, 8, 10, 12, 14, 16 at rows = 2"), (15, 2, "2, 4, 6, 8, 10, 12, 14, 16 at rows = 2"),
])
def test_fingers_must_split_into_the_rows(fingers, rows, allowed):
    message = refuse(dict(CDS, w=fingers * 2, fingers=fingers, rows=rows), "fingers")
    assert f"{rows} rows" in message and message.endswith(allowed)


@pytest.mark.parametrize("fingers,rows", [(4, 4), (16, 4), (2, 2), (16, 2), (16, 1), (1, 1)])
def test_equal_shares_pass(fingers, rows):
    PAIR.check("cell_under_test", dict(CDS, w=fingers * 2, fingers=fingers, rows=rows))


@pytest.mark.parametrize("rows", [3, 0, 8, True, 2.0, "2", None, [2]])
def test_garbled_rows(rows):
    message = refuse(dict(CDS, fingers=8, rows=rows), "rows")
    assert message.endswith("one of 1, 2, 4 (default 1)")


def test_rows_left_out_is_one_row():
    given = dict(CDS, fingers=4)
    left_out, _ = draw(given)
    one, _ = draw(dict(given, rows=1))
    assert PAIR.check("x", given)["rows"] == 1
    assert left_out.rects == one.rects and left_out.ports == one.ports


def test_uneven_list_writes_nothing(tmp_path):
    out = tmp_path / "out"
    assert build.main([str(CASES / "pair_rows_uneven.toml"), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


# The four-row stack below is 28 um wide inside its ring at l = 3.105 um,
# and the two-row one 28 um tall at w = 79.44 um.
WIDE = {"type": "p", "w": 32, "fingers": 8, "pattern": "ABBA", "dummies": 2, "gates": "common", "rows": 4}
TALL = {"type": "n", "l": 4, "fingers": 8, "pattern": "ABBA", "dummies": 1, "gates": "split", "rows": 2}


@pytest.mark.parametrize("values", [dict(WIDE, l=3.105), dict(TALL, w=79.44)], ids=["wide", "tall"])
def test_ring_at_the_limit_passes(values):
    p = PAIR.check("cell_under_test", values)
    assert min(PAIR.ring_inside("cell_under_test", p)) == MAX_RING_SIDE


@pytest.mark.parametrize("values,named", [(dict(WIDE, l=3.11), "fingers"), (dict(TALL, w=79.52), "rows")],
                         ids=["wide", "tall"])
def test_ring_past_the_limit_is_refused(values, named):
    message = refuse(values, named)
    assert "15 um" in message

    # every value offered instead passes
    offered = message.split("allowed: ")[1].split(" at ")[0].split(", ")
    assert offered != ["none"]
    for value in offered:
        changes = {named: int(value)}
        if named == "fingers":
            changes["w"] = values["w"]
        PAIR.check("cell_under_test", dict(values, **changes))
