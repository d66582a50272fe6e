# ----------------------------------------------------------------------------
# test_geometry.py    drawn devices, outline and pins of each primitive
# ----------------------------------------------------------------------------

from collections import Counter

import pytest
from conftest import load_case
from shapes import covered, extent, gates, ring_inside, tap_reach

from primlib import PRIMITIVES
from primlib.primitives.pair_inter import sequence

VARIANTS = load_case("variants.toml")


def nm(value):
    return int(round(value * 1000))


def sd(length_um):
    """Source and drain width in nm, as the layout notes give it."""
    width = max(280, 480 - nm(length_um))
    return -(-width // 10) * 10


def draw(primitive, case):
    module = PRIMITIVES[primitive]
    checked = module.check(case["name"], case["params"])
    layout, info = module.layout(case["name"], checked)
    return layout, info


def ports_of(layout):
    return {p.name: p for p in layout.ports}


# ============================================================================
# mirror_ncas
# ============================================================================

@pytest.mark.parametrize("case", VARIANTS["mirror_ncas"], ids=lambda c: c["name"])
def test_mirror_devices(case):
    p = case["params"]
    layout, _ = draw("mirror_ncas", case)
    f, d = p["fingers"], p["dummies"]
    expected = Counter()
    expected[("n", nm(p["w_mem"] / f), nm(p["l_mem"]))] += 2 * f + 2 * d
    expected[("n", nm(p["w_cas"] / f), nm(p["l_cas"]))] += 2 * f
    assert gates(layout) == expected


@pytest.mark.parametrize("case", VARIANTS["mirror_ncas"], ids=lambda c: c["name"])
def test_mirror_outline(case):
    p = case["params"]
    layout, info = draw("mirror_ncas", case)
    memory = info["rows"][0]
    strip = extent(memory.layout, {"ndiff"})
    fingers = 2 * p["fingers"] + 2 * p["dummies"]
    assert strip[2] - strip[0] == 2 * 145 + fingers * (nm(p["l_mem"]) + sd(p["l_mem"]))
    assert strip[3] - strip[1] == nm(p["w_mem"] / p["fingers"])

    # gate bars: 0.13 um endcap, 0.21 um space, 0.33 um bar on each side used
    poly = extent(memory.layout, {"poly"})
    assert poly[1] == (-670 if p["gates"] == "split" else -130)
    assert poly[3] == strip[3] + 670

    # the p+ ring is the outline, and every device sits 0.3 um inside it
    outline = layout.bbox()
    assert extent(layout, {"psd"}) == outline
    devices = extent(layout, {"ndiff"})
    assert devices[0] - outline[0] >= 410 + 300 and outline[2] - devices[2] >= 410 + 300
    assert devices[1] - outline[1] >= 410 + 300 and outline[3] - devices[3] >= 410 + 300


@pytest.mark.parametrize("case", VARIANTS["mirror_ncas"], ids=lambda c: c["name"])
def test_mirror_pins(case):
    p = case["params"]
    layout, _ = draw("mirror_ncas", case)
    pins = ports_of(layout)
    gate_pins = ["gate1", "gate2"] if p["gates"] == "split" else ["gate"]
    assert sorted(pins) == sorted(["casc1", "casc2", "drain1", "drain2", *gate_pins, "vcasc", "vss"])
    for port in pins.values():
        assert port.layer in ("m1", "m2") and covered(layout, port)

    diffusion = extent(layout, {"ndiff"})
    outline = layout.bbox()
    assert pins[gate_pins[0]].y0 > diffusion[3]
    assert pins["vcasc"].y1 < diffusion[1]
    assert pins["vss"].layer == "m1" and pins["vss"].y0 - outline[1] < 410
    for name in ("drain1", "drain2", "casc1", "casc2"):
        assert diffusion[1] < pins[name].y0 < diffusion[3]


# ============================================================================
# switch_dummy
# ============================================================================

@pytest.mark.parametrize("case", VARIANTS["switch_dummy"], ids=lambda c: c["name"])
def test_switch_devices(case):
    p = case["params"]
    layout, _ = draw("switch_dummy", case)
    w, length = nm(p["w"]), nm(p["l"])
    expected = Counter()
    if p["type"] in ("n", "cmos"):
        expected[("n", w, length)] += 1
        expected[("n", w // 2, length)] += 1
    if p["type"] == "p":
        expected[("p", w, length)] += 1
        expected[("p", w // 2, length)] += 1
    if p["type"] == "cmos":
        expected[("p", 2 * w, length)] += 1
        expected[("p", w, length)] += 1
    assert gates(layout) == expected


@pytest.mark.parametrize("case", VARIANTS["switch_dummy"], ids=lambda c: c["name"])
def test_switch_outline_and_pins(case):
    p = case["params"]
    layout, _ = draw("switch_dummy", case)
    pins = ports_of(layout)
    supplies = {"n": ["vss"], "p": ["vdd"], "cmos": ["vdd", "vss"]}[p["type"]]
    assert sorted(pins) == sorted(["a", "b", "on", "on_b", *supplies])
    for port in pins.values():
        assert covered(layout, port)

    diffusion = extent(layout, {"ndiff", "pdiff"})
    for name in ("on", "on_b"):
        assert pins[name].y0 > diffusion[3]
    for name in ("a", "b"):
        assert pins[name].y1 < diffusion[1]

    outline = layout.bbox()
    if p["type"] == "n":
        assert extent(layout, {"psd"}) == outline
    else:
        assert extent(layout, {"nwell"})[2] == outline[2]
        pdiff = extent(layout, {"pdiff"})
        well = extent(layout, {"nwell"})
        assert min(pdiff[0] - well[0], pdiff[1] - well[1], well[2] - pdiff[2], well[3] - pdiff[3]) >= 180


# ============================================================================
# guard_ring
# ============================================================================

@pytest.mark.parametrize("case", VARIANTS["guard_ring"], ids=lambda c: c["name"])
def test_ring_outline(case):
    p = case["params"]
    layout, _ = draw("guard_ring", case)
    w = nm(p["width"])
    tap = "psd" if p["ring"] == "ptap" else "nsd"
    assert extent(layout, {tap}) == (-w, -w, nm(p["inner_w"]) + w, nm(p["inner_h"]) + w)
    if p["ring"] == "ntap":
        assert layout.bbox() == (-w - 180, -w - 180, nm(p["inner_w"]) + w + 180, nm(p["inner_h"]) + w + 180)
    else:
        assert layout.bbox() == (-w, -w, nm(p["inner_w"]) + w, nm(p["inner_h"]) + w)


@pytest.mark.parametrize("case", VARIANTS["guard_ring"], ids=lambda c: c["name"])
def test_ring_sample_and_pins(case):
    p = case["params"]
    layout, _ = draw("guard_ring", case)
    kind = "n" if p["ring"] == "ptap" else "p"
    assert gates(layout) == Counter({(kind, 420, 150): 1})

    pins = ports_of(layout)
    body = "vss" if p["ring"] == "ptap" else "vdd"
    assert sorted(pins) == sorted(["probe_drain", "probe_gate", "probe_source", body])
    assert pins[body].layer == "m1" and pins[body].y1 < 0
    for name in ("probe_drain", "probe_gate", "probe_source"):
        port = pins[name]
        assert 0 < port.x0 < port.x1 < nm(p["inner_w"]) and 0 < port.y0 < port.y1 < nm(p["inner_h"])
    for port in pins.values():
        assert covered(layout, port)


# ============================================================================
# pair_inter
# ============================================================================

BODY = {"n": "vss", "p": "vdd"}
RING = {"n": "psd", "p": "nsd"}


@pytest.mark.parametrize("case", VARIANTS["pair_inter"], ids=lambda c: c["name"])
def test_pair_devices(case):
    p = case["params"]
    layout, _ = draw("pair_inter", case)
    count = 2 * p["fingers"] + 2 * p["dummies"]
    assert gates(layout) == Counter({(p["type"], nm(p["w"] / p["fingers"]), nm(p["l"])): count})


@pytest.mark.parametrize("case", VARIANTS["pair_inter"], ids=lambda c: c["name"])
def test_pair_outline(case):
    p = case["params"]
    layout, info = draw("pair_inter", case)
    row = info["rows"][0]
    diffusion = {"n": "ndiff", "p": "pdiff"}[p["type"]]
    strip = extent(row.layout, {diffusion})
    fingers = 2 * p["fingers"] + 2 * p["dummies"]
    assert strip[2] - strip[0] == 2 * 145 + fingers * (nm(p["l"]) + sd(p["l"]))
    assert strip[3] - strip[1] == nm(p["w"] / p["fingers"])

    poly = extent(row.layout, {"poly"})
    assert poly[1] == (-670 if p["gates"] == "split" else -130)
    assert poly[3] == strip[3] + 670

    # the tap ring, or the n-well round the ntap ring, is the outline
    outline = layout.bbox()
    tap = RING[p["type"]]
    if p["type"] == "n":
        assert extent(layout, {tap}) == outline
    else:
        assert extent(layout, {"nwell"}) == outline
        assert extent(layout, {"nsd"})[0] - outline[0] == 180
    inside = ring_inside(layout, tap)
    devices = extent(layout, {diffusion})
    assert devices[0] - inside[0] >= 300 and inside[2] - devices[2] >= 300
    assert devices[1] - inside[1] >= 300 and inside[3] - devices[3] >= 300
    assert tap_reach(layout, tap) <= 15000


@pytest.mark.parametrize("case", VARIANTS["pair_inter"], ids=lambda c: c["name"])
def test_pair_pins(case):
    p = case["params"]
    layout, _ = draw("pair_inter", case)
    split = p["gates"] == "split"
    body = BODY[p["type"]]
    names = ["drain_a", "drain_b", *(["gate_a", "gate_b"] if split else ["gate"]), "source", body]
    assert [port.name for port in layout.ports] == names
    pins = ports_of(layout)
    for port in pins.values():
        assert covered(layout, port)

    diffusion = extent(layout, {"ndiff", "pdiff"})
    outline = layout.bbox()
    top = "gate_a" if split else "gate"
    assert pins[top].layer == "m2" and pins[top].y0 > diffusion[3]
    below = ["drain_a", "drain_b", "source", *(["gate_b"] if split else [])]
    for name in below:
        assert pins[name].layer == "m2" and pins[name].y1 < diffusion[1]
    assert pins[body].layer == "m1" and outline[1] < pins[body].y0 < diffusion[1]


@pytest.mark.parametrize("case", [c for c in VARIANTS["pair_inter"] if c["params"]["gates"] == "split"],
                         ids=lambda c: c["name"])
def test_pair_split_fingers_follow_sequence(case):
    """Split gates show each side on the drawn poly: b reaches the bottom bar."""
    p = case["params"]
    _, info = draw("pair_inter", case)
    row = info["rows"][0]
    fingers = sorted((r for r in row.layout.rects if r.layer == "poly" and r.y0 < 0 < row.width < r.y1),
                     key=lambda r: r.x0)
    drawn = ["b" if r.y0 < -130 else "a" for r in fingers]
    sides, _ = sequence(p["fingers"], p["pattern"])
    dummies = ["a"] * p["dummies"]
    assert drawn == dummies + sides + dummies


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB"])
@pytest.mark.parametrize("fingers", range(1, 17))
def test_pair_sequence(fingers, pattern):
    sides, diffusions = sequence(fingers, pattern)
    assert sides.count("a") == sides.count("b") == fingers
    assert len(diffusions) == 2 * fingers + 1
    for i, side in enumerate(sides):
        assert sorted(diffusions[i:i + 2]) == sorted(["source", f"drain_{side}"])

    centroid = {s: sum(i for i, x in enumerate(sides) if x == s) / fingers for s in "ab"}
    if fingers % 2:
        assert sequence(fingers, "ABBA") == sequence(fingers, "ABAB")
        assert centroid["b"] - centroid["a"] == pytest.approx(1 / fingers)
    elif pattern == "ABBA":
        assert sides == sides[::-1]
        assert centroid["a"] == centroid["b"]
    else:
        assert diffusions[0] == diffusions[-1] == "source"


def test_pair_cds_dummies_on_source():
    sides, diffusions = sequence(4, "ABBA")
    assert diffusions[0] == diffusions[-1] == "source"
    assert diffusions.count("drain_a") == diffusions.count("drain_b")


# ============================================================================
# storage_array
# ============================================================================

@pytest.mark.parametrize("case", VARIANTS["storage_array"], ids=lambda c: c["name"])
def test_storage_devices(case):
    p = case["params"]
    layout, info = draw("storage_array", case)
    assert gates(layout) == Counter({("n", nm(p["w"]), nm(p["l"])): p["rows"] * p["columns"]})
    assert len(info["rows"]) == p["rows"]


@pytest.mark.parametrize("case", VARIANTS["storage_array"], ids=lambda c: c["name"])
def test_storage_outline(case):
    p = case["params"]
    layout, info = draw("storage_array", case)
    outline = layout.bbox()
    assert extent(layout, {"psd"}) == outline
    assert not any(r.layer in ("nwell", "pdiff") for r in layout.rects)

    # rows stacked in pairs, each pair 2 (w + 2 um) high
    strips = sorted(extent(row.layout, {"ndiff"}) for row in info["rows"])
    for strip in strips:
        assert strip[2] - strip[0] == 2 * 145 + p["columns"] * (nm(p["l"]) + sd(p["l"]))
        assert strip[3] - strip[1] == nm(p["w"])
    period = 2 * (nm(p["w"]) + 2000)
    tops = sorted(r.y1 for r in layout.rects if r.layer == "ndiff")
    assert tops == [r // 2 * period + (r % 2) * (period // 2) + nm(p["w"]) for r in range(p["rows"])]

    inside = ring_inside(layout, "psd")
    devices = extent(layout, {"ndiff"})
    assert devices[0] - inside[0] >= 300 and inside[2] - devices[2] >= 300
    assert devices[1] - inside[1] >= 300 and inside[3] - devices[3] >= 300
    assert min(inside[2] - inside[0], inside[3] - inside[1]) <= 28000
    assert tap_reach(layout, "psd") <= 15000


@pytest.mark.parametrize("case", VARIANTS["storage_array"], ids=lambda c: c["name"])
def test_storage_pins(case):
    p = case["params"]
    layout, _ = draw("storage_array", case)
    names = ["gate", "plate", "vss"] if p["plate"] == "pin" else ["gate", "vss"]
    assert [port.name for port in layout.ports] == names
    pins = ports_of(layout)
    for port in pins.values():
        assert covered(layout, port)

    first = min((r for r in layout.rects if r.layer == "ndiff"), key=lambda r: r.y0)
    assert pins["gate"].layer == "m2" and pins["gate"].y0 > first.y1
    if p["plate"] == "pin":
        assert pins["plate"].layer == "m2" and pins["plate"].y1 < first.y0
    assert pins["vss"].layer == "m1" and pins["vss"].y1 < first.y0


# ============================================================================
# instances of the CDS cell
# ============================================================================

def test_instances_are_drawn(instances):
    for name, entry in instances.items():
        module = PRIMITIVES[entry["primitive"]]
        layout, _ = module.layout(name, module.check(name, entry["params"]))
        assert layout.name == name and layout.ports
