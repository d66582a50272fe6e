# ----------------------------------------------------------------------------
# test_channel.py    stub placement and track packing of a channel
# ----------------------------------------------------------------------------

import itertools

import pytest

from primlib import rules
from primlib.blocks.channel import STUB_PITCH, TRACK_END, Pin, RouteError, route


def pin(net, low, high, avoid=(), owner="x"):
    return Pin(net, low, high, list(avoid), owner)


def xs(channel):
    return sorted(stub.x for stub in channel.stubs)


# ============================================================================
# stubs
# ============================================================================

def test_stubs_keep_the_stub_pitch_inside_their_pins():
    pins = [
        pin("a", 0, 1500, owner="xlower"), pin("a", 400, 2600, owner="xupper"),
        pin("b", 300, 1200, owner="xlower"), pin("b", 0, 3000, owner="xupper"),
        pin("c", 1800, 2400, owner="xlower"), pin("c", 2000, 3600, owner="xupper"),
        pin("vdd", 0, 6000, owner="xlower"), pin("vss", 0, 6000, owner="xupper"),
    ]
    channel = route(pins, 0, 6000, ["vdd", "vss"])
    assert len(channel.stubs) == len(pins)
    for stub in channel.stubs:
        assert stub.pin.low <= stub.x <= stub.pin.high
        assert stub.x % rules.GRID == 0
    for one, other in itertools.combinations(channel.stubs, 2):
        assert abs(one.x - other.x) >= STUB_PITCH, (one.segment, other.segment)


def test_stubs_stay_off_the_holes_in_their_pins():
    hole = (200, 1100)
    channel = route([pin("vdd", 0, 1300, [hole]), pin("vss", 0, 3000)], 0, 3000, ["vdd", "vss"])
    vdd = next(s for s in channel.stubs if s.segment == "vdd")
    assert not hole[0] < vdd.x < hole[1]


def test_crowded_stubs_still_find_room():
    # The narrow pin takes its middle first, one at a time, and leaves the
    # third stub no room; packed from the left all three fit.
    pins = [pin("a", 0, 760), pin("b", 0, 2 * STUB_PITCH), pin("c", 0, 2 * STUB_PITCH)]
    channel = route(pins, 0, 2 * STUB_PITCH, ["a", "b", "c"])
    assert xs(channel) == [0, STUB_PITCH, 2 * STUB_PITCH]
    assert next(s.x for s in channel.stubs if s.segment == "a") == 0


def test_crowded_pins_without_room_raise_a_route_error():
    pins = [pin(net, 0, 2 * STUB_PITCH, owner="xcrowd") for net in ("a", "b", "c", "d")]
    with pytest.raises(RouteError, match="no room for a stub of .* on xcrowd"):
        route(pins, 0, 2 * STUB_PITCH, ["a", "b", "c", "d"])


# ============================================================================
# tracks
# ============================================================================

def test_signal_tracks_pack_under_the_spanning_tracks():
    pins = [
        pin("a", 0, 1000), pin("a", 3500, 4000),
        pin("b", 5000, 6000), pin("b", 7000, 8000),
        pin("c", 2000, 2500), pin("c", 4500, 5000),
        pin("vdd", 8000, 9000), pin("vss", 9000, 10000),
    ]
    channel = route(pins, -500, 10500, ["vdd", "vss"])
    tracks = {t.net: t for t in channel.tracks}
    assert {net: t.height for net, t in tracks.items()} == {"a": 0, "b": 0, "c": 1, "vdd": 2, "vss": 3}
    assert channel.heights == 4
    assert (tracks["a"].x0, tracks["a"].x1) == (1000 - TRACK_END, 3500 + TRACK_END)
    assert (tracks["vss"].x0, tracks["vss"].x1) == (-500, 10500)


@pytest.mark.parametrize("pins,spanning,message", [
    ([pin("a", 0, 1000), pin("vss", 2000, 3000)], ["vss"], "net a has one pin only"),
    ([pin("a", 0, 1000), pin("a", 2000, 3000)], ["vss"], "net vss has no pin"),
])
def test_nets_that_cannot_be_joined_raise_a_route_error(pins, spanning, message):
    with pytest.raises(RouteError, match=message):
        route(pins, 0, 3000, spanning)
