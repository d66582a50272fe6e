# ----------------------------------------------------------------------------
# test_geometry.py    drawn devices, outline and pins of each primitive
# ----------------------------------------------------------------------------

from collections import Counter

import pytest
from conftest import load_case
from shapes import covered, extent, gates

from primlib import PRIMITIVES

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
# instances of the CDS cell
# ============================================================================

def test_instances_are_drawn(instances):
    for name, entry in instances.items():
        module = PRIMITIVES[entry["primitive"]]
        layout, _ = module.layout(name, module.check(name, entry["params"]))
        assert layout.name == name and layout.ports
