# ----------------------------------------------------------------------------
# channel.py    stubs and tracks between two rows
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .. import rules

STUB = rules.VIA2 + 2 * rules.VIA2_M3
STUB_PITCH = STUB + rules.M3_SPACE
TRACK = rules.VIA2
TRACK_PITCH = TRACK + rules.M2_SPACE
TRACK_END = rules.VIA2 // 2 + rules.VIA2_M2_END

rules.require(STUB >= rules.M3_WIDTH, "metal 3 stub width")


class RouteError(RuntimeError):
    pass


@dataclass
class Pin:
    """Where a net leaves an instance: the range its stub centre may take, and holes in it."""
    net: str
    low: int
    high: int
    avoid: list = field(default_factory=list)
    owner: str = ""
    handle: object = None


@dataclass
class Stub:
    pin: Pin
    segment: str
    desired: int
    x: int = None


@dataclass
class Track:
    net: str
    segment: str
    x0: int
    x1: int
    height: int = None


@dataclass
class Channel:
    stubs: list
    tracks: list
    heights: int


# ============================================================================
# Stub columns
# ============================================================================

def _snap_up(x):
    return -(-x // rules.GRID) * rules.GRID


def _snap_down(x):
    return x // rules.GRID * rules.GRID


def _allowed(pin, taken):
    """Closed intervals of stub centres open to a pin, off its holes and a stub pitch clear of taken x."""
    pieces = [(_snap_up(pin.low), _snap_down(pin.high))]
    holes = list(pin.avoid) + [(x - STUB_PITCH, x + STUB_PITCH) for x in taken]
    for c, d in holes:
        cut = []
        for a, b in pieces:
            if d <= a or c >= b:
                cut.append((a, b))
                continue
            if a <= c:
                cut.append((a, _snap_down(c)))
            if d <= b:
                cut.append((_snap_up(d), b))
        pieces = [(a, b) for a, b in cut if a <= b]
    return pieces


def _next(pieces, x):
    for a, b in pieces:
        if x <= b:
            return max(a, _snap_up(x))
    return None


def _previous(pieces, x):
    for a, b in reversed(pieces):
        if x >= a:
            return min(b, _snap_down(x))
    return None


def _one_by_one(stubs):
    """Each stub at the free centre nearest its desired x; narrow pins go first."""
    taken = []
    for stub in sorted(stubs, key=lambda s: (s.pin.high - s.pin.low, s.desired)):
        pieces = _allowed(stub.pin, taken)
        options = [x for x in (_next(pieces, stub.desired), _previous(pieces, stub.desired)) if x is not None]
        if not options:
            return False
        stub.x = min(options, key=lambda x: abs(x - stub.desired))
        taken.append(stub.x)
    return True


def _earliest_deadline(stubs, spaces):
    """Stubs packed from the left, at each place the one whose pin ends first."""
    remaining = list(stubs)
    order = []
    start = min(s.pin.low for s in stubs)
    while remaining:
        starts = {}
        for stub in remaining:
            low = max([start] + [s.x + STUB_PITCH for s in order])
            starts[id(stub)] = _next(spaces[id(stub)], low)
            if starts[id(stub)] is None:
                raise RouteError(f"no room for a stub of {stub.segment} on {stub.pin.owner}"
                                 f" between {stub.pin.low} and {stub.pin.high}")
        first = min(starts.values())
        stub = min((s for s in remaining if starts[id(s)] == first), key=lambda s: s.pin.high)
        stub.x = first
        order.append(stub)
        remaining.remove(stub)
    return order


def _relax(order, spaces):
    """Each stub moved towards its desired x between its neighbours, until none moves."""
    moved = True
    while moved:
        moved = False
        for i in list(range(len(order) - 1, -1, -1)) + list(range(len(order))):
            stub = order[i]
            low = max((s.x + STUB_PITCH for s in order[:i]), default=None)
            high = min((s.x - STUB_PITCH for s in order[i + 1:]), default=None)
            target = stub.desired
            if low is not None:
                target = max(target, low)
            if high is not None:
                target = min(target, high)
            options = [x for x in (_next(spaces[id(stub)], target), _previous(spaces[id(stub)], target))
                       if x is not None and (low is None or x >= low) and (high is None or x <= high)]
            best = min(options, key=lambda x: (abs(x - stub.desired), abs(x - stub.x)))
            if abs(best - stub.desired) < abs(stub.x - stub.desired):
                stub.x = best
                moved = True


def place_stubs(stubs):
    """Stub centres near their desired x, every two at least a stub pitch apart.

    Where pins of both rows crowd one place, taking the nearest free centre
    one stub at a time can leave a later stub no room. Then all are packed
    from the left by earliest pin end and drawn back towards their desired
    x in that order.
    """
    if _one_by_one(stubs):
        return stubs
    spaces = {id(s): _allowed(s.pin, ()) for s in stubs}
    _relax(_earliest_deadline(stubs, spaces), spaces)
    return stubs


def meeting_point(pins):
    """Stub x of each pin that keeps the net short: the middle of the span every pin reaches."""
    near = min(p.high for p in pins)
    far = max(p.low for p in pins)
    middle = (near + far) // 2
    return [min(max(middle, p.low), p.high) for p in pins]


# ============================================================================
# Tracks
# ============================================================================

def _fits(used, x0, x1, space):
    return all(x1 + space <= a or x0 >= b + space for a, b in used)


def _pack(tracks, space):
    """Left-edge packing: each track, by its left end, into the first height it fits."""
    heights = []
    for track in sorted(tracks, key=lambda t: (t.x0, t.x1)):
        for height in heights:
            if _fits(height["used"], track.x0, track.x1, space):
                height["used"].append((track.x0, track.x1))
                height["tracks"].append(track)
                break
        else:
            heights.append({"used": [(track.x0, track.x1)], "tracks": [track]})
    return heights


def _span(stubs):
    xs = [s.x for s in stubs]
    return min(xs) - TRACK_END, max(xs) + TRACK_END


def route(pins, left, right, spanning):
    """Stubs and tracks for the pins of one channel.

    spanning: nets whose track runs from left to right, bottom to top, over
    the signal tracks.
    """
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    for net in spanning:
        if net not in by_net:
            raise RouteError(f"net {net} has no pin")

    # one stub per pin, then columns
    stubs = []
    for net, group in by_net.items():
        if net in spanning:
            wanted = [(p.low + p.high) // 2 for p in group]
        else:
            wanted = meeting_point(group)
        stubs += [Stub(p, net, x) for p, x in zip(group, wanted)]
    place_stubs(stubs)

    # signal tracks by left edge
    signals = []
    for net in by_net:
        if net in spanning:
            continue
        mine = [s for s in stubs if s.segment == net]
        if len(mine) < 2:
            raise RouteError(f"net {net} has one pin only")
        signals.append(Track(net, net, *_span(mine)))
    heights = [h["tracks"] for h in _pack(signals, rules.M2_SPACE)]

    # heights, bottom to top: signals, then spanning nets
    heights += [[Track(net, net, left, right)] for net in spanning]
    tracks = []
    for index, height in enumerate(heights):
        for track in height:
            track.height = index
            tracks.append(track)
    return Channel(stubs, tracks, len(heights))
