# ----------------------------------------------------------------------------
# test_cds_layout.py    CDS cell layout: devices, ports, channel and stubs
# ----------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest
from conftest import ROOT
from shapes import covered, gates

from primlib import build, cds_cell
from primlib.channel import GATE_MARGIN, STUB_PITCH, TRACK_PITCH, Pin, Stub, place_stubs
from primlib.layout import tcl

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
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


def subcircuits(text):
    """Ports and element lines of each subcircuit."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        else:
            found[current][1].append(words)
    return found


def flat_devices(cells, name):
    """Every transistor under a subcircuit, as (kind, W nm, L nm)."""
    found = Counter()
    for words in cells[name][1]:
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1]
        if model in MODELS:
            sizes = dict(w.split("=") for w in words if "=" in w)
            found[(MODELS[model], round(float(sizes["w"]) * 1000), round(float(sizes["l"]) * 1000))] += 1
        else:
            found.update(flat_devices(cells, model))
    return found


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


def m3_bars(layout):
    """Metal 3 shapes that touch, merged into bars."""
    bars = []
    for r in sorted((r for r in layout.rects if r.layer == "m3"), key=lambda r: (r.x0, r.y0)):
        for i, (x0, y0, x1, y1) in enumerate(bars):
            if r.x0 <= x1 and r.x1 >= x0 and r.y0 <= y1 and r.y1 >= y0:
                bars[i] = (min(x0, r.x0), min(y0, r.y0), max(x1, r.x1), max(y1, r.y1))
                break
        else:
            bars.append((r.x0, r.y0, r.x1, r.y1))
    return bars


def test_stubs_keep_metal3_spacing(block):
    layout, info, _ = block
    bars = m3_bars(layout)
    assert len(bars) == len(info["channel"].stubs)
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
# build
# ============================================================================

def test_refused_block_size_writes_nothing(tmp_path):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    listing = tmp_path / "cells.toml"
    listing.write_text(text.replace("w_load = 3,", "w_load = 11,"))
    out = tmp_path / "out"
    assert build.main([str(listing), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))
