# ----------------------------------------------------------------------------
# test_cds_layout.py    CDS cell layout: devices, ports, channel and stubs
# ----------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest
from conftest import ROOT
from shapes import covered, flat_devices, gates, m3_bars, subcircuits

from primlib import build
from primlib.blocks import cds_cell
from primlib.blocks.channel import (GATE_MARGIN, KEEP_OUT, SAME_STORAGE, STUB, STUB_PITCH, TRACK_PITCH, Pin, RouteError,
                             Stub, place_stubs, route)
from primlib.layout import tcl

CONTROLS = "w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b".split()
M3_SPACE = 300


@pytest.fixture(scope="module")
def block():
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    made = build.render(checked)
    name, _, cells, sizes, _ = blocks[0]
    layout, info = cds_cell.layout(name, sizes, build.block_parts(checked, made, cells))
    schematic = dict(build.render_blocks(checked, blocks))[name]
    return layout, info, schematic


# ============================================================================
# devices and ports
# ============================================================================

def test_devices_equal_the_schematic(block):
    layout, _, schematic = block
    assert gates(layout) == flat_devices(subcircuits(schematic), "cds_cell")


def test_ports_on_metal_in_the_schematic_order(block):
    layout, _, schematic = block
    order = subcircuits(schematic)["cds_cell"][0]
    assert [p.name for p in layout.ports] == order
    for port in layout.ports:
        assert port.layer == "m2" and covered(layout, port)

    # Magic numbers the ports in that order, and no plain label becomes one
    script = tcl(layout, Path("cds_cell.gds"), Path("mag"))
    made = re.findall(r"label (\w+) c m2\nport make (\d+)", script)
    assert made == [(name, str(i)) for i, name in enumerate(order, start=1)]


def test_memory_drains_are_labelled(block):
    layout, info, _ = block
    labels = {label.name: label for label in layout.labels}
    assert {"drain1", "drain2"} <= set(labels)
    assert not {"drain1", "drain2"} & {p.name for p in layout.ports}
    core = info["placed"]["xcore"]
    for net in ("drain1", "drain2"):
        bus = next(p for p in core.layout.ports if p.name == net)
        label = labels[net]
        assert covered(layout, label)
        assert (label.x0, label.y0, label.x1, label.y1) == core.rect((bus.x0, bus.y0, bus.x1, bus.y1))


def test_control_tracks_span_the_cell(block):
    layout, info, _ = block
    x0, _, x1, _ = layout.bbox()
    for net in CONTROLS:
        rect = info["tracks"][net]
        assert (rect[0], rect[2]) == (x0, x1)


# ============================================================================
# channel
# ============================================================================

def test_storage_tracks_have_a_shield_on_each_side(block):
    _, info, _ = block
    tracks = info["channel"].tracks
    storage = [t for t in tracks if t.role == "gate"]
    assert sorted(t.net for t in storage) == ["gate1", "gate2"]
    for gate in storage:
        for height in (gate.height - 1, gate.height + 1):
            beside = [t for t in tracks if t.height == height
                      and t.x0 < gate.x1 + GATE_MARGIN and t.x1 > gate.x0 - GATE_MARGIN]
            assert beside and all(t.net == "vss" for t in beside)
            assert any(t.x0 <= gate.x0 and t.x1 >= gate.x1 for t in beside)

        # on its own height only storage nets, and none near its ends
        for other in tracks:
            if other.height == gate.height and other is not gate:
                assert other.role == "gate"
                assert other.x0 >= gate.x1 + GATE_MARGIN or other.x1 <= gate.x0 - GATE_MARGIN


def test_storage_buses_facing_the_channel_are_shielded(block):
    _, info, _ = block
    tracks = info["channel"].tracks
    top = max(t.height for t in tracks)
    spans = {0: [], top: []}
    for name in cds_cell.LOWER:
        spans[0] += cds_cell.facing(info["placed"][name])
    for name in cds_cell.UPPER:
        spans[top] += cds_cell.facing(info["placed"][name])
    assert spans[0], "the memories' top gate bus faces the channel"
    for height, found in spans.items():
        for x0, x1 in found:
            over = [t for t in tracks if t.height == height and t.x0 < x1 + GATE_MARGIN and t.x1 > x0 - GATE_MARGIN]
            assert over and all(t.net == "vss" for t in over)
            assert any(t.x0 <= x0 and t.x1 >= x1 for t in over)


def test_storage_tracks_are_short(block):
    _, info, _ = block
    store = info["placed"]["xstore1"].layout.bbox()
    for track in (t for t in info["channel"].tracks if t.role == "gate"):
        assert track.x1 - track.x0 < store[2] - store[0]


def test_tracks_one_pitch_apart(block):
    _, info, _ = block
    bottom, _ = info["channel_y"]
    for track in info["channel"].tracks:
        rect = info["tracks"][track.segment]
        assert rect[1] == bottom + track.height * TRACK_PITCH


def test_every_ring_reaches_its_track(block):
    _, info, _ = block
    nets = {t.segment: t.net for t in info["channel"].tracks}
    for placed in info["placed"].values():
        reached = Counter(nets[s.segment] for s in info["channel"].stubs
                          if s.pin.handle[0] == "ring" and s.pin.handle[1] is placed)
        wanted = Counter(placed.ports.get(net, net) for net, _, _ in placed.layout.rings)
        assert reached and all(reached[net] >= count for net, count in wanted.items())


def test_stubs_keep_metal3_spacing(block):
    layout, info, _ = block
    bars = m3_bars(layout)
    columns = {shield.x for shield in info["channel"].shields}
    assert len(bars) == len(info["channel"].stubs) + len(columns)
    for i, a in enumerate(bars):
        for b in bars[i + 1:]:
            dx = max(b[0] - a[2], a[0] - b[2])
            dy = max(b[1] - a[3], a[1] - b[3])
            assert max(dx, dy) >= M3_SPACE, (a, b)


def test_crowded_stubs_still_find_room():
    pins = [Pin(net, 0, 2 * STUB_PITCH) for net in ("a", "b", "c")]
    stubs = place_stubs([Stub(pin, pin.net, 300) for pin in pins])
    xs = sorted(s.x for s in stubs)
    assert xs[0] >= 0 and xs[-1] <= 2 * STUB_PITCH
    assert all(b - a >= STUB_PITCH for a, b in zip(xs, xs[1:]))


# ============================================================================
# storage stubs: keep-out and shields
# ============================================================================

def test_storage_stubs_keep_other_stubs_off(block):
    _, info, _ = block
    stubs = info["channel"].stubs
    storage = [s for s in stubs if s.segment in cds_cell.STORAGE]
    assert sorted({s.segment for s in storage}) == ["gate1", "gate2"]
    for stub in storage:
        for other in stubs:
            if other is stub:
                continue
            least = SAME_STORAGE if other.pin.net == stub.pin.net else KEEP_OUT
            assert abs(other.x - stub.x) >= least, (stub.segment, stub.pin.owner, other.segment, other.pin.owner)


def test_every_storage_stub_has_its_shields(block):
    layout, info, _ = block
    channel = info["channel"]
    m3 = [r for r in layout.rects if r.layer == "m3"]
    for stub in (s for s in channel.stubs if s.segment in cds_cell.STORAGE):
        ends = [r for r in m3 if r.x0 == stub.x - STUB // 2 and r.x1 == stub.x + STUB // 2
                and r.y1 - r.y0 > STUB]
        assert len(ends) == 1
        for side in ("left", "right"):
            drawn = [s for s in channel.shields if s.guards is stub and s.side == side]
            recorded = [u for u in channel.unshielded if u.stub is stub and u.side == side]
            assert len(drawn) + len(recorded) == 1, (stub.segment, stub.pin.owner, side)
            if recorded:
                continue

            # a pitch off, or half-way to a stub of its own net, from the
            # vss track to the stub's far end
            shield = drawn[0]
            assert STUB_PITCH <= abs(shield.x - stub.x) < KEEP_OUT
            assert (shield.x < stub.x) == (side == "left")
            track = info["tracks"][shield.segment]
            y = (track[1] + track[3]) // 2
            far = max(ends[0].y0, ends[0].y1, key=lambda end: abs(end - y))
            low, high = min(far, y - STUB // 2), max(far, y + STUB // 2)
            assert any(r.x0 == shield.x - STUB // 2 and r.x1 == shield.x + STUB // 2
                       and r.y0 <= low and r.y1 >= high for r in m3)


def test_shields_touch_only_the_vss_track(block):
    layout, info, _ = block
    channel = info["channel"]
    assert channel.shields
    vias = [r for r in layout.rects if r.layer == "via2"]
    for x in {shield.x for shield in channel.shields}:
        segments = {s.segment for s in channel.shields if s.x == x}
        assert len(segments) == 1
        segment = segments.pop()
        assert next(t for t in channel.tracks if t.segment == segment).net == "vss"
        track = info["tracks"][segment]
        bar = next(b for b in m3_bars(layout) if b[0] < x < b[2])
        assert (bar[0], bar[2]) == (x - STUB // 2, x + STUB // 2)

        # its one via2 sits on the track; no stub shares the column
        on = [v for v in vias if v.x0 < bar[2] and v.x1 > bar[0] and v.y0 < bar[3] and v.y1 > bar[1]]
        assert len(on) == 1
        assert track[1] <= on[0].y0 and on[0].y1 <= track[3]
        assert not any(abs(s.x - x) < STUB_PITCH for s in channel.stubs)


def test_unshielded_side_at_the_cell_edge_is_recorded():
    pins = [Pin("g", 0, 0, owner="xedge"), Pin("g", 6000, 6000, owner="xfar"), Pin("vss", 0, 20000, owner="xring")]
    channel = route(pins, 0, 20000, ["vss"], ["g"], "vss")
    edge = next(s for s in channel.stubs if s.pin.owner == "xedge")
    assert [(u.stub, u.side, u.reason) for u in channel.unshielded] == [(edge, "left", "cell edge")]
    assert {(s.guards.pin.owner, s.side) for s in channel.shields} == {("xedge", "right"), ("xfar", "left"),
                                                                       ("xfar", "right")}
    for vss in (s for s in channel.stubs if s.pin.net == "vss"):
        assert min(abs(vss.x - s.x) for s in channel.stubs if s.segment == "g") >= KEEP_OUT


def test_crowded_pins_keep_the_storage_keep_out():
    # the storage stub wants the middle, where it would leave the others no room
    pins = [Pin(net, 0, 2 * STUB_PITCH, owner="xrow") for net in ("a", "b", "c")]
    pins.append(Pin("g", 0, 6 * STUB_PITCH, owner="xrow"))
    stubs = [Stub(pin, pin.net, 3 * STUB_PITCH) for pin in pins]
    place_stubs(stubs, first=["g"], storage=["g"])
    gate = next(s for s in stubs if s.segment == "g")
    for stub in stubs:
        assert stub.pin.low <= stub.x <= stub.pin.high
        if stub is not gate:
            assert abs(stub.x - gate.x) >= KEEP_OUT
    xs = sorted(s.x for s in stubs if s is not gate)
    assert all(b - a >= STUB_PITCH for a, b in zip(xs, xs[1:]))


def test_crowded_pins_without_room_raise_a_route_error():
    pins = [Pin(net, 0, 2 * STUB_PITCH, owner="xrow") for net in ("a", "b", "c")]
    pins.append(Pin("g", 0, 4 * STUB_PITCH, owner="xrow"))
    stubs = [Stub(pin, pin.net, STUB_PITCH) for pin in pins]
    with pytest.raises(RouteError, match=r"no room for a stub of \w+ on xrow between \d+ and \d+"):
        place_stubs(stubs, first=["g"], storage=["g"])


# ============================================================================
# build
# ============================================================================

def test_refused_block_size_writes_nothing(tmp_path):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    listing = tmp_path / "cells.toml"
    listing.write_text(text.replace("w_load = 3,", "w_load = 11,"))
    out = tmp_path / "out"
    assert build.main([str(listing), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))
